# necova

necova sizes and draws nanowatt transconductors that run below 1 V on open PDKs. Its first block is a voltage differencing buffered amplifier (VDBA) after "Ultra-Low Voltage VDBA Design by Using PMOS DTMOS Transistors" (Başak and Kaçar, 2017), redesigned for SKY130 (sky130A) and IHP SG13G2. A weak-inversion OTA with a PMOS dynamic-threshold (DTMOS) input pair drives the current output z, and a unity-gain buffer copies z to the low-impedance output w.

One typed object describes each cell. Frozen dataclasses in `necova/circuit.py` hold the devices, nets and ports and write the SPICE netlist, and `necova/layout/` draws every transistor, well, tap and ring from the kit's rule table in `necova/kits/` and writes GDS (through `klayout.db`) and LEF from the same placement. No kit PCell or macro is used.

## Cells

| Cell | Kit | State |
|---|---|---|
| dtpair | SKY130 | drawn, DRC, LVS, extraction and LEF judged by signoff |
| vdba | SKY130, SG13G2 | not built, every row open in signoff/pending |

### dtpair

The DTMOS input pair of the VDBA. Four pfet_01v8_lvt units stand in ABBA order with a dummy at each end. Every unit sits in its own n-well, whose n-tap is wired to the unit's gate, so the body of each device is its gate net. The dummies tie gate, source, drain and well to vdd. A closed p+ substrate ring on vss surrounds the row. The unit is W = 5 um, L = 2 um by default, and the generator takes any W, L and unit count that the kit allows (`necova build sky130 --width 5 --length 2 --units 2`, with units counted on each side).

| Port | Function |
|---|---|
| p | gate and well of the A units |
| n | gate and well of the B units |
| tail | sources of all units |
| da | drains of the A units |
| db | drains of the B units |
| vdd | dummies |
| vss | substrate ring |

Ports p, n, tail, da, db and vdd are labelled on metal 2 buses, vss on the metal 1 ring. `views/sky130/dtpair.lef` is the committed abstract. It is written by `make views` and must equal the built one.

### VDBA operating point in feedback

In a VDBA filter w is fed back to an input (n) while p is held at vcm, so z and w rest at vcm and not at mid-rail. On SKY130 in sf at -40 °C and 0.5 V the reference vcm lies between about 0.03 and 0.11 V (the plan's ngspice sweep of a DTMOS pair into nfet_01v8_lvt diodes, not repeated here), while the z output needs one saturation voltage (about 80 mV, a hand figure of the second review) above vss. The sizing must therefore keep z in saturation with a 50 mVpp swing at the vcm level of every corner, and the gm, z output conductance and buffer gain are to be measured there by the project's own benches as well as at mid-rail. The case stays open under the row `vdba:sizing` of signoff/pending until the VDBA exists, because the locked list takes no new row of the project's own.

## Set-up and use

A fresh machine needs two commands:

    make        # builds every netlist, layout and LEF from source and runs signoff on each configuration
    make test   # the test suite

`make` makes a virtual environment in `.venv` with the project's Python dependencies (numpy, scipy, klayout and pytest) on its first run. The tools ngspice, magic, netgen and klayout must be on the path, and so must `signoff`, the sign-off command that the project needs. signoff judges DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction, the LEF and the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

scipy is declared for the equation layer's fits and is not imported yet. gdsfactory and the kits' own PCell libraries are not used, because every shape is drawn by the project's generator from its rule table.

## Specification and open items

The locked specification is `signoff/vdba_sky130.limits.toml` and `signoff/vdba_sg13g2.limits.toml`, copied from the project's lock and never edited. `signoff/pending` lists every row, cell and fault that is not met or not built yet, and CI prints it. `tests/misses` lists the project's own test cases that fail, each with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| necova/ | the generator: kits, circuit, layout, command line |
| signoff/ | sign-off configurations, locked limits and the pending list |
| views/ | committed views (LEF) |
| tests/ | pytest cases, tests/cases for inputs the project writes, tests/fixtures for files from elsewhere |
| doc/ | design review table |
| .ci/run | the CI script |
