Design review
=============

The VDBA is a weak-inversion OTA with a PMOS DTMOS input pair that drives the
current output z, followed by a unity-gain buffer that copies z to w, for
SKY130 and IHP SG13G2. Its plan was examined once before any design work, from
three sides: ordinary operation, limits and mode changes, and budgets. The
review worked from the requirements and the plan alone, by reading and hand
calculation. Several findings were then checked with ngspice runs recorded in
the review, and the figures quoted from those runs were not repeated for this
table. The findings DR1 to DR10 of the first round and DR11 to DR46 of the
later rounds are listed below with the fix now in the plan. A second review
added case R2-1, which concerns the level at which z and w rest in feedback.
The DTMOS input pair cell (dtpair), the gm/ID tables of both kits, the equation
layer, the sizing tool with both design records, the VDBA's netlists and its
benches are built. On both kits the whole VDBA is laid out, signoff runs every
bench after R-C extraction at every corner, and both configurations end
SIGNOFF PASS. The findings DR36 to DR45 concern the nanoampere reference, the
views and the input range, which are not built yet, so their last column names
the test or run that will cover each.

.. list-table::
   :header-rows: 1
   :widths: 7 35 8 30 20

   * - Identifier
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR1
     - A diode-connected pfet with large W/L settles at a V_SD of one or two
       U_T in fs at 85 °C. Its saturated copies then carry 1.4 to 2.8 times
       their ratio, which raises gm and supply current at the corner budgeted
       as the lowest.
     - high
     - Every diode-connected device must keep V_GS of at least 4 U_T at the
       hot fast corner and must still fit the supply at the cold slow corner.
       Both are hard constraints of the sizing tool.
     - The 4 U_T rule was replaced by its effect (DR16). ``tests/test_sizing.py``
       compares the predicted copy error at fs, 85 °C with ngspice within 5%.
       signoff measures the gm and supply_current rows there on the
       schematic: both met on both kits. The DTMOS pfet mirror of the OTA
       (pmd, 10/4) still sits at 1.3 U_T at fs, 85 °C on SKY130 and costs the
       follower_gain row there (DR12).
   * - DR2
     - With the body at the source, the full threshold spread of
       pfet_01v8_lvt between sf at -40 °C and fs at 85 °C appears in V_SG.
       The hand estimate of 0.55 V exceeds the 0.38 V window at 0.5 V. At
       10 nA the spread is 0.28 V with the body at vdd against 0.21 V for a
       DTMOS device, which leaves such mirrors less margin.
     - medium
     - Every pfet of the block is a DTMOS device in its own n-well, as in the
       paper.
     - In part. signoff measures supply_current and gm at every corner on
       the schematic, and both are met at sf, -40 °C, 0.5 V and at fs, 85 °C,
       0.8 V on both kits. The corner crossing runs are not done.
   * - DR3
     - Both kits give mismatch per device, and a pair differs by √2 times
       that figure. A design sized for σ = 8 mV with per-device numbers taken
       as pair numbers shows about 11.3 mV, and 3σ alone then exceeds 30 mV.
       A σ estimated from 40 samples also carries about 11% sampling error.
     - high
     - The equation layer stores the per-device σ and applies √2 for a pair.
       Sizing aims at a predicted \|mean\| + 3σ of at most 20 mV.
     - ``tests/test_mismatch.py`` compares the spread of 40 seeded
       samples with the prediction on both kits: the DTMOS pair (5/2, two
       units a side) at -14.2% on SKY130 and -3.0% on SG13G2, the nfet
       mirror at -5.1% and +11.5%, against a limit of 25%. ``necova size``
       checks the predicted \|mean\| + 3σ against 20 mV at the offset
       corners (offset_aim), and signoff measured -16.3 mV on SKY130 and
       -7.8 mV on SG13G2 on the schematic, at tt, 85 °C, 0.5 V.
   * - DR4
     - Tripling the width of one input of the DTMOS pair shifts the mean
       offset by U_T ln 3, which is 28.4 mV at 27 °C and below the 30 mV
       limit by itself. An opposing systematic offset of a few mV, or better
       matching from larger devices, can hide the fault.
     - medium
     - The offset row also runs at tt, 85 °C, 0.5 V, where U_T ln 3 is
       33.9 mV. The patch widens the input whose shift adds to the nominal
       systematic offset, and ``necova size`` prints the predicted faulted
       mean + 3σ with its margin on each kit.
     - The offset_width [[fault]] on both kits (``tests/faults/offset_width.patch``,
       pb at three times its units), caught by spec:offset/schematic at
       tt, 85 °C, 0.5 V with -53.7 mV on SKY130 and -41.8 mV on SG13G2
       (signoff runs of the netlist commit). ``necova size`` prints the
       predicted faulted mean ± 3σ (51.3 and 39.0 mV for mean + 3σ).
   * - DR5
     - With gate and body tied, the input transconductance is g_m + g_mb,
       close to I_D/U_T, while the plan computed gm = I_T/(2 n U_T) and came
       out low by the slope factor n. The gm window is then off centre
       (187 nA/V at -40 °C against 250 nA/V), and a tool that reads the
       gate-only g_m mispredicts every corner.
     - medium
     - gm is taken from dI_D/dV_G of the gate-tied tables, and the tail
       current is centred from the tables near 6.6 nA.
     - ``tests/test_tables.py`` checks on both kits that the
       gate-tied transconductance of a DTMOS pfet exceeds the gate-only g_m
       by 1.1 to 1.6 and equals g_m + g_mb within 2%. At the test's point
       (W/L = 5/2, V_SG = 0.15 V, tt, 27 °C) the tables built with this
       check gave 1.33 on SKY130 and 1.23 on SG13G2. ``tests/test_equations.py``
       compares the equation layer's DTMOS g_m/I_D with the gate-tied ngspice
       derivative (+1.2% on SKY130, +0.0% on SG13G2), where the body-at-source
       slope misses by 23.5% and 17.3%. The stretch row gm_prediction
       compares the record's gm with the gm bench at every corner: at most
       6.3% on SKY130 and 8.3% on SG13G2 on the schematic.
   * - DR6
     - At -40 °C and 0.5 V the input window is 60 mV wide in fs and 80 mV in
       sf, while a margin of 2 U_T on each side needs 80.4 mV. The width is
       about V_DD minus 4.6 U_T minus the V_GS of the nfet loads and does not
       depend on the replica, and ``necova size`` could never finish.
     - medium
     - The nfet loads get the W/L that lowers their cold V_GS within the DR1
       limit at the hot fast corner. The margin is restated as gm at vcm,
       with the replica's 3σ mismatch applied, inside the gm row at every
       corner.
     - ``necova size`` prints the window, the band and vcm at every corner
       and checks gm at vcm and ±25 mV there. The gm row is not measured
       yet.
   * - DR7
     - At fs and 85 °C a DTMOS pair device at 3.75 nA sits near V_SG of -10
       to -60 mV, below a V_GS sweep that starts at 0 V. Diodes sit at V_DS
       of 1 to 2 U_T, where five evenly spread V_DS points give at most one
       sample. Lookups there are extrapolated or clamped.
     - medium
     - V_GS is swept from -0.3 V, and V_DS has points at 1, 2, 3, 4 and 6 U_T
       and near the rail. A lookup outside the table raises an error.
     - ``tests/test_tables.py`` asks for a point just inside and just
       outside each end of the L, W, V_DS, V_GS and temperature axes on both
       kits. Every outside point raises an error.
   * - DR8
     - With the junction parameters of pfet_01v8_lvt, a DTMOS pair device
       near 20 um² at 0.19 V forward bias passes 2.6 to 5% of its 3.75 nA
       into the junction in sf at 85 °C. The planned 1% limit leaves the
       sizing without a solution, and the same current would load vcm in any
       bench that ties an input to it.
     - medium
     - The 1% rule is dropped. The equation layer computes the junction
       current from the kit's diode law together with its effect on gm and
       offset, and benches drive p and n from a voltage-controlled copy of
       vcm.
     - ``tests/test_junction.py`` compares the junction current of a 5/4
       DTMOS pfet at 0.19 V and 85 °C with ngspice, -0.7% in sf on SKY130
       and 0.0% in fs on SG13G2, and ``tests/test_netlist.py`` compares the
       pair's gate current in the VDBA netlist at sf, 85 °C on SKY130 with
       the junction law (4.12 against 4.27 pA per unit, -3.5%). Every bench
       drives p and n from a voltage-controlled copy of V(vcm).
   * - DR9
     - The SG13G2 deck applies NW.b1 (1.8 um) only between wells of
       different nets and NW.b (0.62 um) between wells of the same net.
       Moving the two middle wells of the ABBA row, both on net n, to 1.0 um
       is clean on SG13G2 although it fails nwell.2a (1.27 um) on SKY130.
     - medium
     - The spacing fault moves an A well toward its B neighbour (nets p and
       n), to 1.2 um on SG13G2 and 1.0 um on SKY130, and names the rule it
       expects to fail.
     - The well_spacing [[fault]] of each kit moves the first A unit of the
       input pair toward its B neighbour, to 1.0 um on SKY130
       (``tests/faults/well_spacing.patch``, caught by nwell.2a) and to
       1.2 um on SG13G2 (``tests/faults/well_spacing_sg13g2.patch``, caught
       by NW.b1), in dtpair and in the VDBA.
   * - DR10
     - The CI budget counted four benches, but the plan needs six (supply,
       gm, buffer, offset, psrr and noise), three offset corners of 40
       samples and the fault runs. About 132 corner runs, 120 mismatch runs
       and 100 fault runs on SKY130 at 4 s each take about 24 minutes on one
       core.
     - low
     - The budget table is corrected, and CI runs the two kits in parallel.
     - The CI time that ``.ci/run`` prints. A clean clone run on two cores
       (``taskset -c 0,1``) took 2913 s at commit e1d9e6d, before the
       SKY130 layout, with other work on the remaining cores.
   * - DR11
     - With 4 U_T for tail and pair, the input window at fs, -40 °C and
       0.5 V is 0.5 V minus 161 mV minus the load V_GS, which leaves -6 to
       20 mV against the 25 mV that vcm ± 12.5 mV needs, so the sizing tool
       could never write a record.
     - high
     - Saturation is not a rule of its own (see DR18). The hard constraints
       are the rows as the tool predicts them.
     - ``necova size sky130`` prints the row window and the vcm band at
       every corner and checks gm, the follower slope and the band there.
   * - DR12
     - In feedback z rests one buffer offset away from w, and a small
       bulk-driven pair refers its mismatch to the input by about n/(n - 1),
       so z can reach its floor at sf, -40 °C, 0.5 V. No row held z free.
     - high
     - The buffer pair and mirror are sized for matching, and every
       follower and gm prediction moves z by the 3σ sum of both offsets.
     - The own rows follower_gain (every corner) and follower_gain_mc (40
       samples at the offset corners). On the schematic SG13G2 meets both
       (0.9226 and 0.9100); SKY130 meets follower_gain_mc (0.9099) and misses
       follower_gain at four hot corners, 0.737 at fs, 85 °C, 0.8 V, where
       the systematic offset of the DTMOS pfet mirror and the wells on z set
       the pair 44 mV apart. The sizing tool predicted 0.967 there
       (``tests/test_bench_agreement.py``, listed in ``tests/misses``).
   * - DR13
     - With 1 pF on z the follower's loop crosses over near 20 kHz while the
       buffer closes near 3.7 kHz, and the block peaks by 13 to 16 dB.
     - high
     - The block is specified for 10 pF on z, the buffer's closed-loop
       bandwidth must be at least three times gm/(2π × 10 pF), and the
       peaking is held at 1 dB.
     - ``necova size`` checks the buffer bandwidth against the crossover and
       the predicted peaking at every corner, and the own row
       follower_peaking measures it: at most 0.021 dB on SKY130 and 0 dB on
       SG13G2 on the schematic.
   * - DR14
     - The buffer's z well and the DTMOS wells pass forward current, and
       the kit's vertical pnp turns it into substrate current that no
       transistor model holds.
     - medium
     - The tool predicts the well and pnp currents, with the pnp gain read
       from an ngspice sweep of the kit's own vertical pnp at the same
       emitter bias, and counts them in gm and supply current.
     - The sizing report's wells_pa and pnp_pa columns. On SG13G2 the
       forward current of the buffer's wells on z at 0.8 V set the replica's
       source copy (README, Sizing). The datasheets (doc/vdba_KIT.md)
       print the measured supply current, which holds these currents.
   * - DR15
     - The buffer's tail, load and replica copy had their bodies at vdd,
       which needed a second bias diode, and the budget left out the
       replica branch.
     - low
     - Every pfet current source is a DTMOS copy of the one bias diode.
     - The topology in ``necova/vdba.py`` and the predicted supply current,
       which counts every branch (``tests/test_sizing.py`` compares it with
       the sum of the record's branch currents).
   * - DR16
     - A DTMOS pfet diode that fits 0.5 V in sf at -40 °C sits near
       1.5 U_T in fs at 85 °C, and its copies carry about 1.3 times their
       ratio.
     - high
     - The copy error is predicted from the tables and counted in supply
       current and gm.
     - ``tests/test_sizing.py`` compares the predicted copy error of the
       bias diode at fs, 85 °C with ngspice within 5%. The report prints
       the diode's V_DS over U_T at every corner.
   * - DR17
     - A plain DTMOS diode reference gives vcm near 0.48 V at the hot fast
       corners, where the buffer and follower fail.
     - high
     - The reference is a DTMOS copy of the bias diode feeding a DTMOS
       replica down to vcm, with an nfet sink and an nfet clamp, and the
       tool prints its level, band and margin at every corner.
     - The sizing report's vcm and band columns and the vcm_band check.
   * - DR18
     - Saturation rules on the pair and the z pfet leave no vcm at fs,
       85 °C, 0.5 V, yet the feasibility block passed every row there.
     - high
     - Saturation is printed, not gated.
     - The report's table of V_DS over U_T.
   * - DR19
     - The bias chain's 3σ mismatch takes gm in sf at 85 °C below 70 nA/V.
     - medium
     - The predicted gm carries the bias chain's 3σ current error in the
       direction that hurts.
     - The gm and gm_at_vcm checks of ``necova size``, and
       ``tests/test_sizing.py`` with the gm limit just past the predicted
       figure at sf, 85 °C.
   * - DR20
     - The reference's own mismatch must fit a band that no CI run samples.
     - medium
     - The reference's 3σ spread must stay within a sixth of its band at
       every corner.
     - The vcm_spread check of ``necova size``. The crossing runs are not
       done yet.
   * - DR21
     - The buffer paragraph and several numbers of the plan were stale.
     - low
     - Corrected in the plan.
     - The supply fault's prediction in the sizing report. The CI time is
       printed by ``.ci/run``.
   * - DR22
     - The offset prediction left out the DTMOS input factor n_DT/n.
     - low
     - The equation layer and the sizing apply n_DT/n to the pair.
     - ``tests/test_mismatch.py`` (40 samples, within 25%) and
       ``tests/test_sizing.py``, which checks the record's pair σ against
       √2 times the Pelgrom σ times n_DT/n and the dtpair figure of 2.42 mV.
   * - DR23
     - The buffer had a second stable state at 0.8 V and 85 °C with the
       replica's well on w.
     - high
     - The replica's well is on z, and a topology with a second resting
       state is refused.
     - The buffer_states check of ``necova size``, from an open-loop sweep
       of the w-side well up and down at every corner, and the own row
       follower_startup, started from w at vdd and z at vss: at most
       0.0009 mV from rest after 20 ms on SKY130 and 0.024 mV on SG13G2.
   * - DR24
     - DTMOS copies forward-bias their wells into the bias node, which cuts
       gm by 3 to 9%.
     - medium
     - The bias chain is solved with the well current of every copy.
     - The report's wells_pa column and the gm checks.
   * - DR26
     - The buffer's wells on z share the current that the gm bandwidth row
       counts. Ten 10/8 bulk-driven units on z (pair and replica) gave z
       0.58 to 1.02 pF of its own at 10 kHz, so the current into 1 pF never
       came within 3 dB of gm at three 0.5 V corners.
     - high
     - ``necova size`` predicts the admittance on z from an AC run of the
       buffer and the OTA's output drains at every corner, with the kit's
       layout capacitance (on SKY130 read from the extraction of the drawn
       block), reads the gm bandwidth as the gm bench does, and holds the
       peak of the current into 1 pF 3% above the bench's line. The second
       record (160 um² of bulk-driven gate on z) had no pass band after
       extraction at sf, -40 °C, 0.5 V; the third holds 64 um².
     - gm_bandwidth and z_capacitance at every corner after extraction
       (14.5 kHz at sf, -40 °C, 0.5 V); ``tests/test_follower_model.py``
       and ``tests/test_bench_agreement.py`` (bandwidth against the
       schematic within 15% and 25%), ``tests/test_layout_allowance.py``
       (the allowance and band_peak against hand sums) and
       ``tests/test_z_capacitance.py`` (one 10/8 unit, AC against a
       transient run).
   * - DR27, DR32
     - In feedback the first record's pair rested 44 mV apart at fs, 85 °C,
       0.8 V, from the DTMOS pfet mirror's copy error and 2.7 nA from the
       forward-biased wells on z, and the follower slope fell to 0.737.
     - high
     - The tool solves the rest of the feedback connection with every copy
       error and the wells' current, takes the slope over the bench's 5 mV
       windows there with the 3σ offsets, and prints gm over the total
       conductance on z. The record raises vcm at the hot corners (clamp
       0.42/8) and narrows the wells on z, which cuts their forward current.
     - follower_gain at every corner; ``tests/test_follower_model.py``
       (0.746 predicted against 0.736 simulated, 4.68 against 4.80 nS on z).
   * - DR30
     - Between the table's grid sizes the binned SKY130 models are far from
       the blend of their neighbours (+31% in I_D at 7/1.5).
     - medium
     - On SKY130 a lookup off the grid is refused. The pfet grid holds
       W = 7 um as well.
     - ``tests/test_grid_sizes.py``.
   * - DR31, DR35
     - The z budget leaves the buffer's matching to the area that fits on z,
       and the plan gave two sizes for the replica.
     - high
     - The replica is its own device (2/8, one unit at 1 nA in the third
       record), and the buffer's 3σ follows from the pair's area on z
       (25.3 mV at tt, 27 °C for 2/8, three units; 19.5 mV for the second
       record's 2/16). The bands and the reference's margin are predicted
       with it.
     - vcm_band and vcm_spread checks of ``necova size``, follower_gain_mc.
   * - DR28
     - Wiring coupling on the buffer's mirror node bm peaked the follower by
       1.90 dB after extraction against 0.02 dB on the schematic, through
       long parallel buses in rows 90 to 260 um wide.
     - medium
     - The floorplan keeps the buffer's devices in neighbouring rows, so bm
       and z use two channels each and one short metal 3 trunk, and the
       layout is refused when bm or z runs beside w on one metal for more
       than 5 um closer than 1 um.
     - follower_peaking after extraction at every corner: the second
       record still peaked by 1.22 dB at tt, 27 °C, 0.8 V, from its buffer's
       own 3.3 dB peak, and the third record, whose buffer the tool holds to
       1 dB with the layout capacitance, gives 0 dB at every corner;
       ``tests/test_vdba_layout.py`` (the block, and a run of bm beside w
       5 nm past the limit).
   * - DR29, DR33
     - The first layout measured 36997 um² for about 3000 um² of gate,
       with every unit in its own well and most of the outline empty.
     - high
     - The units of one device are fingers of one diffusion in one well (the
       input pair keeps one well per unit), the rows share their channels,
       the buses are packed by the left-edge rule and nets cross the rows
       on metal 3. ``necova check wells`` lets the units of one device share
       an island and fails one that holds two devices.
     - The area row after layout on both kits (7436 um² on SKY130, 9309 um²
       on SG13G2, whose 80 um nfets stand two to a row);
       ``tests/test_vdba_layout.py`` (the SKY130 drawn area against the
       sizing tool's estimate within 15%; on SG13G2 the estimate is 21.6%
       under the drawn area, a listed miss in tests/misses);
       ``tests/test_wells.py`` (shared and mixed islands).
   * - DR34
     - The CI budget table assumed 4 s a run and 48 minutes on two cores,
       while the first whole block took 4068 s on two cores.
     - medium
     - Tests share one model load for several devices and one prediction
       for several limit cases, and the table step uses every core of its
       affinity. With R-C extraction on both kits the benches reach their
       figures in few solves (the offset by secant steps, the range and
       slopes from coarse sweeps with interpolated crossings), CI makes
       both kits' tables and records at once and starts both kits'
       sign-off beside the tests, and the sizing tool's rest point stops
       at the first bracket of its grid.
     - The README's CI table, from clean clones pinned to two cores and on
       eight. The two-core time is in the closing note of each issue:
       2319 s at the first packed layout, 2818 s at 9ae723f (capacitance
       only), 3756 s at 532407f (R-C extraction on both kits) and 3200 s
       at dc93717, once the records are made at once.
   * - DR36
     - The VDBA's own DTMOS bias mirrors copy with a ratio that moves with
       temperature: a 4/2 diode at 10 nA, 0.5 V, copied at V_SD = 0.25 V,
       copies 1.089 times in fs at 27 °C and 1.573 times at 85 °C, against
       1.008 and 1.064 in tt. That alone moves gm by about +44% in fs, which
       no slope of the reference's current can cancel at every process.
     - high
     - The sizing tool predicts gm_temperature at every corner with the V_DS
       term of every mirror in both blocks and holds it as a hard
       constraint, so the bias mirrors keep their ratio within a few percent
       from -40 to 85 °C.
     - Not built. gm_temperature at every corner of both ptat
       configurations, and the reference study's split of the drift between
       the reference and the VDBA's mirrors.
   * - DR37
     - In signoff's SKY130 library (libs.tech/combined) the high-resistance
       poly has no temperature coefficient that ngspice applies: 315.4 kohm
       per 100 um of 0.69 um line at -40, 27 and 85 °C, against 322, 290 and
       268 kohm in libs.tech/ngspice. Every signoff run would see an exact
       PTAT current.
     - high
     - A pytest case measures the resistor's R(T) in both libraries; the
       sizing tool applies the kit's coefficients; an own bench on the same
       netlists carries the coefficients on the instance, fails CI when a
       locked row misses, and a row that only signoff's flat figure fails is
       pending with a 'tool:' reason.
     - Not built. The resistor pytest case (a listed miss while the library
       stays flat) and the own bench of the ptat configuration on SKY130.
   * - DR38
     - The 22 corners keep the resistors typical, while the bias current now
       goes as 1/R and the kits move the sheet resistance by ±15% (SKY130)
       and from 1020 to 1700 ohm per square (SG13G2). In fs at 85 °C, 0.8 V
       with low R the supply would reach 73 to 79 nA.
     - high
     - The locked ptat corners put the resistors low at the fast corners and
       high at the slow ones; the sizing tool holds the VDBA's rows with the
       reference's spread and 3σ; reference_current is held to 8.5 to
       11.5 nA at the typical corners.
     - Not built. The rows of both ptat configurations, and 40 samples of
       the fed VDBA in the crossing runs.
   * - DR39
     - signoff's values hold the spec rows only, so z's capacitance, w's
       output resistance, the buffer's offset and the follower's resting
       offset, which the Verilog-A model needs, are printed nowhere. A pole
       placed at gm_bw_hz with 0.3 pF also on z gives 0.43 times the
       block's bandwidth.
     - medium
     - Stretch rows print every parameter at every corner, the generator
       fits the pole so that the model's own gm bench returns gm_bw_hz with
       z's capacitance in place, and the model is judged on figures it does
       not copy.
     - Not built. The model's comparison table against the extracted block.
   * - DR40
     - With the reference's start-up path removed, zero current is a valid
       operating point; a rest found there makes the start-up figure 0/0,
       the run is voided and the fault goes uncaught.
     - medium
     - The rest comes from an operating point with a nodeset on the working
       state, and the figure is 100 when the output after 20 ms is below a
       tenth of the rest.
     - Not built. The reference's start-up fault, and the start-up bench's
       cases for a run that ends at zero and one that ends at rest.
   * - DR41
     - The offset_width patch triples one input device; in a doublet that is
       one pair's n side only, the shift halves (-11.4 mV on SKY130 at tt,
       85 °C, 0.5 V) and the faulted block stays inside ±30 mV.
     - high
     - In a stage of several pairs the patch triples every unit whose gate
       is n, in every pair; the sizing tool prints the faulted mean and 3σ.
     - Not built. The offset_width fault on both kits once the input stage
       has several pairs.
   * - DR42
     - A SKY130 doublet drawn as W = 20 against W = 5 (L = 2) reads only
       46 mV of range at tt, -40 °C, 0.8 V, while four 5/2 units against one
       read 88 mV, because the binned models do not scale with width.
     - high
     - K is a ratio of counts of one grid unit, never of drawn widths, and
       the sizing tool takes each pair's shift from that unit's tables at
       every corner.
     - Not built. The predicted range against the gm bench at tt, 27 °C and
       tt, -40 °C, 0.8 V on both kits.
   * - DR43
     - A doublet lowers gm for each unit of tail current, so the follower's
       loop gain falls: on SKY130 in fs at 85 °C, 0.8 V the slope drops from
       0.913 to 0.875 on today's tail, and 1.4 times the tail puts the
       supply at 77.7 nA.
     - high
     - The follower slope sets the doublet's tail current and the supply
       row caps it; on SKY130 the hot-fast copy error or z's conductance is
       reduced first.
     - Not built. follower_gain, follower_gain_mc and supply_current after
       extraction with the new input stage.
   * - DR44
     - The plan's triplet figure (5.8 times the range) was wrong; the best
       triplet gives 4.22 times with gm 0.45 times, and on SG13G2 it would
       add about 2150 um² to the block.
     - medium
     - The plan gives the corrected figures and keeps the triplet out of the
       candidates.
     - Not built. The input-stage study's table in this review.
   * - DR45
     - The gm bench counted whole 2 mV steps of dIz/dVd and could lose up to
       4 mV of range: SG13G2's 24 mV is a 26.8 mV curve at 0.25 mV steps.
     - medium
     - The gm bench sweeps in 5 mV steps, takes the curvature term off each
       step's mean slope and interpolates the peak and both 10% crossings;
       a run that reaches the end of the sweep prints no range. SG13G2's
       input stage is to be sized with K below about 5.3.
     - ``tests/test_bench_forms.py``: a sech² curve of a stand-in block
       against 1.31 n U_T within 1% (43.96 against 44.04 mV), the peak 9 mV
       off centre in both senses, the centre at 0.914 and 0.894 of the
       peak, a run cut by the sweep's end, and the SKY130 schematic at tt,
       27 °C, 0.5 V against the earlier count on 0.1 mV steps (53.01
       against 53.1 mV). The predicted range against the bench comes with
       the new input stage.
   * - DR46
     - The README and datasheets omitted that z needs 10 pF in feedback and
       that gm misses its row with both inputs 25 mV above V(vcm).
     - low
     - Both are stated.
     - The datasheets' text, held by ``make check-datasheets``.
   * - R2-1
     - With w fed back to n and p held at vcm, as in a VDBA filter, z and w
       rest at vcm, yet the gm and buffer_gain rows hold z at 0.25 V and
       pass. On SKY130 in sf at -40 °C and 0.5 V, vcm lies between 0.03 and
       0.11 V. At vcm = 50 mV the z nfet has V_DS = 2.5 U_T and g_ds near
       13 nS against gm near 140 nA/V, which gives an OTA gain of only about
       10, and a 50 mVpp signal takes z to 25 mV, where the gain is about 3.
     - medium
     - The block's description in README.md states that z and w rest at vcm
       in feedback. The sizing must
       keep the saturation voltage of z and a 50 mVpp swing above vss at the
       vcm level, and project benches for gm, z output conductance and buffer
       gain at vcm are needed at every corner.
     - ``necova size`` predicts gm with z at vcm and ±25 mV and the
       follower slope with the swing and the 3σ offsets at every corner, and
       the benches gm_vcm, buffer_vcm and follower measure gm_at_vcm,
       buffer_gain_at_vcm, z_gain_at_vcm and follower_gain at every corner.
       gm_at_vcm and buffer_gain_at_vcm are met on both kits; the least
       z_gain_at_vcm is 10.2 on SKY130 (fs, 85 °C, 0.5 V).

SKY130 records
--------------

The first SKY130 record failed follower_gain and gm_bandwidth on the schematic.
Each trial below was run through signoff's benches on the schematic at the 22
corners (``signoff sim`` of follower and gm, no mismatch) and, from the fourth
on, through ``necova predict``. Sizes are W/L in um with the unit count.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Change
     - Benches
     - Prediction
   * - first record: buffer pair and replica 10/8, five units each, pfet
       mirror 10/4, clamp 1/8
     - follower 0.737 (fs, 85 °C, 0.8 V); no gm pass band at three 0.5 V
       corners; z 0.58 to 1.02 pF
     - follower 0.746 without mismatch; no pass band at the same corners
   * - buffer pair 2/16 with three units, replica 2/16 at 1 nA
     - gm bandwidth at least 13.4 kHz; follower 0.719
     - not run
   * - the same with a narrower pfet mirror (1/8, 2/8, 5/16, 5/8)
     - follower 0.79 to 0.82 at fs, 85 °C, 0.8 V, where the wells still
       inject 2 nA with their sources 0.33 to 0.38 V above z
     - not run
   * - clamp 0.42/16, which lifts vcm at the hot fast corners from 0.31 to
       0.39 V, and the replica at two units
     - every row met; follower 0.912 (fs, 85 °C, 0.5 V)
     - follower 0.789 with the 3σ offsets (z within 2 U_T of vdd), buffer
       bandwidth 1.6 times the crossover, pfet mirror diode headroom 21 mV
   * - replica at 3 nA (three units, copy 4 against sink 3)
     - no gm pass band at ss and sf, -40 °C, 0.5 V (z 0.43 pF)
     - the same
   * - clamp 0.42/8, pair 5/2 with four units, pfet mirror 5/8, Miller
       capacitor 0.32 pF
     - every row met; follower 0.930
     - all but the mirror diode's headroom (57.6 against 60.3 mV) and vcm
       2.7 mV inside its band at fs, 85 °C, 0.5 V
   * - pfet mirror 7/8, which needs the W = 7 um column of the tables
     - every row met; follower 0.930
     - only the area fails, 12235 um² against 8000 um², most of it in the
       32 bias pfet units of 5/16
   * - bias pfet unit 5/8
     - gm 273 nA/V at fs, 85 °C, 0.8 V, above the row
     - supply current and gm fail at the hot fast corners
   * - bias pfet unit 2/8, then the search (its mirror step takes 10/8)
     - every row met, follower 0.922 (fs, 85 °C, 0.8 V), gm bandwidth at
       least 12.3 kHz
     - every constraint met; the record
