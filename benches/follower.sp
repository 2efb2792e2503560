vdba in its own feedback connection, w joined to n and 10 pF on z
vsup vdd 0 {vdd}
ib 0 ibias 10n
xdut vdd 0 ibias p w z w vcm vdba
cz z 0 10p

* p at V(vcm) plus the shift vsh
vsh sh 0 0 ac 1
bp p 0 v = v(vcm) + v(sh)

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
.end
