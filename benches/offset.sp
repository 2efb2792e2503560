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
* secant steps on the z current from vd = -5 and +5 mV until a step moves vd by less than 1 uV. Each op
* starts a new plot, so what a step carries over is kept in variables.
set last = -0.005
alter vd dc = $last
op
set last_current = "$&i(vz)"
set next = 0.005
set steps = 0
set settled = 0
while $settled = 0
  alter vd dc = $next
  op
  let current = i(vz)
  if $steps > 20 or current = $last_current
    echo "no offset: no zero of the z current after $steps secant steps"
    break
  end
  let guess = $next - current * ($next - $last) / (current - $last_current)
  let guess = max(-0.2, min(0.2, guess))
  if abs(guess) = 0.2 and abs($next) = 0.2
    echo "no offset: the z current keeps its sign out to vd of $&guess V"
    break
  end
  if abs(guess - $next) < 1e-6
    set settled = 1
  end
  let count = $steps + 1
  set steps = "$&count"
  set last = $next
  set last_current = "$&current"
  set next = "$&guess"
end
if $settled = 1
  let offset_mv = $next * 1e3
  print offset_mv
end
.endc
.end
