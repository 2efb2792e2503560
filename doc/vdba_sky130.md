# VDBA on SKY130

A voltage differencing buffered amplifier for nanowatt filters below 1 V. A weak-inversion OTA with a PMOS DTMOS input pair drives the current output z, and a unity-gain buffer copies z to w. The block is signed off after R-C extraction at 22 corners (SIGNOFF PASS in R1).

Run R1: `signoff run signoff/vdba_sky130.toml` at bf08554, build/signoff/vdba_sky130
Run R2: `necova size sky130` at bf08554, build/designs/vdba_sky130.csv

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | inout | supply, 0.5 to 0.8 V |
| vss | inout | ground and substrate |
| ibias | in | bias current input, 10 nA into the pin |
| p | in | non-inverting input |
| n | in | inverting input |
| z | out | current output, gm (Vp - Vn) |
| w | out | buffered copy of V(z) |
| vcm | out | the block's own common-mode level, for its inputs and the filter's reference |

The subcircuit is `vdba` with its pins in the order above (`views/sky130/vdba.spice`), and `views/vdba.sym` is its xschem symbol.

## Specification

Each row's worst figure over the corners and mismatch samples of R1, after extraction, to three significant digits. The margin is the distance to the nearer limit, at the figure's last place. A row without limits gives only its least and greatest figures, to two digits, and a figure below a tenth of a lone upper limit is given only as under that tenth.

| Row | Kind | Limit | Unit | Worst (R1) | Where | Margin | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|---|
| supply_current | binding | at most 80 | nA | 64.7 | fs_85c_0v80 | 15.3 | 24.5 | 64.7 | met |
| gm | binding | at least 70, at most 250 | nA/V | 96.3 | sf_m40c_0v50 | 26.3 | 96.3 | 211 | met |
| gm_bandwidth | binding | at least 1000 | Hz | 14500 | sf_m40c_0v50 | 13500 | 14500 | 30400 | met |
| buffer_gain | binding | at least 0.9 | V/V | 0.999 | sf_85c_0v80 | 0.099 | 0.999 | 1.00 | met |
| offset | binding | at least -30, at most 30 | mV | -9.07 | typ_27c_0v80, 3sigma of 40 samples | 20.93 | -9.07 | 7.03 | met |
| area | binding | at most 10000 | um2 | 7440 | the bounding box of vdba | 2560 | 7440 | 7440 | met |
| input_range | stretch | at least 80 | mV | 38.3 | sf_m40c_0v80 | -41.7 | 38.3 | 56.0 | missed |
| psrr | stretch | none | dB |  |  |  | 21 | 43 | measured |
| noise | stretch | none | uV rms |  |  |  | 69 | 110 | measured |
| gm_prediction | stretch | at most 20 | % | 9.91 | sf_85c_0v50 | 10.09 | < 2 | 9.91 | met |
| gm_at_vcm | own | at least 70, at most 250 | nA/V | 94.2 | sf_m40c_0v50 | 24.2 | 94.2 | 211 | met |
| buffer_gain_at_vcm | own | at least 0.9 | V/V | 0.999 | sf_85c_0v80 | 0.099 | 0.999 | 1.00 | met |
| z_gain_at_vcm | stretch | none | V/V |  |  |  | 14 | 120 | measured |
| z_capacitance | stretch | none | pF |  |  |  | 0.14 | 0.20 | measured |
| follower_gain | own | at least 0.9 | V/V | 0.922 | fs_85c_0v80 | 0.022 | 0.922 | 0.996 | met |
| follower_gain_mc | own | at least 0.9 | V/V | 0.953 | typ_27c_0v80 sample 1 | 0.053 | 0.953 | 0.992 | met |
| follower_peaking | own | at most 1 | dB | < 0.1 | every corner | > 0.9 | < 0.1 | < 0.1 | met |
| follower_startup | own | at most 10 | mV | < 1 | every corner | > 9 | < 1 | < 1 | met |

gm holds its row with both inputs at V(vcm). With both inputs 25 mV above V(vcm), gm falls below 70 nA/V at -40 °C and 0.5 V.

In the feedback connection z needs at least 10 pF, the capacitor of the follower rows. With 1 pF on z the connection oscillates.

## Power

Supply current times vdd at the typical corners of R1.

| Corner | vdd (V) | Supply current (nA) | Power (nW, R1) |
|---|---|---|---|
| typ_27c_0v50 | 0.5 | 34.0 | 17.0 |
| typ_27c_0v80 | 0.8 | 42.9 | 34.3 |
| tt_m40c_0v50 | 0.5 | 28.3 | 14.1 |
| tt_m40c_0v80 | 0.8 | 39.7 | 31.7 |
| tt_85c_0v50 | 0.5 | 40.7 | 20.4 |
| tt_85c_0v80 | 0.8 | 46.7 | 37.3 |

## Prediction against the block

The sizing tool's figures (R2) against the extracted block (R1) at tt, 27 °C and at the corners of the lowest (sf_m40c_0v50) and highest (fs_85c_0v80) gm.

| Figure | Corner | Unit | Predicted (R2) | Simulated (R1) | Difference (%) |
|---|---|---|---|---|---|
| gm | typ_27c_0v50 | nA/V | 121 | 121 | +0.4 |
| gm | typ_27c_0v80 | nA/V | 172 | 172 | +0.3 |
| gm | sf_m40c_0v50 | nA/V | 96.0 | 96.3 | -0.3 |
| gm | fs_85c_0v80 | nA/V | 207 | 211 | -1.8 |
| supply_current | typ_27c_0v50 | nA | 34.0 | 34.0 | -0.1 |
| supply_current | typ_27c_0v80 | nA | 42.9 | 42.9 | +0.1 |
| supply_current | sf_m40c_0v50 | nA | 24.5 | 24.5 | +0.0 |
| supply_current | fs_85c_0v80 | nA | 64.8 | 64.7 | +0.1 |
| follower_gain | typ_27c_0v50 | V/V | 0.984 | 0.991 | -0.7 |
| follower_gain | typ_27c_0v80 | V/V | 0.918 | 0.965 | -4.9 |
| follower_gain | sf_m40c_0v50 | V/V | 0.962 | 0.996 | -3.5 |
| follower_gain | fs_85c_0v80 | V/V | 0.907 | 0.922 | -1.6 |
| gm_bandwidth | typ_27c_0v50 | Hz | 16200 | 18400 | -11.6 |
| gm_bandwidth | typ_27c_0v80 | Hz | 21600 | 24400 | -11.7 |
| gm_bandwidth | sf_m40c_0v50 | Hz | 12700 | 14500 | -12.2 |
| gm_bandwidth | fs_85c_0v80 | Hz | 26400 | 30400 | -13.1 |

## Against the paper

This block's figures are at typ_27c_0v50 (R1), the gm bandwidth with 1 pF on z. The paper's are simulations of its own circuit and gate nothing here.

| Figure | Unit | This block | Başak and Kaçar (2017) |
|---|---|---|---|
| Process |  | SKY130, ngspice after R-C extraction | TSMC 0.18 um, LTspice simulation |
| Supply | V | 0.5 and 0.8 | 0.4 (±0.2) |
| Power | nW | 17.0 | 6.22 |
| Transconductance | nA/V | 121 | 64 |
| gm bandwidth | kHz | 18.4 | 3.66 |
| THD |  | not measured yet, the biquad comes later | under 2% at 50 mVpp and 100 Hz, in its biquad filter |

## Layout

![layout of the VDBA](vdba_sky130.png)

The block is 7436 um² (R1), drawn by `necova build sky130`.

## Faults

Each fault is planted in a copy of the project by R1, which must catch it.

| Fault | Caught by (R1) |
|---|---|
| bias_mirror_width | spec:supply_current |
| offset_width | spec:offset |
| ring_open | the command exited with 1 and printed 'ring around the input pair is open' |
| tie_open | lvs:vdba |
| well_spacing | drc:dtpair/nwell.2a |
| wells_merged | lvs:dtpair |
