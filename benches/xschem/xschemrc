# xschem settings for the project's bench schematics: the VDBA's symbol from views/ and xschem's own devices.
# Use: xschem --rcfile benches/xschem/xschemrc benches/xschem/follower.sch
set here [file normalize [file dirname [info script]]]
set XSCHEM_LIBRARY_PATH "[file normalize $here/../../views]:${XSCHEM_SHAREDIR}/xschem_library"
set netlist_type spice
