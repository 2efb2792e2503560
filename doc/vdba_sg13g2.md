# VDBA on IHP SG13G2

A voltage differencing buffered amplifier for nanowatt filters below 1 V. A weak-inversion OTA with a PMOS DTMOS input pair drives the current output z, and a unity-gain buffer copies z to w. The block is signed off after R-C extraction at 22 corners (SIGNOFF PASS in R1).

Run R1: `signoff run signoff/vdba_sg13g2.toml` at bf08554, build/signoff/vdba_sg13g2
Run R2: `necova size sg13g2` at bf08554, build/designs/vdba_sg13g2.csv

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

The subcircuit is `vdba` with its pins in the order above (`views/sg13g2/vdba.spice`), and `views/vdba.sym` is its xschem symbol.

## Specification

Each row's worst figure over the corners and mismatch samples of R1, after extraction, to three significant digits. The margin is the distance to the nearer limit, at the figure's last place. A row without limits gives only its least and greatest figures, to two digits, and a figure below a tenth of a lone upper limit is given only as under that tenth.

| Row | Kind | Limit | Unit | Worst (R1) | Where | Margin | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|---|
| supply_current | binding | at most 80 | nA | 51.7 | ff_85c_0v80 | 28.3 | 33.5 | 51.7 | met |
| gm | binding | at least 70, at most 250 | nA/V | 226 | ff_m40c_0v80 | 24 | 114 | 226 | met |
| gm_bandwidth | binding | at least 1000 | Hz | 20900 | ss_85c_0v80 | 19900 | 20900 | 24800 | met |
| buffer_gain | binding | at least 0.9 | V/V | 0.995 | ff_85c_0v80 | 0.095 | 0.995 | 1.01 | met |
| offset | binding | at least -30, at most 30 | mV | -8.72 | tt_85c_0v50, 3sigma of 40 samples | 21.28 | -8.72 | 3.99 | met |
| area | binding | at most 10000 | um2 | 9310 | the bounding box of vdba | 690 | 9310 | 9310 | met |
| input_range | stretch | at least 80 | mV | 26.7 | ss_m40c_0v80 | -53.3 | 26.7 | 41.1 | missed |
| psrr | stretch | none | dB |  |  |  | 23 | 42 | measured |
| noise | stretch | none | uV rms |  |  |  | 62 | 120 | measured |
| gm_prediction | stretch | at most 20 | % | 9.35 | ff_85c_0v50 | 10.65 | < 2 | 9.35 | met |
| gm_at_vcm | own | at least 70, at most 250 | nA/V | 219 | ff_m40c_0v80 | 31 | 114 | 219 | met |
| buffer_gain_at_vcm | own | at least 0.9 | V/V | 0.989 | ff_85c_0v50 | 0.089 | 0.989 | 1.00 | met |
| z_gain_at_vcm | stretch | none | V/V |  |  |  | 12 | 110 | measured |
| z_capacitance | stretch | none | pF |  |  |  | 0.16 | 0.25 | measured |
| follower_gain | own | at least 0.9 | V/V | 0.920 | typ_27c_0v80 | 0.020 | 0.920 | 0.990 | met |
| follower_gain_mc | own | at least 0.9 | V/V | 0.906 | typ_27c_0v80 sample 8 | 0.006 | 0.906 | 0.986 | met |
| follower_peaking | own | at most 1 | dB | < 0.1 | every corner | > 0.9 | < 0.1 | < 0.1 | met |
| follower_startup | own | at most 10 | mV | < 1 | every corner | > 9 | < 1 | < 1 | met |

In the feedback connection z needs at least 10 pF, the capacitor of the follower rows.

## Power

Supply current times vdd at the typical corners of R1.

| Corner | vdd (V) | Supply current (nA) | Power (nW, R1) |
|---|---|---|---|
| typ_27c_0v50 | 0.5 | 39.7 | 19.9 |
| typ_27c_0v80 | 0.8 | 42.9 | 34.3 |
| tt_m40c_0v50 | 0.5 | 36.4 | 18.2 |
| tt_m40c_0v80 | 0.8 | 42.1 | 33.7 |
| tt_85c_0v50 | 0.5 | 41.4 | 20.7 |
| tt_85c_0v80 | 0.8 | 45.1 | 36.1 |

## Prediction against the block

The sizing tool's figures (R2) against the extracted block (R1) at tt, 27 °C and at the corners of the lowest (ss_85c_0v50) and highest (ff_m40c_0v80) gm.

| Figure | Corner | Unit | Predicted (R2) | Simulated (R1) | Difference (%) |
|---|---|---|---|---|---|
| gm | typ_27c_0v50 | nA/V | 157 | 156 | +0.7 |
| gm | typ_27c_0v80 | nA/V | 177 | 176 | +0.6 |
| gm | ss_85c_0v50 | nA/V | 115 | 114 | +0.9 |
| gm | ff_m40c_0v80 | nA/V | 227 | 226 | +0.4 |
| supply_current | typ_27c_0v50 | nA | 39.9 | 39.7 | +0.6 |
| supply_current | typ_27c_0v80 | nA | 43.1 | 42.9 | +0.5 |
| supply_current | ss_85c_0v50 | nA | 39.0 | 37.4 | +4.1 |
| supply_current | ff_m40c_0v80 | nA | 43.1 | 42.7 | +0.9 |
| follower_gain | typ_27c_0v50 | V/V | 0.985 | 0.985 | -0.0 |
| follower_gain | typ_27c_0v80 | V/V | 0.922 | 0.920 | +0.2 |
| follower_gain | ss_85c_0v50 | V/V | 0.921 | 0.924 | -0.3 |
| follower_gain | ff_m40c_0v80 | V/V | 0.982 | 0.985 | -0.3 |
| gm_bandwidth | typ_27c_0v50 | Hz | 11700 | 22600 | -48.2 |
| gm_bandwidth | typ_27c_0v80 | Hz | 13500 | 22600 | -40.3 |
| gm_bandwidth | ss_85c_0v50 | Hz | 10800 | 21200 | -49.2 |
| gm_bandwidth | ff_m40c_0v80 | Hz | 14800 | 24800 | -40.1 |

## Against the paper

This block's figures are at typ_27c_0v50 (R1), the gm bandwidth with 1 pF on z. The paper's are simulations of its own circuit and gate nothing here.

| Figure | Unit | This block | Başak and Kaçar (2017) |
|---|---|---|---|
| Process |  | IHP SG13G2, ngspice after R-C extraction | TSMC 0.18 um, LTspice simulation |
| Supply | V | 0.5 and 0.8 | 0.4 (±0.2) |
| Power | nW | 19.9 | 6.22 |
| Transconductance | nA/V | 156 | 64 |
| gm bandwidth | kHz | 22.6 | 3.66 |
| THD |  | not measured yet, the biquad comes later | under 2% at 50 mVpp and 100 Hz, in its biquad filter |

## Layout

![layout of the VDBA](vdba_sg13g2.png)

The block is 9309 um² (R1), drawn by `necova build sg13g2`.

## Faults

Each fault is planted in a copy of the project by R1, which must catch it.

| Fault | Caught by (R1) |
|---|---|
| bias_mirror_width | spec:supply_current |
| offset_width | spec:offset |
| ring_open | the command exited with 1 and printed 'ring around the input pair is open' |
| tie_open | lvs:vdba |
| tie_removed | the command exited with 1 and printed 'LU.b: N+ Activ' |
| well_spacing | drc:dtpair/NW.b1 |
| wells_merged | lvs:dtpair |
| wide_metal | the command exited with 1 and printed 'M2.e on Metal2' |
