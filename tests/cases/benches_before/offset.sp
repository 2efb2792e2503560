vdba input offset, n at vcm and z at mid-rail
vsup vdd 0 {vdd}
ib 0 ibias 10n
vz z 0 {vdd/2}
xdut vdd 0 ibias p n z w vcm vdba

* p moved from a copy of vcm by vd
vd d 0 0
bp p 0 v = v(vcm) + v(d)
en n 0 vcm 0 1

.control
dc vd -0.15 0.15 0.0025
meas dc crossing when i(vz) = 0 cross = 1
let offset_mv = crossing * 1e3
print offset_mv
.endc
.end
