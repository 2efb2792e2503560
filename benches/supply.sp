vdba supply current, inputs at vcm and z at mid-rail
vsup vdd 0 {vdd}
ib 0 ibias 10n
vz z 0 {vdd/2}
xdut vdd 0 ibias p n z w vcm vdba

* inputs at a copy of vcm, which loads no pin
ep p 0 vcm 0 1
en n 0 vcm 0 1

.control
op
let idd_na = -i(vsup) * 1e9
print idd_na
.endc
.end
