vdba supply rejection at 10 Hz, z held at mid-rail
vsup vdd 0 {vdd} ac 1
ib 0 ibias 10n
vz z 0 {vdd/2}
xdut vdd 0 ibias p n z w vcm vdba

* differential input vd around a copy of vcm
vd d 0 0
bp p 0 v = v(vcm) + v(d) / 2
bn n 0 v = v(vcm) - v(d) / 2

.control
dc vd -0.001 0.001 0.001
let slope = deriv(i(vz))
let gm = slope[1]
set gm_value = "$&gm"

ac lin 1 10 10
let psrr_db = 20 * log10($gm_value / mag(i(vz)))
print psrr_db
.endc
.end
