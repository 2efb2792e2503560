vdba buffer gain with z over vcm +- 25 mV
vsup vdd 0 {vdd}
ib 0 ibias 10n
xdut vdd 0 ibias p n z w vcm vdba

* z held at V(vcm) plus the shift vsh
vsh sh 0 0
bz z 0 v = v(vcm) + v(sh)

* inputs at a copy of vcm
ep p 0 vcm 0 1
en n 0 vcm 0 1

.control
dc vsh -0.025 0.025 0.001
let span = 5
let index = 0
let gain = 1e9
while index + span < length(v(w))
  let slope = (v(w)[index + span] - v(w)[index]) / (v(z)[index + span] - v(z)[index])
  if slope < gain
    let gain = slope
  end
  let index = index + 1
end
print gain
.endc
.end
