vdba buffer gain with z at mid-rail
vsup vdd 0 {vdd}
ib 0 ibias 10n
vz z zm 0
vzm zm 0 {vdd/2}
xdut vdd 0 ibias p n z w vcm vdba

* inputs at a copy of vcm
ep p 0 vcm 0 1
en n 0 vcm 0 1

.control
* the two ends of mid-rail +- 10 mV
dc vz -0.01 0.01 0.02
let gain = (v(w)[1] - v(w)[0]) / 0.02
print gain
.endc
.end
