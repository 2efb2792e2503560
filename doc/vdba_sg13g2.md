# VDBA on IHP SG13G2

A voltage differencing buffered amplifier for nanowatt filters below 1 V. A weak-inversion OTA with a PMOS DTMOS input pair drives the current output z, and a unity-gain buffer copies z to w. The block is signed off after R-C extraction at 22 corners (SIGNOFF PASS in R1).

Run R1: `signoff run signoff/vdba_sg13g2.toml` at 532407f with uncommitted changes, build/signoff/vdba_sg13g2
Run R2: `necova size sg13g2` at 532407f with uncommitted changes, build/designs/vdba_sg13g2.csv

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

Each row's worst figure over the corners and mismatch samples of R1, after extraction. The margin is the distance to the nearer limit.

| Row | Kind | Limit | Unit | Worst (R1) | Where | Margin | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|---|
| supply_current | binding | at most 80 | nA | 51.73 | ff_85c_0v80 | 28.27 | 33.52 | 51.73 | met |
| gm | binding | at least 70, at most 250 | nA/V | 225.7 | ff_m40c_0v80 | 24.31 | 114.3 | 225.7 | met |
| gm_bandwidth | binding | at least 1000 | Hz | 20868 | ss_85c_0v80 | 19868 | 20868 | 24842 | met |
| buffer_gain | binding | at least 0.9 | V/V | 0.9954 | ff_85c_0v80 | 0.09545 | 0.9954 | 1.014 | met |
| offset | binding | at least -30, at most 30 | mV | -8.718 | tt_85c_0v50, 3sigma of 40 samples | 21.28 | -8.718 | 3.991 | met |
| area | binding | at most 10000 | um2 | 9309 | the bounding box of vdba | 690.6 | 9309 | 9309 | met |
| input_range | stretch | at least 80 | mV | 26.68 | ss_m40c_0v80 | -53.32 | 26.68 | 41.12 | missed |
| psrr | stretch | none | dB |  |  |  | 23.27 | 42.47 | measured |
| noise | stretch | none | uV rms |  |  |  | 62.31 | 117.1 | measured |
| gm_prediction | stretch | at most 20 | % | 9.347 | ff_85c_0v50 | 10.65 | 0.02910 | 9.347 | met |
| gm_at_vcm | own | at least 70, at most 250 | nA/V | 218.8 | ff_m40c_0v80 | 31.20 | 113.6 | 218.8 | met |
| buffer_gain_at_vcm | own | at least 0.9 | V/V | 0.9893 | ff_85c_0v50 | 0.08931 | 0.9893 | 1.003 | met |
| z_gain_at_vcm | stretch | none | V/V |  |  |  | 12.07 | 105.7 | measured |
| z_capacitance | stretch | none | pF |  |  |  | 0.1594 | 0.2500 | measured |
| follower_gain | own | at least 0.9 | V/V | 0.9203 | typ_27c_0v80 | 0.02026 | 0.9203 | 0.9899 | met |
| follower_gain_mc | own | at least 0.9 | V/V | 0.9064 | typ_27c_0v80 sample 8 | 0.006430 | 0.9064 | 0.9857 | met |
| follower_peaking | own | at most 1 | dB | 6.374e-11 | ff_m40c_0v50 | 1.0000 | 0 | 6.374e-11 | met |
| follower_startup | own | at most 10 | mV | 0.05615 | tt_85c_0v80 | 9.944 | 0.000673 | 0.05615 | met |

## Power

Supply current times vdd at the typical corners of R1.

| Corner | vdd | Supply current | Power (R1) |
|---|---|---|---|
| typ_27c_0v50 | 0.5 V | 39.71 nA | 19.85 nW |
| typ_27c_0v80 | 0.8 V | 42.88 nA | 34.31 nW |
| tt_m40c_0v50 | 0.5 V | 36.41 nA | 18.20 nW |
| tt_m40c_0v80 | 0.8 V | 42.12 nA | 33.69 nW |
| tt_85c_0v50 | 0.5 V | 41.45 nA | 20.72 nW |
| tt_85c_0v80 | 0.8 V | 45.11 nA | 36.09 nW |

## Prediction against the block

The sizing tool's figures (R2) against the extracted block (R1) at tt, 27 °C and at the corners of the lowest (ss_85c_0v50) and highest (ff_m40c_0v80) gm.

| Figure | Corner | Unit | Predicted (R2) | Simulated (R1) | Difference |
|---|---|---|---|---|---|
| gm | typ_27c_0v50 | nA/V | 157.1 | 156.0 | +0.7% |
| gm | typ_27c_0v80 | nA/V | 176.6 | 175.6 | +0.6% |
| gm | ss_85c_0v50 | nA/V | 115.3 | 114.3 | +0.9% |
| gm | ff_m40c_0v80 | nA/V | 226.6 | 225.7 | +0.4% |
| supply_current | typ_27c_0v50 | nA | 39.93 | 39.71 | +0.6% |
| supply_current | typ_27c_0v80 | nA | 43.10 | 42.88 | +0.5% |
| supply_current | ss_85c_0v50 | nA | 38.98 | 37.44 | +4.1% |
| supply_current | ff_m40c_0v80 | nA | 43.12 | 42.73 | +0.9% |
| follower_gain | typ_27c_0v50 | V/V | 0.9852 | 0.9856 | -0.0% |
| follower_gain | typ_27c_0v80 | V/V | 0.9223 | 0.9203 | +0.2% |
| follower_gain | ss_85c_0v50 | V/V | 0.9213 | 0.9245 | -0.4% |
| follower_gain | ff_m40c_0v80 | V/V | 0.9817 | 0.9850 | -0.3% |
| gm_bandwidth | typ_27c_0v50 | Hz | 11724 | 22641 | -48.2% |
| gm_bandwidth | typ_27c_0v80 | Hz | 13501 | 22604 | -40.3% |
| gm_bandwidth | ss_85c_0v50 | Hz | 10758 | 21165 | -49.2% |
| gm_bandwidth | ff_m40c_0v80 | Hz | 14840 | 24782 | -40.1% |

## Against the paper

The paper's figures are simulations of its own circuit and gate nothing here.

| | This block | Başak and Kaçar (2017) |
|---|---|---|
| Process | IHP SG13G2, ngspice after R-C extraction | TSMC 0.18 um, LTspice simulation |
| Supply | 0.5 and 0.8 V | 0.4 V (±0.2 V) |
| Power | 19.85 nW at typ_27c_0v50 (R1) | 6.22 nW |
| Transconductance | 156.0 nA/V at typ_27c_0v50 (R1) | 64 nA/V |
| gm bandwidth | 22.64 kHz at typ_27c_0v50, 1 pF on z (R1) | 3.66 kHz |
| THD | not measured yet, the biquad comes later | under 2% at 50 mVpp and 100 Hz, in its biquad filter |

## Layout

![layout of the VDBA](vdba_sg13g2.png)

9309 um² (R1), drawn by `necova build sg13g2`.

## Faults

Each fault is planted in a copy of the project by R1, which must catch it.

| Fault | Caught by (R1) |
|---|---|
| bias_mirror_width | caught by spec:supply_current: 187.9898 nA (at most 80) at ff_85c_0v80 |
| offset_width | caught by spec:offset: -41.71843 mV (at least -30, at most 30) at tt_85c_0v50, 3sigma of 40 samples |
| ring_open | the command exited with 1 and printed 'ring around the input pair is open' |
| tie_open | caught by lvs:vdba: 20 nets in the layout, 19 in the schematic |
| tie_removed | the command exited with 1 and printed 'LU.b: N+ Activ' |
| well_spacing | caught by drc:dtpair/NW.b1: KLayout: 1 of '5.1.NW.b1 : Min. PWell width between NWell regions (different net) is 1.8 um' at (11.8, 5.91) |
| wells_merged | caught by lvs:dtpair: the ports p and n are shorted |
| wide_metal | the command exited with 1 and printed 'M2.e on Metal2' |
