v {xschem version=3.4.7 file_version=1.2
* The follower bench of benches/follower.sp as a schematic: the VDBA of views/vdba.sym in its own feedback
* connection, w joined to n, 10 pF on z and 10 nA into ibias; p at V(vcm) plus the swept shift vsh.
* The netlist names no models and no netlist of the block: the deck that runs it adds them.
}
G {}
K {}
V {}
S {}
E {}
N -120 0 -160 0 {lab=w}
N -160 0 -160 140 {lab=w}
N -160 140 160 140 {lab=w}
N 160 140 160 0 {lab=w}
N 120 0 160 0 {lab=w}
C {vdba.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -100 1 0 {name=l1 lab=vdd}
C {devices/gnd.sym} 0 100 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l3 lab=p}
C {devices/lab_pin.sym} -120 40 0 0 {name=l4 lab=ibias}
C {devices/lab_pin.sym} 120 -40 2 0 {name=l5 lab=z}
C {devices/lab_pin.sym} 120 40 2 0 {name=l6 lab=vcm}
C {devices/lab_pin.sym} 120 0 2 0 {name=l17 lab=w}
C {devices/vsource.sym} -500 -130 0 0 {name=vsup value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -500 -160 1 0 {name=l7 lab=vdd}
C {devices/gnd.sym} -500 -100 0 0 {name=l8 lab=0}
C {devices/isource.sym} -380 -130 0 0 {name=ib value=10n}
C {devices/gnd.sym} -380 -160 2 0 {name=l9 lab=0}
C {devices/lab_pin.sym} -380 -100 3 0 {name=l10 lab=ibias}
C {devices/capa.sym} 300 -10 0 0 {name=cz value=10p m=1}
C {devices/lab_pin.sym} 300 -40 1 0 {name=l11 lab=z}
C {devices/gnd.sym} 300 20 0 0 {name=l12 lab=0}
C {devices/vsource.sym} -500 130 0 0 {name=vsh value="0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} -500 100 1 0 {name=l13 lab=sh}
C {devices/gnd.sym} -500 160 0 0 {name=l14 lab=0}
C {devices/bsource.sym} -380 130 0 0 {name=bp VAR=v FUNC="v(vcm) + v(sh)" m=1}
C {devices/lab_pin.sym} -380 100 1 0 {name=l15 lab=p}
C {devices/gnd.sym} -380 160 0 0 {name=l16 lab=0}
C {devices/code_shown.sym} -520 220 0 0 {name=follower only_toplevel=true value="
.control
* one 5 mV window between each two points
dc vsh -0.025 0.025 0.005
let gain = 1e9
let index = 0
while index < length(v(w)) - 1
  let slope = (v(w)[index + 1] - v(w)[index]) / (v(p)[index + 1] - v(p)[index])
  if slope < gain
    let gain = slope
  end
  let index = index + 1
end
print gain

ac dec 20 0.1 1meg
let magnitude = mag(v(w))
let peaking_db = 20 * log10(vecmax(magnitude) / magnitude[0])
print peaking_db
.endc
"}
