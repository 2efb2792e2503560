* vdba, written by necova netlist sg13g2 (necova/vdba.py) from designs/vdba_sg13g2.toml; regenerate, never edit
.subckt vdba vdd vss ibias p n z w vcm
xnbd1 ibias ibias vss vss sg13_lv_nmos w=1.5e-07 l=8e-05
xnbd2 ibias ibias vss vss sg13_lv_nmos w=1.5e-07 l=8e-05
xnbd3 ibias ibias vss vss sg13_lv_nmos w=1.5e-07 l=8e-05
xnbd4 ibias ibias vss vss sg13_lv_nmos w=1.5e-07 l=8e-05
xnbd5 ibias ibias vss vss sg13_lv_nmos w=1.5e-07 l=8e-05
xnbo1 bp ibias vss vss sg13_lv_nmos w=1.5e-07 l=8e-05
xnbo2 bp ibias vss vss sg13_lv_nmos w=1.5e-07 l=8e-05
xpbd1 bp bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xpbd2 bp bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xpbd3 bp bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xpbd4 bp bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xptail1 tail bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xptail2 tail bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xptail3 tail bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xptail4 tail bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xptail5 tail bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xptail6 tail bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xptail7 tail bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xptail8 tail bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xpdummy_left vdd vdd vdd vdd sg13_lv_pmos w=5e-06 l=2e-06
xpa1 da p tail p sg13_lv_pmos w=5e-06 l=2e-06
xpa2 da p tail p sg13_lv_pmos w=5e-06 l=2e-06
xpb1 db n tail n sg13_lv_pmos w=5e-06 l=2e-06
xpb2 db n tail n sg13_lv_pmos w=5e-06 l=2e-06
xpdummy_right vdd vdd vdd vdd sg13_lv_pmos w=5e-06 l=2e-06
xnla da da vss vss sg13_lv_nmos w=1e-06 l=2e-05
xnlb db db vss vss sg13_lv_nmos w=1e-06 l=2e-05
xnza z da vss vss sg13_lv_nmos w=1e-06 l=2e-05
xnmb pm db vss vss sg13_lv_nmos w=1e-06 l=2e-05
xpmd pm pm vdd pm sg13_lv_pmos w=5e-06 l=4e-05
xpmz z pm vdd pm sg13_lv_pmos w=5e-06 l=4e-05
xprc1 rc bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xprc2 rc bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xprc3 rc bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xprc4 rc bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xprc5 rc bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xprc6 rc bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xprd vcm vcm rc vcm sg13_lv_pmos w=5e-06 l=1e-05
xnrs1 vcm ibias vss vss sg13_lv_nmos w=1.5e-07 l=8e-05
xncl vcm vcm vss vss sg13_lv_nmos w=1.5e-07 l=8e-05
xpbt1 bt bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xpbt2 bt bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xpbt3 bt bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xpbt4 bt bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xpbt5 bt bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xpbt6 bt bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xpbz1 b1 vg bt z sg13_lv_pmos w=1e-05 l=2e-06
xpbz2 b1 vg bt z sg13_lv_pmos w=1e-05 l=2e-06
xpbw1 bm vg bt w sg13_lv_pmos w=1e-05 l=2e-06
xpbw2 bm vg bt w sg13_lv_pmos w=1e-05 l=2e-06
xnbm bm bm vss vss sg13_lv_nmos w=1e-06 l=8e-05
xnb1 b1 bm vss vss sg13_lv_nmos w=1e-06 l=8e-05
xnbw w b1 vss vss sg13_lv_nmos w=5e-07 l=2e-05
xpbl1 w bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xpbl2 w bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xpbl3 w bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xpbl4 w bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xpbl5 w bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xpbl6 w bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xpbl7 w bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xpbl8 w bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xprs1 rs bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xprs2 rs bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xprs3 rs bp vdd bp sg13_lv_pmos w=1e-06 l=1e-05
xpbr1 vg vg rs z sg13_lv_pmos w=1e-05 l=2e-06
xpbr2 vg vg rs z sg13_lv_pmos w=1e-05 l=2e-06
xnrg1 vg ibias vss vss sg13_lv_nmos w=1.5e-07 l=8e-05
xcm b1 w cap_cmim w=1.409e-05 l=1.409e-05
.ends vdba
