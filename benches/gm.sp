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
* gm at the balance point from the small-signal current at 1 nHz, where lz is 6.3 kohm against z's
* gigaohms and the 1 pF is open
ac lin 1 1e-9 1e-9
let gm_nav = real(i(vz)) * 1e9
print gm_nav
set gm_value = "$&gm_nav"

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
* dIz/dVd in 5 mV steps. Each step's slope is the mean of dIz/dVd over the step, so the curvature term
* h^2 g''/24 is taken off before the peak and the 10% crossings are interpolated. The default tolerances
* leave about 1 pA in each current, a few tenths of a percent of a step's slope, so the sweep, which runs
* last, tightens them.
option reltol=1e-5 abstol=1e-14
dc vd -0.06 0.06 0.005
let volts = v(d)
let current = i(vz)
let count = length(current) - 1
let middle = vector(count)
let mean = vector(count)
let index = 0
while index < count
  let middle[index] = (volts[index] + volts[index + 1]) / 2
  let mean[index] = (current[index + 1] - current[index]) / (volts[index + 1] - volts[index])
  let index = index + 1
end
let g = mean
let index = 1
while index < count - 1
  let g[index] = mean[index] - (mean[index + 1] - 2 * mean[index] + mean[index - 1]) / 24
  let index = index + 1
end

* peak through a parabola on the greatest step and its neighbours
let top = 1
let index = 1
while index < count - 1
  if g[index] > g[top]
    let top = index
  end
  let index = index + 1
end
let bend = g[top + 1] - 2 * g[top] + g[top - 1]
let peak = g[top]
if bend < 0
  let peak = g[top] - (g[top + 1] - g[top - 1]) ^ 2 / (8 * bend)
end
let floor = 0.9 * peak

* the steps either side of vd = 0, and g there
let right = count / 2
let left = right - 1
let centre = (g[left] + g[right]) / 2

* widest run around zero with g within 10% of its peak, its ends interpolated; a run that reaches the end
* of the sweep prints no range_mv
let low = left
while low > 0
  if g[low - 1] < floor
    break
  end
  let low = low - 1
end
let high = right
while high < count - 1
  if g[high + 1] < floor
    break
  end
  let high = high + 1
end
if centre < floor
  let range_mv = 0
  print range_mv
else
  if low > 0 and high < count - 1
    let start = middle[low] - (g[low] - floor) / (g[low] - g[low - 1]) * (middle[low] - middle[low - 1])
    let finish = middle[high] + (g[high] - floor) / (g[high] - g[high + 1]) * (middle[high + 1] - middle[high])
    let range_mv = (finish - start) * 1e3
    print range_mv
  else
    echo "no range: the run within 10% of the peak reaches the end of the sweep"
  end
end
.endc
.end
