* vdba, written by necova netlist sky130 (necova/vdba.py) from designs/vdba_sky130.toml; regenerate, never edit
.subckt vdba vdd vss ibias p n z w vcm
xnbd1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xnbd2 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xnbd3 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xnbd4 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xnbd5 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xnbd6 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xnbd7 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xnbd8 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xnbd9 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xnbd10 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xnbo1 bp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xnbo2 bp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xnbo3 bp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xnbo4 bp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbd1 bp bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbd2 bp bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbd3 bp bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbd4 bp bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xptail1 tail bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xptail2 tail bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xptail3 tail bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xptail4 tail bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xptail5 tail bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xptail6 tail bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xptail7 tail bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xptail8 tail bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xptail9 tail bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xptail10 tail bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpdummy_left vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 nf=1
xpa1 da p tail p sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 nf=1
xpa2 da p tail p sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 nf=1
xpa3 da p tail p sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 nf=1
xpa4 da p tail p sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 nf=1
xpb1 db n tail n sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 nf=1
xpb2 db n tail n sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 nf=1
xpb3 db n tail n sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 nf=1
xpb4 db n tail n sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 nf=1
xpdummy_right vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 nf=1
xnla1 da da vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xnla2 da da vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xnla3 da da vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xnlb1 db db vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xnlb2 db db vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xnlb3 db db vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xnza1 z da vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xnza2 z da vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xnza3 z da vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xnmb1 pm db vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xnmb2 pm db vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xnmb3 pm db vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xpmd pm pm vdd pm sky130_fd_pr__pfet_01v8_lvt w=7 l=8 as=2.03 ad=2.03 ps=14.58 pd=14.58 nf=1
xpmz z pm vdd pm sky130_fd_pr__pfet_01v8_lvt w=7 l=8 as=2.03 ad=2.03 ps=14.58 pd=14.58 nf=1
xprc1 rc bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xprc2 rc bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xprd1 vcm vcm rc vcm sky130_fd_pr__pfet_01v8_lvt w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xprd2 vcm vcm rc vcm sky130_fd_pr__pfet_01v8_lvt w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xprd3 vcm vcm rc vcm sky130_fd_pr__pfet_01v8_lvt w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xprd4 vcm vcm rc vcm sky130_fd_pr__pfet_01v8_lvt w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xnrs1 vcm ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xncl vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
xpbt1 bt bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbt2 bt bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbt3 bt bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbt4 bt bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbt5 bt bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbt6 bt bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbz1 b1 vg bt z sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbz2 b1 vg bt z sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbz3 b1 vg bt z sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbw1 bm vg bt w sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbw2 bm vg bt w sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbw3 bm vg bt w sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xnbm1 bm bm vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xnbm2 bm bm vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xnb11 b1 bm vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xnb12 b1 bm vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xnbw1 w b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xnbw2 w b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 nf=1
xpbl1 w bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbl2 w bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbl3 w bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbl4 w bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbl5 w bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbl6 w bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbl7 w bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbl8 w bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xprs1 rs bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xprs2 rs bp vdd bp sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xpbr vg vg rs z sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xnrg1 vg ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
xcm b1 w sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
.ends vdba
