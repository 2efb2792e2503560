vdba in its own feedback connection, w joined to n and 10 pF on z
vsup vdd 0 {vdd}
ib 0 ibias 10n
xdut vdd 0 ibias p w z w vcm vdba
cz z 0 10p

* p at V(vcm) plus the shift vsh
vsh sh 0 0 ac 1
bp p 0 v = v(vcm) + v(sh)

.control
dc vsh -0.025 0.025 0.001
let span = 5
let index = 0
let gain = 1e9
while index + span < length(v(w))
  let slope = (v(w)[index + span] - v(w)[index]) / (v(p)[index + span] - v(p)[index])
  if slope < gain
    let gain = slope
  end
  let index = index + 1
end
print gain

alter vsh dc = 0
ac dec 20 0.1 1meg
let magnitude = mag(v(w))
let peaking_db = 20 * log10(vecmax(magnitude) / magnitude[0])
print peaking_db
.endc
.end
