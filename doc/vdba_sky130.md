# VDBA on SKY130

A voltage differencing buffered amplifier for nanowatt filters below 1 V. A weak-inversion OTA with a PMOS DTMOS input pair drives the current output z, and a unity-gain buffer copies z to w. The block is signed off after R-C extraction at 22 corners (SIGNOFF PASS in R1).

Run R1: `signoff run signoff/vdba_sky130.toml` at 532407f with uncommitted changes, build/signoff/vdba_sky130
Run R2: `necova size sky130` at 532407f with uncommitted changes, build/designs/vdba_sky130.csv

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

Each row's worst figure over the corners and mismatch samples of R1, after extraction. The margin is the distance to the nearer limit.

| Row | Kind | Limit | Unit | Worst (R1) | Where | Margin | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|---|
| supply_current | binding | at most 80 | nA | 64.69 | fs_85c_0v80 | 15.31 | 24.47 | 64.69 | met |
| gm | binding | at least 70, at most 250 | nA/V | 96.26 | sf_m40c_0v50 | 26.26 | 96.26 | 210.9 | met |
| gm_bandwidth | binding | at least 1000 | Hz | 14524 | sf_m40c_0v50 | 13524 | 14524 | 30365 | met |
| buffer_gain | binding | at least 0.9 | V/V | 0.9986 | sf_85c_0v80 | 0.09858 | 0.9986 | 1.005 | met |
| offset | binding | at least -30, at most 30 | mV | -9.071 | typ_27c_0v80, 3sigma of 40 samples | 20.93 | -9.071 | 7.028 | met |
| area | binding | at most 10000 | um2 | 7436 | the bounding box of vdba | 2564 | 7436 | 7436 | met |
| input_range | stretch | at least 80 | mV | 38.35 | sf_m40c_0v80 | -41.65 | 38.35 | 55.95 | missed |
| psrr | stretch | none | dB |  |  |  | 20.91 | 43.16 | measured |
| noise | stretch | none | uV rms |  |  |  | 69.41 | 107.1 | measured |
| gm_prediction | stretch | at most 20 | % | 9.911 | sf_85c_0v50 | 10.09 | 0.06520 | 9.911 | met |
| gm_at_vcm | own | at least 70, at most 250 | nA/V | 94.24 | sf_m40c_0v50 | 24.24 | 94.24 | 210.8 | met |
| buffer_gain_at_vcm | own | at least 0.9 | V/V | 0.9989 | sf_85c_0v80 | 0.09886 | 0.9989 | 1.002 | met |
| z_gain_at_vcm | stretch | none | V/V |  |  |  | 13.77 | 117.9 | measured |
| z_capacitance | stretch | none | pF |  |  |  | 0.1359 | 0.1991 | measured |
| follower_gain | own | at least 0.9 | V/V | 0.9219 | fs_85c_0v80 | 0.02187 | 0.9219 | 0.9963 | met |
| follower_gain_mc | own | at least 0.9 | V/V | 0.9531 | typ_27c_0v80 sample 1 | 0.05313 | 0.9531 | 0.9917 | met |
| follower_peaking | own | at most 1 | dB | 0 | typ_27c_0v50 | 1.000 | 0 | 0 | met |
| follower_startup | own | at most 10 | mV | 0.1722 | ff_m40c_0v80 | 9.828 | 0.0001976 | 0.1722 | met |

## Power

Supply current times vdd at the typical corners of R1.

| Corner | vdd | Supply current | Power (R1) |
|---|---|---|---|
| typ_27c_0v50 | 0.5 V | 33.98 nA | 16.99 nW |
| typ_27c_0v80 | 0.8 V | 42.89 nA | 34.31 nW |
| tt_m40c_0v50 | 0.5 V | 28.29 nA | 14.14 nW |
| tt_m40c_0v80 | 0.8 V | 39.66 nA | 31.72 nW |
| tt_85c_0v50 | 0.5 V | 40.70 nA | 20.35 nW |
| tt_85c_0v80 | 0.8 V | 46.69 nA | 37.35 nW |

## Prediction against the block

The sizing tool's figures (R2) against the extracted block (R1) at tt, 27 °C and at the corners of the lowest (sf_m40c_0v50) and highest (fs_85c_0v80) gm.

| Figure | Corner | Unit | Predicted (R2) | Simulated (R1) | Difference |
|---|---|---|---|---|---|
| gm | typ_27c_0v50 | nA/V | 121.2 | 120.7 | +0.4% |
| gm | typ_27c_0v80 | nA/V | 172.4 | 171.8 | +0.3% |
| gm | sf_m40c_0v50 | nA/V | 95.97 | 96.26 | -0.3% |
| gm | fs_85c_0v80 | nA/V | 207.1 | 210.9 | -1.8% |
| supply_current | typ_27c_0v50 | nA | 33.97 | 33.98 | -0.1% |
| supply_current | typ_27c_0v80 | nA | 42.92 | 42.89 | +0.1% |
| supply_current | sf_m40c_0v50 | nA | 24.48 | 24.47 | +0.0% |
| supply_current | fs_85c_0v80 | nA | 64.75 | 64.69 | +0.1% |
| follower_gain | typ_27c_0v50 | V/V | 0.9843 | 0.9912 | -0.7% |
| follower_gain | typ_27c_0v80 | V/V | 0.9178 | 0.9650 | -4.9% |
| follower_gain | sf_m40c_0v50 | V/V | 0.9616 | 0.9963 | -3.5% |
| follower_gain | fs_85c_0v80 | V/V | 0.9074 | 0.9219 | -1.6% |
| gm_bandwidth | typ_27c_0v50 | Hz | 16248 | 18384 | -11.6% |
| gm_bandwidth | typ_27c_0v80 | Hz | 21570 | 24432 | -11.7% |
| gm_bandwidth | sf_m40c_0v50 | Hz | 12746 | 14524 | -12.2% |
| gm_bandwidth | fs_85c_0v80 | Hz | 26377 | 30365 | -13.1% |

## Against the paper

The paper's figures are simulations of its own circuit and gate nothing here.

| | This block | Başak and Kaçar (2017) |
|---|---|---|
| Process | SKY130, ngspice after R-C extraction | TSMC 0.18 um, LTspice simulation |
| Supply | 0.5 and 0.8 V | 0.4 V (±0.2 V) |
| Power | 16.99 nW at typ_27c_0v50 (R1) | 6.22 nW |
| Transconductance | 120.7 nA/V at typ_27c_0v50 (R1) | 64 nA/V |
| gm bandwidth | 18.38 kHz at typ_27c_0v50, 1 pF on z (R1) | 3.66 kHz |
| THD | not measured yet, the biquad comes later | under 2% at 50 mVpp and 100 Hz, in its biquad filter |

## Layout

![layout of the VDBA](vdba_sky130.png)

7436 um² (R1), drawn by `necova build sky130`.

## Faults

Each fault is planted in a copy of the project by R1, which must catch it.

| Fault | Caught by (R1) |
|---|---|
| bias_mirror_width | caught by spec:supply_current: 191.0457 nA (at most 80) at fs_85c_0v80 |
| offset_width | caught by spec:offset: -31.38169 mV (at least -30, at most 30) at tt_85c_0v50, 3sigma of 40 samples |
| ring_open | the command exited with 1 and printed 'ring around the input pair is open' |
| tie_open | caught by lvs:vdba: 20 nets in the layout, 19 in the schematic |
| well_spacing | caught by drc:dtpair/nwell.2a: KLayout: 1 of 'nwell.2a : min. nwell spacing (merged if less) : 1.27um' at (9.955, 6.34) |
| wells_merged | caught by lvs:dtpair: the ports p and n are shorted |
