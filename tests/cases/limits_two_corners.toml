# two corners of the SKY130 specification, for the sizing tests; rows as in the locked limits file
kind = "analog"
kit = "sky130"

[[corner]]
name = "typ_27c_0v50"
process = "tt"
temp = 27
vdd = 0.5

[[corner]]
name = "sf_85c_0v50"
process = "sf"
temp = 85
vdd = 0.5

# binding rows, every corner unless a row says otherwise

[[spec]]
name = "supply_current"
figure = "supply.idd_na"
max = 80
unit = "nA"
about = "current into vdd, 10 nA forced into ibias from a separate source"

[[spec]]
name = "gm"
figure = "gm.gm_nav"
min = 70
max = 250
unit = "nA/V"
about = "transconductance from p - n to z, z held at mid-rail"

[[spec]]
name = "gm_bandwidth"
figure = "gm.gm_bw_hz"
min = 1000
unit = "Hz"
about = "-3 dB frequency of the transconductance with 1 pF on z"

[[spec]]
name = "buffer_gain"
figure = "buffer.gain"
min = 0.9
unit = "V/V"
about = "dVw/dVz with z at mid-rail"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -30
max = 30
unit = "mV"
samples = 40
statistic = "3sigma"
corners = ["typ_27c_0v50"]
reason = "mismatch is specified at the typical process; tt at 85 C is added because a pair width error shows most there"
about = "input offset, mean and 3 sigma of 40 fixed-seed mismatch samples"

[[spec]]
name = "area"
figure = "vdba.area_um2"
max = 10000
unit = "um2"
about = "area of one VDBA"

# stretch rows, measured and printed

[[spec]]
name = "input_range"
figure = "gm.range_mv"
min = 80
stretch = true
unit = "mV"
about = "differential input range with gm within 10% of its peak"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
stretch = true
unit = "dB"
about = "gm over the z current per volt of vdd ripple, 10 Hz"

[[spec]]
name = "noise"
figure = "noise.noise_uvrms"
stretch = true
unit = "uV rms"
about = "input-referred noise from 1 Hz to 10 kHz"

[[spec]]
name = "gm_prediction"
figure = "gm.gm_pred_error_pct"
max = 20
stretch = true
unit = "%"
about = "tool-predicted gm against simulation"
