# necova

necova sizes and draws nanowatt transconductors that run below 1 V on open PDKs. Its first block is a voltage differencing buffered amplifier (VDBA) after "Ultra-Low Voltage VDBA Design by Using PMOS DTMOS Transistors" (Başak and Kaçar, 2017), redesigned for SKY130 (sky130A) and IHP SG13G2. A weak-inversion OTA with a PMOS dynamic-threshold (DTMOS) input pair drives the current output z, and a unity-gain buffer copies z to the low-impedance output w.

One typed object describes each cell. Frozen dataclasses in `necova/circuit.py` hold the devices, nets and ports and write the SPICE netlist, and `necova/layout/` draws every transistor, well, tap and ring from the kit's rule table in `necova/kits/` and writes GDS (through `klayout.db`) and LEF from the same placement. No kit PCell or macro is used.

## Cells

| Cell | Kit | State |
|---|---|---|
| dtpair | SKY130, SG13G2 | drawn, DRC, LVS, R-C extraction and LEF judged by signoff |
| vdba | SKY130, SG13G2 | sized on both kits (`designs/vdba_sky130.toml`, `designs/vdba_sg13g2.toml`); on both kits drawn, DRC, LVS, R-C extraction and LEF judged by signoff, every bench run after extraction, and SIGNOFF PASS |

### dtpair

The DTMOS input pair of the VDBA. Four pfet_01v8_lvt units stand in ABBA order with a dummy at each end. Every unit sits in its own n-well, whose n-tap is wired to the unit's gate, so the body of each device is its gate net. The dummies tie gate, source, drain and well to vdd. A closed p+ substrate ring on vss surrounds the row. The unit is W = 5 um, L = 2 um by default, and the generator takes any W and L that the kit allows and any even unit count (`necova build sky130 --width 5 --length 2 --units 2`, with units counted on each side). One row of units has a common-centroid order only for an even count on each side, so an odd count is refused, and the sizing tool chooses the pair from 2, 4 or 8 units a side.

| Port | Function |
|---|---|
| p | gate and well of the A units |
| n | gate and well of the B units |
| tail | sources of all units |
| da | drains of the A units |
| db | drains of the B units |
| vdd | dummies |
| vss | substrate ring |

Ports p, n, tail, da, db and vdd are labelled on metal 2 buses, vss on the metal 1 ring. `views/sky130/dtpair.lef` is the committed abstract. It is written by `make views` and must equal the built one.

### VDBA operating point in feedback

In a VDBA filter w is fed back to an input (n) while p is held at vcm, so z and w rest at vcm and not at mid-rail. On SKY130 in sf at -40 °C and 0.5 V the band of vcm in which the rows hold is only 0.101 to 0.135 V (the sizing report of this commit), while the z output needs a few U_T above vss. The sizing tool therefore predicts gm with z at vcm and ±25 mV, and the follower slope in the block's own feedback connection with the 3σ offsets, at every corner, and the benches gm_vcm, buffer_vcm, follower and startup measure the same at the vcm level (see Netlists and benches).

In the feedback connection z needs at least 10 pF, the capacitor of the follower rows. With 1 pF on z the SKY130 block oscillates in this connection.

## gm/ID tables

`make tables` (or `necova tables KIT`) sweeps both transistor kinds of a kit at the five process corners and writes `build/gmid/KIT/PROCESS.npz`. Each corner is one ngspice deck that holds every swept device, so the models load once per corner, and the temperature is changed between analyses with `option temp`. Each deck runs in its own folder under `build/runs/tables/`, with one ngspice thread, and the corners of a kit run in parallel on the free cores. A line is printed as each corner finishes. The tables are build products and are not committed.

| Axis | SKY130 | SG13G2 |
|---|---|---|
| Devices | pfet_01v8_lvt, nfet_01v8_lvt | sg13_lv_pmos, sg13_lv_nmos |
| L (um) | 0.35 (nfet 0.15), 0.5, 1, 2, 4, 8, 16 | 0.13, 0.5, 1, 2, 5, 10, 20, 40, 80 |
| W (um) | 0.42, 1, 2, 5, 10 (pfet also 7) | 0.15, 0.5, 1, 2, 5, 10 |
| Body | at the source, or on the gate (DTMOS) | as SKY130 |
| V_GS | -0.3 V to 0.8 V in 5 mV steps | as SKY130 |
| V_DS | 1, 2, 3, 4 and 6 U_T, then 0.2 V to 0.8 V in 0.1 V steps | as SKY130 |
| Temperature | -40, 27 and 85 °C | as SKY130 |

Voltages and currents are magnitudes in the device's conducting sense, so a pfet's V_GS is its V_SG and its I_D flows out of the drain. Each point holds I_D at the drain terminal, g_m, g_ds, g_mb, C_gg and the body current I_B, which is positive in the direction a forward-biased source junction drives it (into an nfet's body, out of a pfet's well). SKY130 instances carry their junction areas and perimeters, because the kit's models leave them at zero. SG13G2 instances take W and L in metres, the kit's wrapper computes their junctions, and each run folder holds a copy of the kit's `.spiceinit`. The SG13G2 models are stated valid up to L = 10 um. The longer points are there for the long, narrow nfets of nanoampere mirrors and rely on PSP outside its fitted range.

`necova.gmid.Table` interpolates I_D, g_m/I_D and the gate-tied transconductance dI_D/dV_G at a device, corner, temperature, body tie, L, W, V_GS and V_DS. The gate-tied transconductance is the derivative of the swept I_D, so with the body on the gate it contains g_mb as well. Interpolation is multilinear in log L, log W, V_DS and V_GS. Currents and transconductances are divided by 1 - exp(-V_DS/U_T) and interpolated through their logarithm, which keeps the few-U_T points of V_DS accurate. Corner and temperature are not interpolated. A point outside an axis, a missing table and a truncated or garbled file each raise `TableError` with the cause. On SKY130 a W or L between the grid sizes is refused as well, because the binned models are far from the blend of their neighbours there (+31% in I_D for a DTMOS pfet at 7/1.5, tt, 27 °C), so the sizing tool chooses only grid sizes. `necova predict --between-grid-sizes` interpolates them anyway, for a design from elsewhere.

`necova tables KIT --summary` prints V_GS at 5 nA for W/L = 1 um/1 um at V_DS = 0.2 V for every device, corner and temperature, with the spread over all fifteen. The spreads from `make tables` at commit "gm/ID tables for both kits, one model load per corner" were these.

| Device | Body at the source | Body on the gate |
|---|---|---|
| sky130 pfet_01v8_lvt | 0.594 V (0.555 V in sf at -40 °C, -0.039 V in fs at 85 °C) | 0.442 V |
| sky130 nfet_01v8_lvt | 0.207 V | 0.166 V |
| sg13_lv_pmos | 0.226 V (0.332 V in fs at -40 °C, 0.130 V in ff at 85 °C) | 0.192 V |
| sg13_lv_nmos | 0.251 V | 0.219 V |

The slow pfet is the section sf on SKY130 and fs on SG13G2, as the rows show, so every later step reads a corner's behaviour from these tables and not from its name.

## Equations

`necova.equations` holds the weak-inversion law I_D = I_S (W/L) exp((V_GS - V_TH)/(n U_T)) (1 - exp(-V_DS/U_T)) with V_TH = V_T0 + γ (sqrt(φ0 + V_SB) - sqrt(φ0)), and for a DTMOS pfet V_SB = -V_SG. `fit(table, role, process, temperature, L, W)` takes n and I_S from the straight stretch of ln I_D where g_m/I_D stays within 5% of its peak (the plateau), V_T0 from the point where g_m n U_T/I_D falls to 0.618, and γ from the shift between the gate-tied and body-at-source sweeps at equal current, with φ0 = 0.85 V from the kit file. A fit without a plateau or with a body-effect residual above 2 mV raises `FitError`, and a fitted n below 1 is flagged as nonphysical. The gate-tied slope factor is n_DT = n/(1 + γ/(2 sqrt(φ0 - V_SG))).

The law holds only on its plateau. On SKY130 the plateau of a 5/2 pfet at tt and 27 °C ends near 0.74 nA, and above it the law overestimates the current (by 29% at V_T0 - 0.2 V). The sizing therefore reads currents and transconductances from the tables and uses the law for slope factors, threshold shifts and cross-checks.

`necova.junction` computes the forward current of a pfet's source-to-well junction from the kit's own model card: BSIM4 with diomod 1 on SKY130, and JUNCAP2 on SG13G2 with its ideal, Shockley-Read-Hall, trap-assisted and band-to-band parts. Mismatch uses the kits' Pelgrom coefficients per device (SKY130 A_VT 10.89 mV um for the pfet and 5.456 mV um for the nfet, SG13G2 2.2 and 3.9 mV um with 0.33 and 0.5 %um for the current factor), √2 of that for a matched pair, and for a DTMOS pair the threshold term times n_DT/n.

The proofs run pytest against single-device ngspice runs at tt and 27 °C unless noted. The figures are from the runs of `tests/test_equations.py`, `tests/test_junction.py` and `tests/test_mismatch.py` on the tables of this commit.

| Proof | SKY130 | SG13G2 | Limit |
|---|---|---|---|
| I_D at one and two thirds of the plateau, pfet 5/2 | -0.4%, -0.8% | +0.9%, -0.4% | 10% |
| the same, nfet 5/2 | -0.3%, -1.1% | +0.8%, -0.3% | 10% |
| I_D(U_T)/I_D(6 U_T) against 0.632/0.998, pfet, nfet (2/4 and 2/5) | -8.4%, +8.7% | +1.0%, -9.1% | 5% |
| DTMOS g_m/I_D against the gate-tied derivative, 5/2 at 0.1 nA | +1.2% (body at source -23.5%) | +0.0% (-17.3%) | 5% (above 15%) |
| threshold shift at V_SB = -0.2 V, pfet 5/2 | 5.8 mV (-65.6 against -59.8 mV) | 0.6 mV | 10 mV |
| junction current, 5/4 pfet at 0.19 V, 85 °C (sf on SKY130, fs on SG13G2) | -0.7% | 0.0% | 30% |
| σ of 40 seeded samples, DTMOS pair 5/2 with two units a side | -14.2% (2.22 against 2.59 mV) | -3.0% (0.551 against 0.568 mV) | 25% |
| σ of 40 seeded samples, nfet mirror 2/4 at 5 nA | -5.1% | +11.5% | 25% |

The drain term misses on three devices because the models keep a drain-voltage dependence beyond 1 - exp(-V_DS/U_T) at these geometries (on the SKY130 nfet it stays near +9% at every L from 2 um up), so copy errors at a few U_T are read from the tables, which hold V_DS points at 1, 2, 3, 4 and 6 U_T. These cases stay in `tests/misses`. The SKY130 junction is compared at 85 °C only, because ngspice's gmin of 1e-12 S puts a floor of gmin × V_SG under the body current at colder temperatures.

## Filter formulas

`necova.filters` builds the voltage-mode biquad of "Ultra-Low Voltage VDBA Design by Using PMOS DTMOS Transistors" (section 3, Table 3, Eq. 5 to 8) from ideal VCCS elements and two capacitors, runs an ngspice AC analysis and reads ω0 and Q from the response. `tests/test_filters.py` compares them with ω0 = sqrt(gm1 gm2/(C1 C2)) and Q = sqrt(gm1 C2/(gm2 C1)) for two unequal parameter sets in both orders of gm1 and gm2 (largest error 0.002%, limit 1%), and takes ±1% finite differences for every parameter, whose sensitivities land within 0.0003 of ±1/2 with the signs of Eq. 7 and 8 (limit 0.02). ω0 and Q are read from the low-pass output. The band-pass row of Table 3 appears misprinted in the paper, since the circuit gives -V2 gm1 s C2/D, and no test reads that output.

## Sizing

`necova size KIT` (or `make designs`) sizes the VDBA from the locked limits file, the gm/ID tables and the equation layer, predicts every row at every corner of the limits file and writes the design record `build/designs/vdba_KIT.toml`, with the report beside it as `vdba_KIT.txt` and `vdba_KIT.csv`. No record is written while a constraint fails, and the tool then exits with status 3 and names the constraint, the device and the corner. `make views` copies the record to `designs/`, and signoff's rebuilt check compares the committed record with the one CI has just built.

The topology is `necova.vdba.Vdba`, a frozen dataclass of unit counts and (W, L, units) sizes that writes the device list.

| Group | Devices |
|---|---|
| Bias chain | nfet diode on ibias (nbd), the single bias mirror output (nbo), the DTMOS pfet diode (pbd) that every pfet current source copies |
| Transconductor | DTMOS tail copy (ptail), the DTMOS pair as the dtpair cell draws it (pa, pb and two dummies), nfet diode loads (nla, nlb), nfet outputs (nza to z, nmb into the pfet mirror), DTMOS pfet mirror (pmd, pmz) |
| Reference | DTMOS copy (prc) feeding a DTMOS replica diode (prd) down to vcm, an nfet bias copy sinking vcm (nrs) and an nfet diode clamp (ncl) |
| Buffer | DTMOS tail copy (pbt), bulk-driven pair with wells on z (pbz) and w (pbw), nfet mirror (nbm, nb1), nfet output stage (nbw) with a DTMOS load (pbl), replica gate bias (starved copy prs, replica pbr with its well on z, nfet sink nrg) and the Miller capacitor |

The operating point of each corner comes from the tables. The bias chain is solved with the well current of every DTMOS copy loading the bias node, the pair with its tail, its diode loads and the pnp current of its wells, and the reference from its copy, replica, sink and clamp. The pnp gain is the collector over base current of the kit's own vertical pnp at the same emitter bias, swept by ngspice with gmin lowered, because the transistor models hold the junction but not the pnp. The buffer is characterised by ngspice alone, one deck and one model load for each process corner, with its bias node and nfet bias gate at the levels the tables predict: a DC sweep of z, an AC run at vcm and one at mid-rail that also give the admittance that the buffer presents on z, an AC run of the OTA's two output drains on z with their gates held, an open-loop sweep of the w-side well up and down for resting states, and the pnp sweep. Offsets are Pelgrom sigmas from the tables' operating points, and every prediction applies the 3σ of the transconductor, the buffer, the bias chain and the reference in the sense that hurts.

Two predictions rest on the block's own connections rather than on balanced inputs:

- Follower slope. With w on n and p at the level, z rests where the OTA's current out of z and the wells' current into it cancel, with every mirror's copy error taken from the tables' V_DS points. The slope is read as the follower bench reads it, the least dVw/dVp over 5 mV windows of p = vcm ± 25 mV, each window solved at rest, with the OTA and buffer offsets added at p and w and vcm moved by its own 3σ. The report also prints how far apart the pair stands at rest and gm over the total DC conductance on z there (the OTA's outputs and every junction on z).
- gm bandwidth. z's own admittance is the buffer's AC admittance at mid-rail, the OTA's two drains and the kit's layout capacitance. The current into 1 pF is gm times the OTA's mirror response times the share of the load, and the figure is read as the gm bench reads it: the first fall through 3 dB below gm after its peak, or no pass band. z's own capacitance at 10 kHz is printed at every corner. Where the current into 1 pF peaks near the line 3 dB below gm, a few fF on z take the pass band away, so the peak must stand at least 3% above that line (band_peak).

The layout capacitance is `layout_ff` in the kit file: each inner net's capacitance to the substrate and to the nets that the buffer and the OTA hold still, and between two inner nets, in fF. On SKY130 it was read from signoff's extraction ("c") of the layout of commit 97f5400, and the buffer's deck holds it as capacitors while the OTA's poles add it on da, db and pm. That layout was larger than the present one, whose extraction gives z 27 fF against the 47 fF of the allowance, so the allowance errs high. On SG13G2 it was read the same way from the extraction of the layout of commit 9ae723f, where Magic's IHP extraction gives the NWells no capacitance to the substrate. The SG13G2 record was sized with a 40 fF wiring allowance on z before its layout existed, and it meets every constraint with the layout capacitance too (band_peak 1.053 at ff, -40 °C, 0.8 V, buffer_peaking 0.37 dB). The buffer alone, with z driven from a source, may peak by at most 1 dB (buffer_peaking): the buffer of the second record peaked by 3.3 dB at tt, 27 °C, 0.8 V, which the follower inherited after extraction as a 1.22 dB peak.

The search starts from the design in the kit file and takes each choice in turn: the tail units, the nfet loads and the pair (the most corners, then the widest band of input levels at which gm and the follower slope hold with the offsets), the pfet mirror (the least systematic offset that leaves its nfet feed the 3 U_T of the diode rule at every corner), and the reference's copy, replica, clamp and sink (the greatest margin of vcm inside its band less its 3σ). The full prediction then runs at every corner. The estimated drawn area is a hard constraint of at most 8000 um², which leaves the area row of 10000 um² room for the estimate's own error. The estimate sums one well island for each device, whose units share it (the input pair and its dummies keep one each), grows each by the kit's well enclosure and spacing, and multiplies the sum by a packing overhead of 1.6. The Miller capacitor sits above the transistors.

Nothing in the tool is special to one kit. The kit file holds the starting design, the pnp device, the MIM density, the layout capacitance (or a wiring allowance on z) and the well rules, and the tables carry every other difference. On SG13G2 the off-current of sg13_lv_nmos matters, because the models give a 5/1 nfet 1.28 nA at V_GS = 0, tt and 27 °C. The tables hold each device's drain current at every V_GS from -0.3 V, so the leakage is part of every predicted current, and the report prints every nfet's off-current at V_GS = 0 over its branch current, each at its own V_DS, at every corner. A failed constraint is reported with the leakiest nfet at its corner. `necova predict KIT RECORD` runs the same prediction on any design record (`--corner NAME` for fewer corners) and writes nothing but its ngspice runs.

On SKY130 the first record failed two rows on the schematic, and its devices are kept in `tests/cases/vdba_sky130_first.toml`. The second record differs in four places, each found with signoff's benches at every corner and the tool's prediction (the trials are listed in `doc/design_review.rst`):

- The buffer pair is 2/16 with three units a side and the replica its own device, 2/16 with two units at 1 nA, so z holds 160 um² of bulk-driven gate instead of 800 um² and its own capacitance falls from 0.58 to 1.02 pF to 0.12 to 0.28 pF on the schematic. The narrower wells also inject less forward current into z at 0.8 V.
- The clamp is 0.42/8 instead of 1/8, which lifts vcm at the hot fast corners from 0.31 V to 0.36 V. The sources of the buffer's pair and replica sit a few U_T below vdd, so a higher vcm forward-biases the wells on z less at 0.8 V.
- The pfet mirror is 10/8 instead of 10/4 and the pair 5/2 instead of 5/1. At fs, 85 °C, 0.8 V the pair now rests 18 mV apart instead of 44 mV.
- The bias pfet unit is 2/8 instead of 5/16, which brings the area estimate from 12235 um² to 8000 um². A 5/8 unit lifted gm to 273 nA/V at the hot fast corners. The Miller capacitor is 0.32 pF.

The third record (this commit) changes the buffer, because the second one missed two rows after extraction: no pass band at sf, -40 °C, 0.5 V and a 1.22 dB follower peak at tt, 27 °C, 0.8 V. With the layout capacitance in the model, `necova predict` put the second record's buffer peak at 3.29 dB and its band_peak at 1.000 at those corners. The buffer pair is 2/8 instead of 2/16, the replica 2/8 with one unit at the same 1 nA instead of two, and the buffer's nfet output 10/4 with two units instead of four. This halves the bulk-driven gate on z and on w and the output's gate on b1. `necova size` then chose a 7/8 pfet mirror. Predicted with the layout capacitance, z's own capacitance at sf, -40 °C, 0.5 V falls from 0.312 to 0.199 pF, band_peak rises from 1.000 to 1.144, and the buffer's peak at tt, 27 °C, 0.8 V falls from 3.29 dB to 0 dB. The trials, each `necova predict` at four to six corners (tt, 27 °C, 0.8 V; sf, -40 °C, 0.5 V; tt and ss, 85 °C, 0.8 V; fs, 85 °C, 0.8 V and tt, 27 °C, 0.5 V for the last four):

| Trial | Change from the second record | What failed |
|---|---|---|
| 1, 2 | buffer output one or two units | buffer peak 3.2 dB, band_peak 1.001 |
| 3, 4 | buffer mirror 10/4 or one unit of 10/8 | band_peak 0.994 and no pass band at sf, -40 °C, 0.5 V, buffer bandwidth 2.69 times the crossover |
| 5 | pair and replica 2/8, output two units | follower slope 0.8997 with the 3σ offsets (buffer 3σ 25 mV instead of 20 mV) |
| 6 | as 5, mirror 10/4 | follower slope 0.897 |
| 7 | pair 2/8 with four units | buffer peak 1.30 dB |
| 9 | pair 2/8, replica 2/8 with one unit, output two units | nothing at the six corners, and at all 22 only the vcm band (0.76 mV short at fs, 85 °C, 0.5 V), which `necova size` then met by retuning the reference |
| 11 | as 5, buffer tail 8 units | buffer peak 2.95 dB, follower slope 0.889 |
| 12 | as 5, mirror 10/16 | buffer peak 5.33 dB, follower peak 2.26 dB |

On SG13G2 the forward current of the buffer's wells on z set the design. At 0.8 V the replica's source and the buffer tail sit within a U_T or two of vdd while z rests near 0.2 V, so both wells on z are forward-biased by about 0.55 V. With the replica's source copy at twice its sink this current reached 1.8 nA at tt, 27 °C, and its slope against z (11 to 22 nA/V) took the follower slope to 0.86 (ngspice runs of the buffer alone, 10/2 pair with two units). The record feeds the replica from three pfet units against one nfet sink unit (3 nA against 2 nA), which lowers both nodes. The clamp is the weakest nfet of the tables (0.15/80), so that the reference holds vcm inside its band at the hot corners. Its bias pfet unit is 1/10 instead of 1/20, which brings the area estimate from 9546 um² to 7295 um².

The figures below are from `make designs` on this commit. The constraints with the least margin on each kit:

| Constraint | SKY130 | SG13G2 | Limit |
|---|---|---|---|
| estimated drawn area | 7242.2 um² | 7295 um² | at most 8000 um² |
| follower slope with 3σ offsets | 0.905 (ss, 85 °C, 0.8 V) | 0.921 (fs, 85 °C, 0.5 V) | at least 0.9 |
| gm bandwidth with 1 pF on z | 12.7 kHz (sf, -40 °C, 0.5 V, z 0.199 pF) | 10.3 kHz (ss, 85 °C, 0.8 V, z 0.205 pF) | at least 1 kHz |
| peak of the current into 1 pF over 3 dB below gm (band_peak) | 1.079 (ss, 85 °C, 0.8 V) | 1.053 (ff, -40 °C, 0.8 V) | at least 1.03 |
| buffer bandwidth over the loop's crossover | 3.05 (ss, 85 °C, 0.8 V) | 3.43 (sf, -40 °C, 0.5 V) | at least 3 |
| buffer's own peak | 0.06 dB (sf, -40 °C, 0.8 V) | 0.37 dB (ff, -40 °C, 0.8 V) | at most 1 dB |
| gm with the bias chain's 3σ, greatest | 228.5 nA/V (fs, 85 °C, 0.8 V) | 244.6 nA/V (ff, -40 °C, 0.8 V) | at most 250 nA/V |
| supply current with the bias chain's 3σ | 70.9 nA (fs, 85 °C, 0.8 V) | 55.3 nA (ff, 85 °C, 0.8 V) | at most 80 nA |
| offset, \|mean\| + 3σ | 8.5 mV (tt, 27 °C, 0.8 V) | 5.7 mV (tt, 27 °C, 0.8 V) | at most 30 mV (aim 20 mV) |
| buffer gain at mid-rail | 0.995 (sf, 85 °C, 0.8 V) | 0.995 (ff, 85 °C, 0.8 V) | at least 0.9 |
| vcm inside its band, less its 3σ | 0.49 mV (fs, 85 °C, 0.5 V) | 35.3 mV (ff, 85 °C, 0.5 V) | at least 0 |
| headroom of the diodes | 0.46 mV over 3 U_T (pmd, sf, -40 °C, 0.5 V) | 164 mV over 3 U_T (pmd, ss, 85 °C, 0.5 V) | at least 3 U_T |
| worst nfet off-current over its branch current (printed) | 83.8% (ncl, ss, -40 °C, 0.5 V, where the clamp is nearly idle) | 20.7% (ff, 85 °C, 0.5 V) | none |

Both kits miss the same goals that cost no binding margin: the worst-corner supply current (64.8 nA on SKY130, 52.6 nA on SG13G2, goal 50 nA), gm over the typical supply current (3.6 and 3.9 per V, goal 5) and the area estimate (goal 5000 um²). The width fault of the offset row (one input three times wider, shift n_DT U_T ln 3) is predicted to reach mean + 3σ of 48.3 mV on SKY130 and 39.0 mV on SG13G2, both at tt, 85 °C, 0.5 V, so the catch is predicted by 18.3 and 9.0 mV. signoff measured -31.4 mV on SKY130 after extraction, a catch by only 1.4 mV, so the shift of n_DT U_T ln 3 that the prediction assumes is not reached by the simulated 15 um units of the fault. The cause was not looked into. The bias mirror output at four times its width is predicted to lift the supply to 221.5 nA on SKY130 and 199.7 nA on SG13G2, and signoff measured 191.1 nA on SKY130 after extraction (fs, 85 °C, 0.8 V). Both faults are planted and measured by signoff (see Netlists and benches).

### Predictions against the benches

The tool's prediction (`necova predict sky130 RECORD --corner NAME`) against `signoff sim` of the same netlist on the schematic, without mismatch. The feasibility point and the first two records were predicted with the 40 fF wiring allowance on z, which the schematic lacks, and the third record without the kit's layout capacitance, as its schematic is drawn. The feasibility point (`tests/cases/vdba_sky130_feasibility.toml`) is the plan's study with its wide devices split into equal units of the same W/L and its fractional replica copy and sink as two and one units. Several of its sizes lie between the SKY130 grid sizes, so it was predicted with `--between-grid-sizes`.

| Design | Corner | Follower slope | gm bandwidth | z capacitance | Supply current |
|---|---|---|---|---|---|
| feasibility point | tt, 27 °C, 0.5 V | 0.985 / 0.985 | 5.8 / 5.9 kHz | 0.549 / 0.523 pF | 37.8 / 37.6 nA |
| feasibility point | fs, 85 °C, 0.8 V | 0.913 / 0.917 | 5.2 / 5.4 kHz | 0.610 / 0.587 pF | 59.8 / 59.3 nA |
| feasibility point | sf, -40 °C, 0.5 V | 0.973 / 0.984 | 6.0 / 6.1 kHz | 0.547 / 0.519 pF | 30.2 / 30.1 nA |
| first record | tt, 27 °C, 0.5 V | 0.986 / 0.986 | 6.8 / 6.9 kHz | 0.982 / 0.973 pF | 40.1 / 40.1 nA |
| first record | fs, 85 °C, 0.8 V | 0.746 / 0.737 | 6.7 / 7.1 kHz | 0.729 / 0.702 pF | 70.0 / 69.9 nA |
| first record | sf, -40 °C, 0.5 V | 0.979 / 0.983 | no pass band / none | 0.993 / 0.985 pF | 30.4 / 30.4 nA |
| second record | tt, 27 °C, 0.5 V | 0.981 / 0.991 | 13.1 / 16.9 kHz | 0.219 / 0.195 pF | 32.8 / 32.8 nA |
| second record | fs, 85 °C, 0.8 V | 0.919 / 0.922 | 20.8 / 28.9 kHz | 0.197 / 0.173 pF | 65.3 / 65.1 nA |
| second record | sf, -40 °C, 0.5 V | 0.977 / 0.990 | 7.3 / 12.3 kHz | 0.303 / 0.279 pF | 23.7 / 23.7 nA |
| third record | tt, 27 °C, 0.5 V | 0.979 / 0.991 | 19.9 / 22.5 kHz | 0.111 / 0.122 pF | 34.0 / 34.0 nA |
| third record | fs, 85 °C, 0.8 V | 0.913 / 0.913 | 33.4 / 37.8 kHz | 0.080 / 0.093 pF | 64.8 / 64.6 nA |
| third record | sf, -40 °C, 0.5 V | 0.980 / 0.996 | 15.6 / 17.7 kHz | 0.155 / 0.167 pF | 24.5 / 24.5 nA |

Each cell is predicted / simulated; the third record's simulated figures are from `signoff sim signoff/vdba_sky130.toml gm follower supply --schematic` on this commit. The predicted follower slope follows the bench within 0.016 at every point. The gm bandwidth of the second record is predicted low, because its current into 1 pF peaks near 0.74 of gm at the cold slow corner, where the edge moves steeply with a few fF on z and with the mirror poles. The third record's current peaks at 0.833 of gm there, and `tests/test_bench_agreement.py` holds its predicted edge within 25% of an ngspice run of the schematic (15.6 kHz against 18.2 kHz). `tests/test_follower_model.py` holds the first record's slope (within 0.03 at fs, 85 °C, 0.8 V and 0.01 at tt, 27 °C), its conductance on z at rest against an AC run (4.68 nS against 4.80 nS) and the committed record's gm bandwidth without the layout capacitance (19.9 kHz against 22.5 kHz at tt, 27 °C, 0.5 V, within 15%). `tests/test_z_capacitance.py` compares one 10/8 bulk-driven unit's well capacitance from an AC run with a transient run (0.1955 pF both, tt, 27 °C, 10 kHz).

## Netlists and benches

`necova netlist KIT` (part of `make build`) writes `build/KIT/vdba.spice` from the committed record `designs/vdba_KIT.toml`, with the same device list as the sizing tool. On SKY130 every transistor carries as, ad, ps and pd for 0.29 um of diffusion beside the gate, because the kit's models default them to zero and the DTMOS source-to-well diode would vanish. SG13G2 instances take W and L in metres. The Miller capacitor is the kit's MIM device, a square `sky130_fd_pr__cap_mim_m3_1` or `cap_cmim` sized from the kit's area and perimeter capacitance, with its top plate on the first-stage node b1. On SKY130 two AC runs of the model give 2.0 fF/um² and 0.15 fF/um of edge, and the 0.4 pF of the record is drawn 13.99 um square (`tests/test_netlist.py` measures it within 1%). No subcircuit of the project carries m=; repeated units are repeated instances.

The benches under `benches/` are plain ngspice decks. signoff supplies the models, the corner and the cells, and reads each printed figure as BENCH.NAME. Every bench forces 10 nA into ibias and drives the inputs from a voltage-controlled copy of V(vcm), so no bench loads the vcm pin.

| Bench | Figures | Connection |
|---|---|---|
| supply | idd_na | inputs at vcm, z at mid-rail |
| gm | gm_nav, range_mv, gm_bw_hz, z_capacitance_pf, gm_pred_error_pct | differential input around vcm, z held at mid-rail by 1e12 H for DC and loaded by 1 pF; gm_nav is the small-signal z current at 1 nHz at balance; range_mv comes from a sweep of Vp - Vn over ±60 mV in 5 mV steps, whose mean slopes lose their curvature term h² g''/24 before the peak and both 10% crossings are interpolated, and a run within 10% of the peak that reaches the end of the sweep prints no range_mv; gm_bw_hz is the first fall of the current into 1 pF through 3 dB below gm_nav after its peak; z_capacitance_pf is z's own capacitance at 10 kHz, from a second AC run that drives the 1 pF from its far end with the input's AC off; the post script `benches/gm_prediction.py` compares gm_nav with the record's csv at the same corner, and where the csv is missing or lacks the corner it prints no gm_pred_error_pct and leaves the bench's other figures standing |
| buffer | gain | dVw/dVz between the two ends of mid-rail ± 10 mV |
| offset | offset_mv | Vp - Vn at which the z current is zero, n at vcm, z at mid-rail, found by secant steps from ±5 mV until a step moves by less than 1 uV; a current that keeps its sign out to ±0.2 V, or no zero after 20 steps, prints no offset_mv |
| psrr | psrr_db | gm over the z current per volt of vdd ripple at 10 Hz |
| noise | noise_uvrms | input-referred noise from 1 Hz to 10 kHz |
| gm_vcm | gm_nav, z_gain | gm and gm over dIz/dVz with z held at V(vcm) - 25, 0 and +25 mV |
| buffer_vcm | gain | least dVw/dVz over the ten 5 mV steps of V(vcm) ± 25 mV |
| follower | gain, peaking_db | w joined to n, 10 pF on z, least dVw/dVp over the ten 5 mV steps of p = V(vcm) ± 25 mV, and the AC peak over its DC value |
| startup | settle_mv | the same connection started from w at vdd and z at vss, distance of w from its rest after 20 ms |

The benches reach their figures in few solves, because every DC point costs much more on the extracted netlist than on the schematic. Magic extracts about a third of the SKY130 fingers with source and drain exchanged against the schematic, and under signoff's ngspice settings (`ngbehavior=hsa`) most DC points after the first then need gmin stepping, about 0.4 s each with R-C extraction. The same netlist with those 33 devices turned back converged with no stepping (ngspice runs at tt, 27 °C, 0.5 V). The offset bench therefore finds its zero by secant steps instead of a 121-point sweep, the gm bench takes gm_nav from one small-signal point and the range from 25 points, and the follower and buffer_vcm benches take their slopes from 11 points.

`tests/test_bench_forms.py` runs each rewritten bench and its earlier form (`tests/cases/benches_before/`) on the SKY130 schematic at tt, 27 °C, 0.5 V:

| Figure | Earlier form | Now | Limit |
|---|---|---|---|
| offset.offset_mv | -0.0209 mV | -0.0211 mV | 0.2 mV |
| offset.offset_mv, n 12 mV up | 11.9469 mV | 11.9419 mV | 0.2 mV |
| gm.gm_nav | 120.724 nA/V | 120.676 nA/V | 1% |
| gm.gm_bw_hz | 22416 Hz | 22440 Hz | 1% |
| gm.z_capacitance_pf | 0.12204 pF | 0.12204 pF | 1% |
| gm.range_mv | 52.0 mV on 2 mV steps, 53.1 mV on 0.1 mV steps | 53.01 mV | 1% of the 0.1 mV count |
| follower.gain | 0.991212 | 0.991154 | 1% |
| follower.peaking_db | 0 dB | 0 dB | 1% |
| buffer.gain | 1.00050 | 1.00052 | 1% |
| buffer_vcm.gain | 1.00019 | 1.00019 | 1% |

The same file runs the gm and offset benches on a stand-in block of ideal elements whose z current is I0 tanh((Vp - Vn - shift)/a): the range of a sech² curve against 1.31 n U_T (43.96 against 44.04 mV for n = 1.3), the peak 9 mV off centre in both senses, two pairs whose centre stands at 0.914 and at 0.894 of the peak (86.6 mV and 0), a curve still within 10% at the sweep's ends (no range_mv), the offset at ±25 mV and 0.4 mV, and a z current that never crosses zero (no offset_mv).

`signoff/vdba_KIT.toml` runs every bench at the 22 corners, and the offset and follower_gain_mc rows over 40 fixed-seed mismatch samples at the three offset corners. It also holds the plan's own rows: gm_at_vcm (70 to 250 nA/V), buffer_gain_at_vcm (at least 0.9), z_gain_at_vcm (stretch), z_capacitance (stretch, no limit), follower_gain (at least 0.9), follower_gain_mc (at least 0.9 in every sample), follower_peaking (at most 1 dB) and follower_startup (at most 10 mV). On both kits every row is judged after extraction (see Layout of the VDBA).

The spec tables of the schematic, from `signoff sim` of every bench on SKY130 (22 corners, and the mismatch rows over 40 samples) and on SG13G2 from `signoff sim` before its layout existed (worst corner and figure of each row):

| Row | Limit | SKY130 | SG13G2 |
|---|---|---|---|
| supply_current | at most 80 nA | 64.6 nA (fs, 85 °C, 0.8 V) | 51.8 nA (ff, 85 °C, 0.8 V) |
| gm | 70 to 250 nA/V | 96.2 (sf, -40 °C, 0.5 V) to 210.9 | 114.4 to 225.6 (ff, -40 °C, 0.8 V) |
| gm_bandwidth | at least 1 kHz | 17.73 kHz (sf, -40 °C, 0.5 V) | 30.1 kHz (ss, 85 °C, 0.5 V) |
| buffer_gain | at least 0.9 | 0.9947 (sf, 85 °C, 0.8 V) | 0.9953 (ff, 85 °C, 0.8 V) |
| offset | mean ± 3σ within ±30 mV | -8.8 mV (tt, 85 °C, 0.5 V) | -7.9 mV (tt, 85 °C, 0.5 V) |
| area | at most 10000 um² | after layout only | no layout |
| gm_at_vcm | 70 to 250 nA/V | 94.2 (sf, -40 °C, 0.5 V) to 210.8 | 113.6 to 218.7 (ff, -40 °C, 0.8 V) |
| buffer_gain_at_vcm | at least 0.9 | 0.9975 (sf, 85 °C, 0.5 V) | 0.9899 (ff, 85 °C, 0.5 V) |
| follower_gain | at least 0.9 | 0.9129 (fs, 85 °C, 0.8 V) | 0.9217 (tt, 27 °C, 0.8 V) |
| follower_gain_mc | at least 0.9, every sample | 0.9404 (tt, 27 °C, 0.8 V, sample 24) | 0.9091 (tt, 27 °C, 0.8 V, sample 15) |
| follower_peaking | at most 1 dB | 0 dB | 0 dB |
| follower_startup | at most 10 mV | 0.18 mV (tt, -40 °C, 0.8 V) | 0.71 mV (sf, 85 °C, 0.8 V) |
| input_range (stretch) | at least 80 mV | missed: 36 mV (tt, -40 °C, 0.8 V) | missed: 24 mV (tt, -40 °C, 0.8 V) |
| psrr (stretch) | none | 19.4 to 43.2 dB | 23.3 to 42.5 dB |
| noise (stretch) | none | 69.4 to 113.7 uV rms | 62.3 to 117.5 uV rms |
| gm_prediction (stretch) | at most 20% | 5.7% (ss, 85 °C, 0.5 V) | 9.3% (ff, 85 °C, 0.5 V) |
| z_gain_at_vcm (stretch) | none | 11.7 to 117.9 | 12.2 to 105.3 |
| z_capacitance (stretch) | none | 0.093 to 0.167 pF | 0.092 to 0.191 pF |

Every row is met on the schematic on both kits. The first SKY130 record missed follower_gain (0.737 at fs, 85 °C, 0.8 V) and gm_bandwidth (no pass band at three 0.5 V corners) there, and the tool had predicted both as met, because it took gm at balanced inputs, left the wells' current out of the follower's rest and left z's own admittance out of the bandwidth (see Predictions against the benches).

The planted faults of the circuit, each a patch under `tests/faults/` that signoff applies to a copy of the project before it writes the netlist and the layout again:

| Fault | Fails | SKY130 | SG13G2 |
|---|---|---|---|
| the input pfet on n (pb, whose shift adds to the negative nominal offset on both kits) at three times its width, as three times its units on SG13G2 (drawn as three units at each B place of the pair) | spec:offset | -31.4 mV after extraction (tt, 85 °C, 0.5 V) | -41.7 mV after extraction (tt, 85 °C, 0.5 V) |
| the bias mirror output (nbo) at four times its width | spec:supply_current | 191.1 nA after extraction (fs, 85 °C, 0.8 V) | 188.0 nA after extraction (ff, 85 °C, 0.8 V) |

The DTMOS pair's gate current in the netlist at sf, 85 °C on SKY130 is 4.12 pA per unit against 4.27 pA from the junction law of the equation layer (-3.5%, `tests/test_netlist.py`). `tests/test_gm_prediction.py` compares the post script's gm error at tt, 27 °C, 0.5 V with the error computed from the csv's predicted gm and the gm bench's printed gm_nav.

## Layout of the VDBA

`necova build sky130` draws the whole VDBA from the same design record as its netlist (`necova/vdba_layout.py`) and writes `build/sky130/vdba.gds` and `vdba.lef`. `views/sky130/vdba.lef` is the committed abstract. No kit PCell or macro is used. The units of one device are drawn as the fingers of one diffusion (`necova/layout/fingers.py`), with the sources and drains between the gates shared and the gates joined by a contacted poly bar above the diffusion:

| Device | Body |
|---|---|
| DTMOS pfet | one n-well for all the device's units, its n-tap along the bottom of the diffusion tied to the gate bar by li up the left end |
| bulk-driven pfet (pbz, pbw, pbr) | one n-well that ends just past the diffusion, with short n-taps under it no farther apart than lu.3 allows, joined on li to a metal 1 pad on z or w; the gate bar lies outside the well |
| nfet_01v8_lvt | a p+ tap along the bottom of the diffusion, tied to the sources by li, within 15 um (lu.2) of every point of the diffusion |
| Miller capacitor | cap_mim_m3_1 (`necova/layout/mim.py`), capm on a metal 3 bottom plate (w) under a metal 4 top plate (b1), turned so that a metal 3 trunk from above meets each plate's pad |

The floorplan (`FLOORPLAN` in `necova/vdba_layout.py`) stands the devices in nine rows:

| Row | Devices |
|---|---|
| 1 | OTA nfets (nza, nmb, nla, nlb) and the input pair as the dtpair cell (ABBA with dummies, a well for each unit, closed p+ ring on vss) |
| 2 | pfet mirror (pmz, pmd), reference replica (prd), buffer nfets (nb1, nbm, nbw) |
| 3 | buffer pair (pbz, pbw), turned over |
| 4 | buffer replica (pbr), buffer tail (pbt), replica copy (prs) |
| 5 | OTA tail (ptail) and reference copy (prc), turned over |
| 6 | buffer load (pbl) and bias diode (pbd) |
| 7 to 9 | nfet bias: nbd's ten units in two rows of five, nrs, nrg, nbo and the clamp ncl, the first and last turned over |

A turned-over row has its gates below and its sources and drains above, so that two rows share a channel for the nets that both use. Metal 1 strips lead every gate, body pad, source and drain into the channel beside its row, where each net has one metal 2 bus. The buses lie on tracks at a 0.54 um pitch, packed by the left-edge rule, and a net whose strip from above would cross another net's strip from below takes a higher track. A net that reaches more than one channel has one vertical metal 3 trunk across the rows, in the free column nearest its connections, with a via2 on each of its buses, on the pair's buses and on a metal 2 pad on the pair's ring. Ports are pinned on their trunks, or on metal 2 where a net has none. The Miller capacitor sits at the lower right, partly over the right ends of two nfet bias rows, and no other trunk runs over it.

bm (the buffer's mirror node) and z are kept short and away from w. The layout is refused when either runs beside w on one metal for more than 5 um closer than 1 um; the layout of this commit has none of either. The drawn block is 105.65 um by 70.385 um, 7436 um² (`necova build sky130`), against 7242.2 um² from the sizing tool's estimate (+2.7%, `tests/test_vdba_layout.py` holds the two within 15%). `doc/vdba_sky130.png` shows the layout (drawn by `necova datasheet sky130` with the kit's KLayout layer colours).

`necova check wells sky130` (run by `make build`) reads the built GDS and netlist of dtpair and vdba and fails unless every pfet lies in one n-well island, an island holds the units of one device only (units that sit on the same nets, labelled or joined by metal, while every unit of the input pair keeps an island of its own), every DTMOS island's n-tap is on its own gate and every other island's on the body that the netlist gives it, and the p+ ring around the input pair is a closed polygon around every device gated by p or n. It found 19 DTMOS islands, 3 other islands and a closed ring in the VDBA of this commit. On SG13G2 it reads Activ with and without pSD, inside and outside NWell, in place of SKY130's tap and implant layers.

signoff judges drc (the kit's KLayout deck and Magic's full rules), lvs, pex with parasitics = "rc" on dtpair and vdba, and lef, and runs every bench on the R-C netlist. The table is from `signoff run signoff/vdba_sky130.toml` on the layout of this commit, run in the working tree before the commit:

| Row | Limit | SKY130 after extraction |
|---|---|---|
| supply_current | at most 80 nA | 64.7 nA (fs, 85 °C, 0.8 V) |
| gm | 70 to 250 nA/V | 96.3 (sf, -40 °C, 0.5 V) to 210.9 |
| gm_bandwidth | at least 1 kHz | 14.5 kHz (sf, -40 °C, 0.5 V) |
| buffer_gain | at least 0.9 | 0.9986 (sf, 85 °C, 0.8 V) |
| offset | mean ± 3σ within ±30 mV | -9.1 mV (tt, 27 °C, 0.8 V) |
| area | at most 10000 um² | 7436 um² |
| gm_at_vcm | 70 to 250 nA/V | 94.2 (sf, -40 °C, 0.5 V) to 211.1 |
| buffer_gain_at_vcm | at least 0.9 | 0.9989 (sf, 85 °C, 0.8 V) |
| follower_gain | at least 0.9 | 0.9219 (fs, 85 °C, 0.8 V) |
| follower_gain_mc | at least 0.9, every sample | 0.9531 (tt, 27 °C, 0.8 V, sample 1) |
| follower_peaking | at most 1 dB | 0 dB at every corner |
| follower_startup | at most 10 mV | 0.17 mV (ff, -40 °C, 0.8 V) |
| input_range (stretch) | at least 80 mV | missed: 38.4 mV (sf, -40 °C, 0.8 V) |
| z_capacitance (stretch) | none | 0.136 to 0.199 pF |

Wire resistance moves no figure of the block, because its currents are nanoamperes. Magic's R-C netlist of the SKY130 VDBA holds 2031 resistors and 476 capacitors against 121 capacitors with capacitance alone, and SG13G2's 554 resistors and 501 capacitors against 130. Each bench run once at tt, 27 °C, 0.8 V on both SKY130 netlists, with signoff's start-up file and one thread (the earlier forms are those of `tests/cases/benches_before/`):

| Bench | Figure | "c" | "rc" | Run on "c" | Run on "rc" | Earlier form on "rc" |
|---|---|---|---|---|---|---|
| supply | idd_na | 42.891 nA | 42.891 nA | 0.5 s | 0.9 s | |
| gm | gm_nav, gm_bw_hz | 171.847 nA/V, 24432 Hz | 171.845 nA/V, 24432 Hz | 1.1 s | 2.7 s | 20.5 s |
| buffer | gain | 1.000497 | 1.000498 | 0.6 s | 0.7 s | 1.5 s |
| offset | offset_mv | -1.3025 mV | -1.3024 mV | 0.6 s | 0.7 s | 11.9 s |
| psrr | psrr_db | 37.797 dB | 37.797 dB | 0.6 s | 0.9 s | |
| noise | noise_uvrms | 81.224 uV | 81.225 uV | 0.5 s | 0.7 s | |
| gm_vcm | gm_nav at vcm | 171.347 nA/V | 171.345 nA/V | 0.7 s | 4.9 s | |
| buffer_vcm | gain | 1.000253 | 1.000219 | 0.6 s | 3.2 s | 10.7 s |
| follower | gain | 0.964977 | 0.964958 | 1.3 s | 5.8 s | 20.8 s |
| startup | settle_mv | 0.010 mV | 0.001 mV | 0.7 s | 1.4 s | |

On SG13G2 at the same corner gm_nav is 175.563 against 175.570 nA/V, the follower slope 0.9199 against 0.9203 and the offset -1.8123 against -1.8122 mV. Only the start-up figure, a distance from rest of a few microvolts to a few hundredths of a millivolt on either netlist, differs by more than 0.01%.

Every row is met after extraction. The second record missed two, each at one corner: no pass band at sf, -40 °C, 0.5 V, where z held 0.336 pF of its own, and a 1.22 dB follower peak at tt, 27 °C, 0.8 V. ngspice runs of the follower deck at that corner, 100 points a decade, showed why: a dip near 4.5 kHz and a resonance near 7.5 kHz, which reached 0.91 of the DC gain on the schematic and 1.13 after extraction. The sizing tool's model of the buffer alone, z driven from a source, peaked by 3.3 dB there. The third record halves the bulk-driven gate on z and w and the output stage's gate on b1 (see Sizing), and the follower's response at that corner is flat after extraction.

The layout faults, each a patch under `tests/faults/` that signoff applies to a copy of the project before it builds the layout again:

| Fault | Caught by |
|---|---|
| the tie between the gate and the well of the pfet mirror diode pmd opened (tie_open) | lvs |
| the n-wells of the first A and B units of the input pair (gates p and n) joined, which shorts p to n (wells_merged) | lvs |
| the first A unit of the input pair moved to 1.0 um from its B neighbour, below nwell.2a (well_spacing) | drc |
| the ring around the input pair cut by a 1.0 um gap with no contacts near it, clean in drc (ring_open) | `necova check wells sky130` |

### SG13G2

`necova build sg13g2` draws the VDBA from the same floorplan code and router, with the SG13G2 device drawings of `necova/layout/sg13g2.py` (`necova/layout/cells.py` picks a kit's drawings). The kit's layers and rules are in `necova/kits/sg13g2.py`, and `doc/sg13g2_layout.md` gives the facts of the kit's DRC and LVS that the drawings follow. Cont joins Activ and GatPoly to Metal1, which carries the ties inside a device, so the layers move up by one against SKY130:

| Use | SKY130 | SG13G2 |
|---|---|---|
| ties inside a device | li | Metal1 |
| device pads and the strips from them | met1 | Metal2 |
| channel buses | met2 | Metal3 |
| trunks across the rows | met3 | Metal4 |
| Miller capacitor | cap_mim_m3_1 (met3 and met4) | cap_cmim (Metal5 and TopMetal1), reached from Metal4 |

An nfet narrower than a contact (the 0.15 um bias and clamp units) gets an Activ tab at each source and drain column, clear of the gates by Gat.d. A DTMOS pfet's n-tap runs along the bottom of its Activ, contacted its whole length for LU.a, and joins the gate bar on Metal1 up the left end. A bulk-driven pfet has one tap under it, with a Metal2 body pad, and the drawing is refused when the tap cannot reach the whole device within LU.a. An nfet's substrate tie runs along its bottom, with each source column led down into it on Metal1. Every short pad and bus is drawn to the kit's area rules (M1.d, Mn.d). The routing layers and their rules are the kit's `Routing` record.

The nanoampere nfets of the SG13G2 record are 80 um long, so their units stand two to a row, and the input pair sits in the row of the tall pfets (`FLOORPLAN_SG13G2`). The drawn block is 162.27 um by 57.37 um, 9309 um², against 7295 um² from the sizing tool's estimate (-21.6%, a listed miss in tests/misses). Placing the pair beside the thin OTA nfets gave 10822 um². `doc/vdba_sg13g2.png` shows the layout. `necova check wells sg13g2` finds 15 DTMOS islands, 3 other islands and a closed ring.

`necova check ihp` (`necova/ihp.py`, run by `make build`) measures two groups of the kit's rules on the built GDS, because the kit's deck checks them more loosely than its rule text:

| Rule | What is measured | Limit |
|---|---|---|
| LU.b | every point of N+ Activ in the p-well against the nearest substrate tie (p+ Activ in the p-well), by Euclidean distance | at most 20 um |
| M1.e, M1.f | Metal1 beside Metal1 wider than 0.3 um over a run above 1 um, or wider than 10 um over a run above 10 um | 0.22 um, 0.6 um |
| M2.e to M5.e, M2.f to M5.f | the same on Metal2 to Metal5, wider than 0.39 um | 0.24 um, 0.6 um |
| TM2.bR | TopMetal2 wider than 5 um over a run above 50 um, outside IND | 5 um |

The kit's deck grows the ties by an octagon for LU.b, which reaches up to 21.65 um, and its M1.e and Mn.e check is shielded, which misses two wide lines too close to each other (two 0.305 um Metal1 lines at 0.215 um passed the deck in a `klayout -b` run). On the block of this commit the farthest N+ Activ lies 1.33 um from a tie, and no metal stands near a wide run. `tests/test_ihp.py` holds each rule just inside and just past its limit, widths and runs either side of their thresholds, both orders of two violations, a hand calculation of each figure, and missing, garbled and cell-less GDS files.

After R-C extraction on SG13G2, from `signoff run signoff/vdba_sg13g2.toml` in the working tree before the commit:

| Row | Limit | SG13G2 after extraction |
|---|---|---|
| supply_current | at most 80 nA | 51.7 nA (ff, 85 °C, 0.8 V) |
| gm | 70 to 250 nA/V | 114.3 to 225.7 (ff, -40 °C, 0.8 V) |
| gm_bandwidth | at least 1 kHz | 20.9 kHz (ss, 85 °C, 0.8 V) |
| buffer_gain | at least 0.9 | 0.9954 (ff, 85 °C, 0.8 V) |
| offset | mean ± 3σ within ±30 mV | -8.7 mV (tt, 85 °C, 0.5 V) |
| area | at most 10000 um² | 9309 um² |
| gm_at_vcm | 70 to 250 nA/V | 113.6 to 218.8 (ff, -40 °C, 0.8 V) |
| buffer_gain_at_vcm | at least 0.9 | 0.9893 (ff, 85 °C, 0.5 V) |
| follower_gain | at least 0.9 | 0.9203 (tt, 27 °C, 0.8 V) |
| follower_gain_mc | at least 0.9, every sample | 0.9064 (tt, 27 °C, 0.8 V, sample 8) |
| follower_peaking | at most 1 dB | 0 dB at every corner |
| follower_startup | at most 10 mV | 0.057 mV (tt, 85 °C, 0.8 V) |
| input_range (stretch) | at least 80 mV | missed: 26.7 mV (ss, -40 °C, 0.8 V) |
| z_capacitance (stretch) | none | 0.159 to 0.250 pF |

The layout faults on SG13G2:

| Fault | Caught by |
|---|---|
| the Metal1 riser that ties pmd's n-tap to its gate left out (tie_open) | lvs |
| the NWells of the first A and B units of the input pair joined (wells_merged, the SKY130 patch) | lvs |
| the first A unit of the input pair moved to 1.2 um from its B neighbour, below NW.b1 (well_spacing) | drc, NW.b1 |
| the ring around the input pair cut by a 1.0 um gap with no Cont or Via1 near it (ring_open) | `necova check wells sg13g2` |
| nza's substrate tie left out, so its far end lies 21.2 um from the next tie (tie_removed) | `necova check ihp`, LU.b |
| a 0.4 um wide Metal2 run of 2 um on vcm placed 0.21 um beside vcm's first strip (wide_metal) | `necova check ihp`, M2.e |

## Views

| View | File | Written by |
|---|---|---|
| schematic netlist | `views/KIT/vdba.spice` | `necova netlist KIT`, copied by `make views` |
| abstract | `views/KIT/vdba.lef` | `necova build KIT`, copied by `make views` |
| xschem symbol | `views/vdba.sym` | a source file, one symbol for both kits |
| datasheet | `doc/vdba_KIT.md` and `doc/vdba_KIT.png` | `necova datasheet KIT` (`make datasheets`) |

signoff's rebuilt check holds each committed netlist and abstract equal to the one just built. The netlist view is the subcircuit `vdba` with its pins in the order vdd, vss, ibias, p, n, z, w, vcm. It needs the kit's transistor models and, on SG13G2, the MIM capacitor's library (`cornerCAP.lib`).

The symbol carries the eight pins with their directions (vdd and vss inout, ibias, p and n in, z, w and vcm out) in the subcircuit's order, and is a primitive, so xschem writes the instance line and leaves the subcircuit to the included netlist. `benches/xschem/follower.sch` places it in the follower connection of `benches/follower.sp` (w joined to n, 10 pF on z, 10 nA into ibias, p at V(vcm) plus a swept shift) with the bench's control block, and `benches/xschem/xschemrc` finds the symbol and xschem's own devices:

    xschem --rcfile benches/xschem/xschemrc -q -x -n -s -o build/xschem -N follower.spice benches/xschem/follower.sch

`tests/test_symbol.py` netlists the schematic this way, runs it with ngspice on each kit's netlist view at tt, 27 °C, 0.5 V and holds its follower slope within 0.5% of the follower bench's figure from `signoff sim` on the schematic. It also applies `tests/cases/symbol_pins_swapped.patch` (n listed before p) to a copy and expects the slope to miss. The figures below are from a run of the test on the tree of 6f50682.

| Kit | xschem schematic | signoff sim, follower bench | Pins swapped |
|---|---|---|---|
| SKY130 | 0.991154 | 0.991195 | -0.0026 |
| SG13G2 | 0.985337 | 0.985337 | -0.0002 |

`necova datasheet KIT` writes the datasheet from the kit's last `signoff run` (`build/signoff/vdba_KIT/spec/values.csv` and `report.json`) and the sizing tool's report (`build/designs/vdba_KIT.csv`). It refuses a run whose inputs have changed since (the hashes in report.json), and names both runs and their commit. CI writes each datasheet again into `build/doc` from its own run (`make check-datasheets`) and fails where any line other than the two run lines differs, a figure by more than one unit in its last printed place. Two sign-off runs of one commit do not give equal figures, because Magic names and orders the R-C netlist's nodes differently in each run (the GDS differs only in its time stamp), so ngspice's sums round differently: over three runs of each kit (the CI runs of 532407f and 09f72a0 and the run in the working tree behind 6f50682) most figures moved by 1e-7 to 1e-4 of their value, the SKY130 follower_gain margin by 1.4%, the least SKY130 z_gain_at_vcm by 2% and the SG13G2 start-up distance at tt, 85 °C, 0.8 V from 0.056 to 0.918 mV. The datasheet therefore gives figures to three significant digits, margins at the last place of their figure, the rows without limits to two digits, and figures below a tenth of a lone upper limit only as under that tenth.

## Set-up and use

A fresh machine needs these commands:

    make        # builds every netlist, layout and LEF from source and runs signoff on each configuration
    make tables # the gm/ID tables of both kits
    make designs # the design records, after the tables
    make test   # the test suite, after the tables and make build
    make datasheets # doc/vdba_KIT.md from the last signoff run of each kit

`make` makes a virtual environment in `.venv` with the project's Python dependencies (numpy, scipy, klayout and pytest) on its first run. The tools ngspice, magic, netgen, klayout and xschem must be on the path, and so must `signoff`, the sign-off command that the project needs. signoff judges DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction, the LEF and the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

scipy serves the equation layer's fits. gdsfactory and the kits' own PCell libraries are not used, because every shape is drawn by the project's generator from its rule table.

## Specification and open items

The locked specification is `signoff/vdba_sky130.limits.toml` and `signoff/vdba_sg13g2.limits.toml`, copied from the project's lock and never edited. `signoff/pending` lists every row, cell and fault that is not met or not built yet, and CI prints it. `tests/misses` lists the project's own test cases that fail, each with its reason.

## CI

`.ci/run` installs what it needs, checks that every tool is on the path, builds every view, makes both kits' tables and design records at once (`make -j2 tables designs`), starts both kits' `signoff run` in the background, runs `make test` beside them, compares the datasheets with the sign-off's figures and prints signoff/pending, tests/misses and the time of each step. The specification allows 60 minutes on two cores. Clean clones with an empty HOME, pinned with `taskset -c 0,1` for two cores:

| Step | 2 cores, 532407f | 2 cores, dc93717 | 8 cores, 4ce9487 |
|---|---|---|---|
| make build | 21 s | 26 s | 26 s |
| tables and design records | 495 + 1398 s, one after the other | 1537 s | 397 s |
| make test, beside the sign-off | 1655 s | 1326 s | 639 s |
| signoff run, both kits, from their start | 1842 s | 1634 s | 639 s |
| whole run | 3756 s | 3200 s | 1065 s |

Between the two two-core runs the records are made at once and the sizing tool's rest point stops at the first bracket of its grid, which left both records and reports unchanged. A run of 09f72a0 (records at once, the earlier rest point) took 3931 s while two sizing runs shared the machine's other cores, so it is not a clean figure. The eight-core run of 4ce9487 also compares the datasheets.

## Layout of the repository

| Path | Contents |
|---|---|
| necova/ | the generator: kits, gm/ID tables, equations, sizing, circuit, layout, command line |
| designs/ | committed design records, written by `necova size` |
| benches/ | the ngspice benches that signoff runs, the gm bench's post script, and xschem schematics of the benches under benches/xschem |
| signoff/ | sign-off configurations, locked limits and the pending list |
| views/ | committed views of both kits (netlist and LEF) and the xschem symbol |
| tests/ | pytest cases, tests/cases for inputs the project writes, tests/fixtures for files from elsewhere, tests/faults for the planted faults |
| doc/ | the datasheets of both kits with their layout pictures, the design review table and the SG13G2 layout reference |
| .ci/run | the CI script |
