vdba input-referred noise from 1 Hz to 10 kHz
vsup vdd 0 {vdd}
ib 0 ibias 10n
vz z zs 0
vzs zs 0 {vdd/2}
xdut vdd 0 ibias p n z w vcm vdba

* the z current as a voltage, 1 V per A, for the noise analysis
hz out 0 vz 1

* p driven from a copy of vcm, n at the copy
vd d 0 0 ac 1
bp p 0 v = v(vcm) + v(d)
en n 0 vcm 0 1

.control
noise v(out) vd dec 20 1 10k
setplot noise2
let noise_uvrms = inoise_total * 1e6
print noise_uvrms
.endc
.end
