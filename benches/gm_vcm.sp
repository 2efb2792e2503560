vdba transconductance and z gain with z held near vcm
vsup vdd 0 {vdd}
ib 0 ibias 10n
xdut vdd 0 ibias p n z w vcm vdba

* z held at V(vcm) plus the shift vsh
vsh sh 0 0
bz zs 0 v = v(vcm) + v(sh)
vz z zs 0

* differential input vd around a copy of vcm
vd d 0 0
bp p 0 v = v(vcm) + v(d) / 2
bn n 0 v = v(vcm) - v(d) / 2

.control
foreach shift -0.025 0 0.025
  alter vsh dc = $shift
  dc vd -0.001 0.001 0.001
  let slope = deriv(i(vz))
  let gm = slope[1]
  let gm_nav = gm * 1e9
  print gm_nav
  set gm_value = "$&gm"

  alter vd dc = 0
  let low = $shift - 0.001
  let high = $shift + 0.001
  dc vsh $&low $&high 0.001
  let conductance = deriv(i(vz))
  if $shift ne 0
    let z_gain = $gm_value / abs(conductance[1])
    print z_gain
  end
end
.endc
.end
