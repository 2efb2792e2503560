vdba follower started from w at vdd and z at vss
vsup vdd 0 {vdd}
ib 0 ibias 10n
xdut vdd 0 ibias p w z w vcm vdba
cz z 0 10p
ep p 0 vcm 0 1

* held for the first operating point of the transient only
.ic v(w) = {vdd} v(z) = 0

.control
op
set rest = "$&v(w)"
tran 20u 20m 0 200u
let last = length(v(w)) - 1
let settle_mv = abs(v(w)[last] - $rest) * 1e3
print settle_mv
.endc
.end
