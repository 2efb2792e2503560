vdba transconductance, input range and bandwidth with 1 pF on z
vsup vdd 0 {vdd}
ib 0 ibias 10n
xdut vdd 0 ibias p n z w vcm vdba

* z held at mid-rail for DC only, 1 pF to vss for AC
lz z zm 1e12
vz zm 0 {vdd/2}
cz z zc 1p
vcz zc 0 0

* differential input vd around a copy of vcm
vd d 0 0 ac 1
bp p 0 v = v(vcm) + v(d) / 2
bn n 0 v = v(vcm) - v(d) / 2

.control
dc vd -0.2 0.2 0.002
let g = deriv(i(vz))
let middle = 100
let gm_nav = g[middle] * 1e9
print gm_nav
set gm_value = "$&gm_nav"

* widest run around zero with g within 10% of its peak
let floor = 0.9 * vecmax(g)
let low = middle
while low > 0
  if g[low - 1] < floor
    break
  end
  let low = low - 1
end
let high = middle
while high < length(g) - 1
  if g[high + 1] < floor
    break
  end
  let high = high + 1
end
if g[middle] < floor
  let range_mv = 0
else
  let range_mv = (high - low) * 2
end
print range_mv

* the first fall of the current into 1 pF through 3 dB below gm after its peak; where the current never comes
* within 3 dB of gm there is no pass band and no gm_bw_hz is printed (the configuration's may_fail)
ac dec 20 0.01 1meg
let level = mag(i(vcz)) / ($gm_value * 1e-9)
let hz = real(frequency)
let line = 0.70711
let peak = vecmax(level)
if peak >= line
  let index = 0
  while level[index] < peak
    let index = index + 1
  end
  while index < length(level) - 1
    if level[index + 1] < line
      break
    end
    let index = index + 1
  end
  if index < length(level) - 1
    let fraction = (level[index] - line) / (level[index] - level[index + 1])
    let gm_bw_hz = hz[index] * exp(fraction * ln(hz[index + 1] / hz[index]))
  else
    let gm_bw_hz = hz[index]
  end
  print gm_bw_hz
end

* z's own capacitance at 10 kHz. The input's AC is turned off and the 1 pF is driven from its far end, so
* v(z) divides 1 pF against z's own admittance, Y = j w 1p (1 - v(z)) / v(z)
alter vd acmag = 0
alter vcz acmag = 1
ac lin 1 10k 10k
let omega = 2 * pi * real(frequency)
let admittance = j(omega * 1e-12) * (1 - v(z)) / v(z)
let z_capacitance_pf = imag(admittance) / omega * 1e12
print z_capacitance_pf
.endc
.end
