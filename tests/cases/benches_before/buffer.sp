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
dc vz -0.01 0.01 0.001
let last = length(v(w)) - 1
let gain = (v(w)[last] - v(w)[0]) / 0.02
print gain
.endc
.end
