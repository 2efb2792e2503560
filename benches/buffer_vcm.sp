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
* one 5 mV window between each two points
dc vsh -0.025 0.025 0.005
let gain = 1e9
let index = 0
while index < length(v(w)) - 1
  let slope = (v(w)[index + 1] - v(w)[index]) / (v(z)[index + 1] - v(z)[index])
  if slope < gain
    let gain = slope
  end
  let index = index + 1
end
print gain
.endc
.end
