Design review
=============

The plan was reviewed before circuit work, by reading and hand calculation against the
specification, the locked limits and the plan. Every finding below has its fix in the plan.
A second review of the plan added case 11. The last column names what covers each finding
now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A at M1's gate is about half of gm2·R2 without a cascode and with small coupling
       capacitors (1.5 to 1.8 at -34 degrees), so S11 sits at -7 to -10.7 dB and the gain
       at 10 to 13 dB.
     - serious
     - Cascode M3 with its gate at vdd, Cc1 of 1 pF and Cc2 of 2 pF, gm1 near 5 mS,
       gm2 near 14 mS, R2 of 290 ohm, and the match designed on the boost pole's lag.
     - The ac bench prints the magnitude and phase of A at g1 at every corner. The gain
       and s11 rows run at every corner and over 20 mismatch samples.
   * - 2
     - The noise budget left out M2's drain noise behind the Cc2 divider, the follower and
       its sink, and the reduced A, which puts ss_hot at 7.6 to 8 dB.
     - serious
     - The budget carries k and F_buf, and gm2 is raised to about 14 mS.
     - The nf row at every corner (noise bench).
   * - 3
     - An instance temp= on the source resistor gives it a 317 K noise temperature, so the
       bench would read a true 7.8 dB as 7.5 dB.
     - serious
     - The source resistor is noiseless and F = 1 + inoise²/(4·k·290 K·Rs).
     - tests/test_nf_expression.py runs the bench's own NF line through ngspice on a 50 ohm
       resistor at 16.85 C and 126.85 C behind a noiseless 50 ohm source and expects
       F = 1 + T/290 (3.01 dB and 3.76 dB).
   * - 4
     - The model's ideal Rin and gain leave out ro1 and gmb1 and read 1.4 dB high, which
       fails model_gain.
     - serious
     - The model takes gds1, gmb1, the cascode and the follower from block benches.
     - The model_gain row at every corner (model bench): the model reads 0.18 to 0.21 dB
       over the transistors. The bench prints rin_ideal_ohm beside rin_ohm, 55.6 against
       61.8 ohm at tt. tests/test_model.py holds Rin = 1/gm1 for a plain common gate and
       1/(gm1(1+A)) for an ideal boost.
   * - 5
     - Friis through the pin voltage gain is about 7 dB optimistic, because the follower's
       output resistance is near 190 ohm.
     - serious
     - The judged sensitivity uses the available gain, with the pin voltage-gain
       convention of the FD-SOI paper (section 3.5) printed beside it.
     - The sensitivity row at every corner (model bench), -89.6 dBm at worst (ss_hot),
       with sensitivity_voltage_gain_dbm printed beside it. tests/test_model.py holds the
       known answer of -86.0 dBm.
   * - 6
     - A startup bench that resolves the tone over the whole 100 us ramp takes about an hour
       a run.
     - serious
     - The ramp runs at a 1 ns cap and the tone is resolved only after it.
     - The startup bench runs in about 20 s at tt and reads within 0.1 dB of the ac bench
       there (design notes, on Gear integration). make check prints the whole CI time.
   * - 7
     - A beta-multiplier pair at M1's finger size gives 12 mV of offset, 24 % spread of the
       reference current, and S11 of -9.8 dB in the worst of 20 samples.
     - serious
     - Pair of at least 2 um² a device at K = 8, replicas sized for 5 % of gm at one sigma.
     - The gain_mismatch, s11_mismatch and startup_mismatch rows.
   * - 8
     - Rb2·Cc2 was 40 ns, 55 ns at ss_cold.
     - minor
     - Rb2 of 12 kohm with Cc2 of 2 pF.
     - The wake_up row at ss_cold.
   * - 9
     - A tail L of 2 to 4 um makes a 2 to 8 pF gate that its mirror needs up to 0.6 us to
       recharge, and buys no noise.
     - minor
     - Tail L of 0.5 um, its slew counted in the wake-up budget.
     - The wake_up row at ss_cold.
   * - 10
     - The follower into 150 fF loses about 3.4 dB and a 200 fF Cc3 another 0.9 dB.
     - minor
     - The gain budget carries 3.4 dB for the follower, and Cc3 is 0.49 pF.
     - The gain row at every corner.
   * - 11
     - IIP3 from static polynomial coefficients sees no load current into 150 fF, so the
       model can pass while the follower alone sets an intercept near -18 dBm at ss_cold.
     - serious
     - The sink was raised from 0.3 to 0.42 mA at tt and M2's mirror ratio lowered to pay
       for it, which gives -16.4 dBm at ss_cold and -14.7 dBm at ss_hot (two_tone bench,
       schematic, in make check; design notes, on the follower's intercept). The model must
       carry the load current when it is built.
     - The iip3_two_tone row of the project's configuration: a two-tone transient of the
       whole circuit at ss_cold and ss_hot, at least -18 dBm. make iip3 repeats it at three
       levels. The model's intercept is a third-order Volterra solution in which the
       follower's gate-source swing carries the load current. It is held to the two-tone
       transient of the same run by the iip3_model_agreement row (within 1 dB at ss_cold and
       ss_hot, -0.37 and -0.39 dB), and its solver to an ngspice transient of its own
       equations by tests/test_model.py.

Review of the whole circuit
---------------------------

The first whole circuit (all blocks as schematics with estimated wire loads) was reviewed by
reading its netlists and running single benches at the corners and at crossings of the
specification's ranges, and a second reviewer ran operating points, crossings and mismatch
samples at the slow cold corner. Cases R1 to R5 come from the first and R6 to R10 from the
second. Figures in the fix column are extracted (lna_core, lna_tail and bias_ref from their
layouts) unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The gain at 2.44 GHz sits on the slope of a 2 GHz response. The d1 node carries about
       85 fF against RL, and the fs crossing at -40 C and 1.08 V reads 12.9 dB on the
       schematic.
     - serious
     - M3 halved to 24 um, the follower narrowed to 48 um, R2 raised to 470 ohm, M1 made
       denser. The gain is 14.1 dB at ss_cold and 14.3 dB at the worst crossing (ss_hot_bcs).
       The drop from 80 MHz is still 5.0 dB at tt, because the midband gain rose with it.
     - The gain row at every corner. The ac bench prints core_db, buf_db and drop_db. The
       crossings record (make crossings) holds every crossing.
   * - R2
     - Headroom at 1.08 V: the tail has 2 mV over Vdsat at ss_hot and M3 18 mV at ff_hot.
     - serious
     - Partly fixed. s1 was moved to share the margin, and the tail widened to 72 um. The
       tail still has 33 mV at ss_hot and 12 mV at ss_hot_bcs, and M3 is 34 mV into triode
       at ff_hot, because the cascode's gate at vdd pins x to vdd - Vgs3. A cascode bias that
       follows s1 would fix it and changes the topology. Three attempts inside the topology
       (a wider tail, a flatter reference current, a wider cascode) each moved one end and
       not the other, and are in the design notes. Open, on the pending list.
     - The headroom table of the crossings record (headroom bench, schematic), at every
       corner and crossing.
   * - R3
     - The supply current spreads with a sigma of 0.093 mA at tt, worst 2.09 mA in 20
       samples, mostly from the 0.52 um² M2 replica.
     - minor
     - The M2 replica is 1 um². The mismatch record gives the distribution over 200 samples
       at tt and at 1.32 V.
     - The mismatch record (make mc).
   * - R4
     - The injector-open start-up fault is not caught by the startup row.
     - minor
     - The same patch is aimed at the wake_up row at ss_cold too. With the injector open the
       wake-up time only grows from 0.32 to 0.39 us (extracted), so neither row catches it. Both entries
       stay listed misses. The design was not weakened.
     - The faults check of signoff/coldwake.toml (startup_injector_open and
       startup_injector_open_wake).
   * - R5
     - The README's port table is split, and the ideal 10 pF DC block under every port
       figure is not stated.
     - minor
     - The table is whole and the block is stated beside it, with the higher S11 and the
       longer wake-up and mode changes that a larger block gives.
     - The README's port table.
   * - R6
     - Gain and S11 fail over mismatch at ss_cold: 100 samples reach 11.30 dB and -9.80 dB,
       because the 0.25 um² tail replica spreads the tail current by 11%.
     - serious
     - The tail replica is two 2u/0.5u units (2 um²), and the M2 and sink replicas are
       1 um². Over 200 samples at ss_cold the gain reaches 12.58 dB (sigma 0.54 dB) and S11
       -10.64 dB.
     - The gain_mismatch_ss_cold and s11_mismatch_ss_cold rows of the project (20 samples at
       ss_cold), and the mismatch record.
   * - R7
     - The supply current passes 2 mA at typical process inside the range: 2.06 mA at
       1.32 V and 27 C, 2.33 mA at 1.32 V and 85 C.
     - serious
     - Partly fixed. M2 was cut to 0.82 mA, and the nominal current is 1.97 mA at 1.32 V and
       27 C. It is still 2.16 mA at 1.32 V and 85 C, and 78 of 200 mismatch samples
       at 1.32 V pass 2 mA. A replica held at M2's drain level changes the topology.
       Open, on the pending list.
     - The idd_active_high_supply row of the project (tt at 1.32 V), the supply current
       table of the crossings record, and the mismatch record at 1.32 V.
   * - R8
     - rf_out sits at 0.2998 V at ss with bcs passives, 1.08 V and -40 C, under the 0.3 V
       that the README gives.
     - minor
     - The range is stated as the runs show it: 0.30 to 0.55 V DC, with 0.2995 V at
       ss_cold_bcs.
     - The DC levels of the crossings record and the ac bench's rf_out_dc.
   * - R9
     - The power-down current is read before it settles: 0.481 uA at ff_hot against 0.549 uA
       at the operating point.
     - minor
     - The idd bench averages 34 to 39 us after the edge, when the clamped lines have leaked
       down.
     - The idd_pd row, and the pd_op bench beside the idd bench at the fast corners in the
       crossings record.
   * - R10
     - The 0.2 um² sink replica gives the sink a 9% sigma at ss_cold, and a sample reads an
       intercept of -17.30 dBm.
     - minor
     - The sink replica is 1 um² at the sink's L of 1 um. Over 20 samples at ss_cold the
       intercept is -17.06 dBm on average and -17.55 dBm at worst.
     - The two-tone rows of the mismatch record, and the iip3_two_tone row at both slow
       corners.

Review of the corner and layout change
--------------------------------------

The change above (the new sizes, the replicas, the share of rsil in Rref) was reviewed by a
reviewer who had no part in it, with only the specification and the checkout, on the
schematic. Its runs used the schematic netlists, on which the drawn blocks' own wiring is
missing, so they read more gain than the extracted ones.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The two-tone intercept at ss_cold is -17.78 dBm on the schematic, and 6 of 20 mismatch
       samples miss -18 dBm. At 20cd92e it was -16.45 dBm.
     - serious
     - Extracted, with the gain that the drawn core really has, the intercept is -17.03 dBm
       nominal, and 20 samples at ss_cold read -17.06 dBm on average and -17.55 dBm at
       worst, so none misses. A trial that took 0.08 mA out of M2 and gave 0.05 mA to the sink
       (signoff sim, extracted) gained 0.5 dB of intercept for 0.5 dB of S11 margin at
       ss_cold, which is now the least margin, so it was not taken.
     - The iip3_two_tone row at ss_cold and ss_hot, and the mismatch record.
   * - C2
     - The supply current at tt and 1.32 V is 1.99 mA on the schematic, and 11 of 20
       mismatch samples exceed 2 mA.
     - serious
     - Not fixed. The nominal figure meets the project's row (1.97 mA extracted), and over
       200 extracted samples at 1.32 V the mean is 1.98 mA and 78 samples pass 2 mA. Budgeting 1.8 mA at 1.32 V would take the noise and S11 margins
       at the slow corners with it. Open with R7, on the pending list.
     - The idd_active_high_supply row and the mismatch record.
   * - C3
     - M3 is 33 mV into triode at ff_hot, against 18 mV over Vdsat at 20cd92e, so the
       design notes understate it.
     - minor
     - The design notes and the pending list give the new figures. Open with R2.
     - The headroom table of the crossings record.

Review of the model
-------------------

The Python model, its bench, its tests and the model fault were reviewed by a reviewer who
had no part in them, by reading the code, checking each extracted element and the noise and
Volterra expressions by hand, and running the model bench, the whole-circuit deck with the
bias lines decoupled, and the fault in a patched copy (tt, extracted).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - M1
     - The bias lines are AC ground in the model. With 1 uF on vb1, vb2, vtail, vbuf and
       vsink the whole circuit reads 16.57 dB, -19.20 dB of S11 and 5.62 dB of NF at tt, as
       the model did, against 16.38 dB, -20.93 dB and 5.79 dB as drawn.
     - minor
     - The reference is a block of the model bench, and its five lines are nodes of the
       model with their conductance, capacitance and noise. The gain agrees to 0.01 dB and
       the worst in-band S11 to 0.2 dB at tt and the slow corners. The NF reads 0.11 to
       0.12 dB high, with the reference's noise taken as uncorrelated between its lines.
     - The model_gain row. The datasheet sets the model's NF and S11 beside the benches'.
   * - M2
     - make sweep wrote its record from whatever parameter file a corner left, even where
       the bench failed after writing it.
     - minor
     - The bench writes its parameter file only when every figure came out, and the sweep
       stops unless every corner printed its result line and left its file.
     - model/sweep.py.
   * - M3
     - A missing element, a non-positive output resistance or a singular circuit ends the
       bench with a traceback, and the capacitance and bias matrices were not checked for
       finite numbers.
     - minor
     - The bench catches these and exits non-zero with a model: message. Every matrix entry
       is checked when the parameters are made or read.
     - tests/test_model.py (missing, garbled and non-numeric parameter files).
   * - M4
     - The fault patch's comment on RL claimed a tenth of 745 ohm. An rppd of 2 by 0.55 um
       is 106 ohm, because of its end resistance.
     - minor
     - The comment gives 106 ohm.
     - tests/faults/rl_decade_low.patch.
   * - M5
     - With the bias lines at AC ground, the intercept moved between -17.64 and -17.28 dBm
       at ss_cold when the Taylor fit's order ran from 3 to 7 or its window shrank to
       ±30 mV.
     - note
     - Kept at order 5 over ±60 mV. The spread is inside the 1 dB agreement row.
     - The iip3_model_agreement row at ss_cold and ss_hot.
   * - M6
     - The tests did not cover the noise figure.
     - note
     - A matched plain common gate with gamma = 1 must give F = 2.
     - tests/test_model.py.

Review of the whole specification
---------------------------------

The whole circuit with every row met was reviewed by running it as a new user and a designer
would: a band sweep, 100 mismatch samples at ss_cold, the supply current at 1.32 V, supply
ripple, large-input bursts, enable toggling, a fast supply ramp and added capacitance at rf_in,
all with the three drawn blocks extracted. Its plan for the repairs was reviewed in turn (P1
to P5), and P1, P2 and P5 are entered with the cases that they refine. Figures in the fix
column come from the run named there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R8
     - Almost no supply rejection. With 1 V of AC on vdd, rf_out moves by -6.85 dB at
       2.44 GHz at ss_cold, only 21 dB under the pin-to-output gain, so 6.8 nV/√Hz of supply
       noise uses the whole NF margin there. P2: one shared RL and R2 filter does not fit the
       headroom, and filtering one of the two paths alone makes d1 3 to 5 dB worse, because
       the R2 path through Cc1 and M1 opposes the RL path.
     - serious
     - Separate filters of equal RC on RL (split 63 ohm under 682 ohm, 5 pF at the midpoint,
       so it costs no DC drop) and on R2's rail (41 ohm, 7 pF), a 200 ohm and 1.26 pF filter
       on the follower's drain, and 1 pF on the cascode gate. The datasheet gives the supply
       noise density that costs 0.5 dB of NF and the 1 MHz ripple that moves rf_out by 1 mV.
     - The psrr row of the project (at least 30 dB at every corner, psrr bench). The
       crossings record holds it at every crossing.
   * - R9
     - The band sits on the slope: the -3 dB edge is at 1.82 GHz at tt and 1.58 GHz at
       ss_cold, and 200 samples at ss_cold reach 12.58 dB of gain and -10.64 dB of S11. NF
       reaches 6.90 dB at ss_hot.
     - serious
     - Not fixed. The filters cost about 0.8 dB of gain at ss_cold, and RL at 776 ohm in all,
       a 36 um follower and a lower-impedance follower drain filter took 0.45 dB of it back,
       so the gain at ss_cold is 13.86 dB against 14.12 dB before (extracted, make check on 40d883f). The poles did
       not move. The boost node holds about 180 fF against R2 || ro2 of 414 ohm (a pole near
       2.1 GHz), and a cascode on M2 that removes Cgd2's Miller part slowed it further
       (design notes). The two ss_cold mismatch rows keep 12 dB and -10 dB, because the aims
       of 13 dB and -12 dB are not met (mismatch record of 6935f9e: over 200 samples at ss_cold the worst gain is 12.38 dB and the worst S11 -10.47 dB, against 12.58 dB and -10.64 dB before).
     - The gain_mismatch_ss_cold and s11_mismatch_ss_cold rows, the mismatch record and the
       frequency response of the datasheet.
   * - R10
     - Headroom at 85 C, with the cascode gate at vdd: the tail 12 mV over Vdsat at
       ss_hot_bcs and M3 34 mV into triode at ff_hot. P1: the three margins add up to
       vdd - I1·RL - ΣVdsat wherever the gate sits, 129 mV at ff_hot_1v08 against 150 mV.
     - serious
     - Partly fixed, open and listed. The cascode gate sits one PMOS Vsg above vb1, fed from
       vdd through 100 kohm and switched off with vtail, with 1 pF to vss, so x follows s1 at
       the fast corners and vcas rests at vdd at the slow ones and in power-down. On the drawn core the least margin is 35 mV at ss_hot (the tail) and 42 mV at ff_hot (M3), against 33 mV and -34 mV before, and the tail keeps 15 mV at ss_hot_bcs (crossings record of 6935f9e).
       Four attempts on the new topology are in the design notes. The slow end needs a smaller
       Vgs3 or Vdsat and the fast end a smaller sum.
     - The headroom row of the project (least margin of M1, M3, the tail and the sink, from
       device copies driven by node voltages, on the extracted netlists at every corner).
       tests/test_headroom.py holds each copy's margin to its device's within 0.5 mV on the
       schematic, and shows a copy on the wrong node reading 50 mV or more away.
   * - R11
     - The supply current at tt and 1.32 V is 1.974 mA and 78 of 200 samples pass 2 mA. P5:
       a perfect M2 replica alone leaves about 22 of 200 over 2 mA, because the reference
       rises 5% from unequal Vds.
     - serious
     - Not fixed, open and listed. Over 200 samples at tt and 1.32 V the mean is 1.936 mA and
       27 pass 2 mA, against 1.98 mA and 78 before (mismatch record of 6935f9e), because the
       mirror moved from 5.8 to 5.7 units. Of the 160 uA rise from 1.2 V, M2 takes 78 uA, Iref 4.6%.
       Three attempts (a longer beta-multiplier pair, a longer M2, M2's replica at its drain
       level) move it by 8 to 12 uA (design notes). What is left needs a replica whose drain
       follows M2's and a cascoded beta multiplier.
     - The idd_high_supply_mismatch row of the project (20 samples at tt and 1.32 V), the
       idd_active_high_supply row and the mismatch record.
   * - R12
     - Large signals are not recorded: at -20 dBm the gain at ss_cold is 5.3 dB down, and a
       -10 dBm blocker lifts s1 by 155 mV.
     - minor
     - Recorded, no change to the design. The large-signal record gives the input 1 dB
       compression point from a stepped tone and the gain, supply current, s1 lift, bias-line
       excursions and recovery around -20 and -10 dBm bursts, with every block extracted, at
       tt, ss_cold and ss_hot in each mode. On commit a5b9f1f the compression point is -25.9
       to -23.2 dBm, a -20 dBm burst takes 3.0 to 5.1 dB of gain, a -10 dBm burst lifts s1 by
       107 to 162 mV and the low mode's current at tt to 2.05 mA, and the gain is back within
       0.5 dB 0.015 to 0.214 us after it, inside the 0.5 us aim. st moves by 0.39 mV at most.
       The datasheet says that the active-current row is a small-signal figure.
     - The large-signal record (`make largesignal`, commit a5b9f1f) and its known-answer tests
       in tests/test_largesignal.py.
   * - R13
     - en_ctrl's pdh and pdc carry no wire-load estimate.
     - minor
     - 5 fF on pdh and 10 fF on pdc in the top level until en_ctrl was drawn. The drawn block
       carries 4.3 fF of wiring on pdh and 3.9 fF on pdc in its extracted netlist, and the
       estimates were removed.
     - The wake_up and idd rows, which run through them.
   * - R14
     - The input capacitance budget is unstated: with 200 fF more at rf_in the worst S11 at
       ss_cold is -11.77 dB.
     - minor
     - Recorded, no change to the design. The sparam and noise benches take a pad
       capacitance at rf_in (zero in the rows), and the large-signal record sweeps it from 0 to
       600 fF at the four corners in each mode. On commit a5b9f1f S11 stays at -10 dB or less
       up to 440 fF everywhere, least at ss_cold in the low mode (-12.51 and -11.92 dB at 100
       and 200 fF), and NF holds its row up to 400 fF in the low mode and 315 fF in the
       medium mode. The datasheet states these budgets for the nominal devices; the budget
       over mismatch is not recorded.
     - The pad tables of the large-signal record (`make largesignal`, commit a5b9f1f).
   * - R15
     - Power-down drives st and vp to -0.14 and -0.12 V through the collapse of vddr.
     - note
     - Both recover within 100 ns of en rising. No change (design notes).
     - The wake_up row at ss_cold.
   * - R16
     - `make`, the README's main command, fails silently on a fresh clone: the benches
       print that the layouts are missing and make exits 0.
     - serious for a new user
     - The tt target builds the layouts first and stops when a bench's result line carries
       no figure.
     - .ci/run runs `make` on its clean clone and fails unless the ac bench printed its
       gain.

Review of the supply filters and the cascode bias
-------------------------------------------------

The change for R8 and R10 (the filters, the cascode gate line, the vbuf share, the psrr and
headroom benches and their rows) was reviewed before lna_core was redrawn, by a reviewer who
had no part in it, with the specification, the plan and the checkout. It ran the schematic:
headroom and psrr at the four corners and 13 crossings, ac, noise and sparam at the corners
and five crossings, 20 mismatch samples at ss_cold and at tt and 1.32 V, wakeup, startup and
the power-down operating point, with probe copies of the psrr and pd_op benches. Its copy had
the first cascode sink (a whole tail unit under 2.2 kohm). The drawn design replaces that drop
with the bias from vb1, reviewed in turn below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - M3 sits at its saturation edge at ff_hot (-0.1 mV), because the drop under vdd is
       only 21 to 38 mV from ss_cold to ff_hot. M3 needs about 90 mV there.
     - serious
     - Open with R10. A vcas built from below (tail Vdsat, M1's Vds and an M3 Vgs replica)
       would grow at the fast corners. A drop that follows the tail current cannot tell
       ss_hot_bcs from ff_hot_1v08, which carry the same current.
     - The headroom row, on the pending list.
   * - T2
     - At ss_hot M1 has 30 mV, 22 mV less than with the gate at vdd, and at ss_hot_bcs the
       tail has 10 mV and M1 18 mV. M1 and the tail share at most vdd - Vgs3 - s1.
     - serious
     - Open with R10. Widening M3 or the tail and M1 lowers Vgs3 or the Vdsats, at a cost on
       d1's pole and on the match.
     - The headroom row, on the pending list.
   * - T3
     - The stack sum is 132 mV at ff_hot_1v08, under the 150 mV that three margins need.
     - serious
     - Open with R10. RL about 6% lower would free about 20 mV for about 0.5 dB of gain,
       which the gain at ss_cold does not have to spare after the filters.
     - The headroom row, on the pending list.
   * - T4
     - At tt and 1.32 V, 10 of 20 mismatch samples pass 2 mA (1.878 to 2.159 mA), with a
       nominal of 1.984 mA.
     - serious
     - Open with R11. The drawn design moves M2's mirror from 5.8 to 5.7 units, and its
       cascode gate line draws about 0.1 uA instead of 12 uA, so the nominal is 1.935 mA and
       2 of the row's 20 samples pass 2 mA (make check on 40d883f).
     - The idd_high_supply_mismatch row, on the pending list.

Held in the same review (schematic): the supply rejection at 34.9 to 39.4 dB over the corners
and crossings, with every filtered node 11 to 12 dB and every bias line 29 to 33 dB under vdd
at ss_hot_bcs, so no path bypasses the filters; the start-up with a 100 us ramp (vcas at most
21 mV under vdd, 15.1 dB at the end); the power-down at ff_hot (vcas 55 uV under vdd, 0.63 uA);
the wake-up at ss_cold (0.318 us); the sink margin (92 mV at ss_hot, 55 mV at ss_hot_bcs); and
mu_min of 1.10 to 1.14.

Review of the cascode gate from vb1
-----------------------------------

The first cascode bias drew its drop from the tail current, which is nearly the same at
ss_hot_bcs and ff_hot_1v08 and so took from M1 at the slow corners what it gave M3 at the fast
ones. The drawn bias sets vcas one PMOS Vsg above vb1 (XPL, fed through 100 kohm, switched by
XMC on vtail). It was reviewed before the core was redrawn, by a reviewer who had no part in it,
on the schematic: headroom at the four corners and 13 crossings, with 20 mismatch samples at
ff_hot, ss_hot_bcs and sf_hot; psrr at six corners; sparam at ss_cold and ff_hot; and probe
copies of the wakeup, idd and startup benches that follow vcas and the node under XPL.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - M1's Vds is about Vgs1 + Vsg of XPL - Vgs3, so a fast PMOS under a slow NMOS starves
       M1: at sf_hot vcas sits 21 mV under vdd and M1 has 34 mV, against 51 mV with vcas at
       vdd, and 26 to 42 mV over 20 samples.
     - serious
     - Open with R10. An offset taken from an NMOS (x from an M1 replica and an M3 Vgs
       replica above it) would not see the PMOS corner. The PMOS bias is kept, because it
       lifts the least margin of M1 and M3 over every corner and crossing against the
       drop that followed the tail current (design notes).
     - The headroom row, on the pending list; the crossings record.
   * - V2
     - XPL's trickle current through 100 kohm leaves vcas 4 mV under vdd at ss_hot, and M1
       at 48.5 mV against 51.8 mV with vcas at vdd.
     - minor
     - Open with V1.
     - The headroom row.
   * - V3
     - M3 keeps only 35 mV at ff_hot and 18 mV at ff_hot_1v08, where the stack's sum is
       116 mV; at ff_hot M1 and M3 share 92 mV while the tail holds 158 mV, because s1 rises
       with the supply.
     - serious
     - Open with R10. An s1 set from a tail replica instead of a share of vddr would give the
       tail's excess at 1.32 V to M1 and M3; ff_hot_1v08 needs a smaller I1·RL or Vdsat.
     - The headroom row, on the pending list.
   * - V4
     - Over 20 samples at ff_hot M3 spreads from 17 to 55 mV (sigma 11 mV), from d1 (I1·RL)
       rather than from XPL (vcas sigma 2.3 mV).
     - serious
     - Open with V3. The fix must leave about 35 mV of mismatch allowance for M3.
     - The headroom row.
   * - V5
     - At ss_hot_bcs the tail has 12 mV (1 to 20 mV over 20 samples) and M1 30 to 45 mV, with
       vcas at vdd, so the change has no effect there.
     - serious
     - Open with R10. A smaller Vgs3 or Vdsat.
     - The headroom row, on the pending list.

Held in the same review (schematic): wake-up at ss_cold (vcas dips 2 mV, 0.323 us) and at
ff_hot (a 45 mV dip 73 ns after the edge, back within 5 mV by 0.2 us, 0.159 us); power-down at
ff_hot (vcas 2.6 mV under vdd, 0.615 uA); the slow supply ramp (15.7 dB at ss_cold); supply
rejection of 35.6 to 40.1 dB; S11 of -16.9 dB at ss_cold and mu_min of 1.10 or more.

Review of the modes
-------------------

The medium and high modes answer P3 and P4 of the plan's review. The first topology
(current-only switching through drain-switched mirror units, with a bare PMOS as the high
mode's R2 branch, sized on a proxy with ideal current sources) was reviewed before anything
was drawn, by a reviewer who had no part in it, with the specification, the plan and the
checkout. It ran the proxy of the drawn core with real mirror groups on vp in place of the
ideal sources: ac, noise and sparam at the four corners in every pin code, two_tone at both
slow corners, a noise breakdown at ss_hot, a mode-change bench of its own at ss_cold and
ff_hot, a sweep from 0.1 to 6 GHz and the power-down operating point. Cases R-M1 to R-M11 come
from it, and P3 and P4 are entered with the cases that cover them. The fix column gives what
the drawn design does (lna_core, lna_tail and bias_ref extracted).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P3
     - The high mode's 4.5 dB NF at every corner is out of reach as a bias setting; a 3.7 to
       4.5 times wider M2 reaches it at 4.7 to 5.4 mA but adds about +15 mS at s1.
     - serious
     - Rows of 6.0 dB (medium) and 5.0 dB (high) with 4.5 dB as a stretch row. M2's width
       is not switched: on a proxy of the drawn core, off segments cost the low mode 0.7 dB
       of gain and 1.7 dB of S11 at ss_cold (design notes). The high mode misses 5.0 dB at
       ss_hot and is listed with three attempts.
     - The nf_medium, nf_high and nf_high_stretch rows; signoff/pending.
   * - P4
     - The sensitivity targets contradicted the gain and NF rows.
     - serious
     - Rows of -90 dBm (medium) and -91.5 dBm (high) from the model's available gain, with
       the follower's sink raised 1.7 and 2.2 times in the two modes for its output
       resistance.
     - The sensitivity_medium and sensitivity_high rows (model bench in each mode).
   * - R-M1
     - With real mirror groups the high NF at ss_hot is 5.39 dB and the medium NF 5.96 dB,
       because M2 loses gm/Id at its fixed width, as P3 found.
     - serious
     - Medium: M2's group raised to 10 units, which gives 5.66 dB at ss_hot (clean-clone run
       of 4c8d298). High: 5.40 dB there, open and listed, with the width-switching cost
       recorded.
     - nf_medium and nf_high; signoff/pending.
   * - R-M2
     - The bare 8 um PMOS from r2m to boost sat in saturation (0.46 to 0.68 V across it),
       carried 0.65 to 1.79 mA over the corners and gave 0.26 of F - 1.
     - serious
     - The high mode's R2 branch is 150 ohm of rppd in series with a 6 um PMOS switch at r2m,
       so a poly resistor sets half of it and the switch's junction sits behind the poly.
     - gain_high, nf_high and s11_high; M2's margin in the headroom bench.
   * - R-M3
     - Ideal sources hid the reference's spread: a unit carries 4.1 uA at ss_cold and 8.9 uA
       at ff_hot.
     - serious
     - Unit counts set with real units at the binding corners (ss_hot for NF, ss_cold for
       the intercept); every mode row runs on the drawn bias_ref.
     - Every mode row.
   * - R-M4
     - The intercept rows miss by 0.3 to 3.2 dB; d1 alone gives -27.8 and -29.1 dBc at
       ss_cold and the follower adds 3.4 to 4.8 dB.
     - serious
     - Partly fixed and listed. The sink is raised in the medium mode too and vbuf lifted by
       mirror units into its divider so that the sink keeps its headroom; a larger tail
       gives the intercept but puts M3 into triode at ff_hot (design notes).
     - iip3_medium and iip3_high (model), make iip3 in each mode; signoff/pending.
   * - R-M5
     - The R2 branch's turn-off delay (198 ns at ss_cold) let boost overshoot to 0.87 to
       1.05 V and kick g1.
     - minor
     - The driver's weak pull-up is now 2 um long, so the branch opens after 60 to 100 ns,
       2 to 4 times Rb2·Cc2.
     - The four mode_change rows at ss_cold.
   * - R-M6
     - Opening a drain switch moves vp by 25 to 39 mV for about 150 ns.
     - minor
     - Measured on the drawn netlists through the mode changes, which settle in time.
     - The mode_change rows.
   * - R-M7
     - 2 um drain switches drop 0.19 to 0.27 V at ss in the high mode.
     - minor
     - The two M2 group switches are 8 um, the others 2 um for their few uA.
     - gain_high and nf_high at ss_cold and ss_hot.
   * - R-M8
     - M2 tracks its replica poorly at the higher densities, with boost at 0.36 to 0.43 V.
     - minor
     - M2's saturation margin is printed by the headroom bench in every run.
     - The headroom bench's m2_margin_mv figure.
   * - R-M9
     - The low mode's S11 cost relied on removing 10 fF from boost.
     - minor
     - Done on the drawn core: M2's drain strips are contacted over a short stub, which
       takes boost from 24.3 to 11.0 fF to vss. The low mode gains 0.24 dB of gain and
       0.43 dB of S11 at ss_cold and loses 0.06 dB of NF at ss_hot (clean-clone run of
       4c8d298 against that of 40d883f).
     - The locked gain, s11 and nf rows.
   * - R-M10
     - The sensitivity rows were not reported.
     - minor
     - The model runs in each mode.
     - sensitivity_medium and sensitivity_high.
   * - R-M11
     - The code (0, 1), the response from 0.1 to 6 GHz and power-down need only datasheet
       entries; the gain at 100 MHz stands 4 to 8 dB over the in-band gain.
     - minor
     - Stated in the datasheet.
     - idd_pd_medium and idd_pd_high; the datasheet's mode section.

Review of the drawn IP and of the layout pass
---------------------------------------------

The drawn IP (every block extracted) was reviewed at commit dc1ca4b by reading every cell,
the layout scripts, the sign-off configuration, the pending list, the README and the
datasheet, and by running .ci/run on a clean clone, the ac bench on both netlists at tt and
ss_cold, each node's sensitivity to 10 fF, five sizing changes at fixed current, and rf_in
loaded with 400 fF over mismatch. Cases R17 to R24 come from it. The plan of the layout pass
was then reviewed on schematic copies of the cells, which gave P6 and P7 (P8 to P10 concern
the macro and are answered with it). The fix column gives what the tree of this section does;
its figures are extracted unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R17
     - Layout cost 2.1 to 2.4 dB of gain: 18.09 against 16.00 dB at tt and 16.17 against
       13.79 dB at ss_cold. Per 10 fF removed, gf gives about 0.6 dB, d1 0.5 dB, g1 and
       boost 0.25 dB each.
     - serious
     - lna_core redrawn with Cc1 over M1, M2 and R2, short g1 and boost rises, x and d1
       strips cut back to one contact each; Cc3 turned over onto d1 and enlarged to 0.66 pF
       in out_buf. The loss is now 1.70 dB at tt and 1.91 dB at ss_cold, of which
       the plates of Cc1 and Cc3 take 0.72 and 0.83 dB. It misses the 1.5 dB
       that the plan holds it to by 0.20 dB at tt and 0.41 dB at ss_cold, with three attempts in the design
       notes, and stands on the pending list (layout_loss).
     - The layout-loss record (make loss on 010887a); the gain rows.
   * - R18
     - The datasheet's 400 fF pad budget came from nominal devices: with 400 fF, 6 of 10
       samples at ss_hot pass the 7.5 dB NF row and S11 at ss_cold reaches -9.45 dB.
     - serious
     - The pad sweep runs over 20 mismatch samples at ss_cold and ss_hot in every mode, and
       the datasheet's budget is the largest capacitance at which NF and S11 hold at every
       corner and over those samples. It is a tolerance in the datasheet, not a load in the
       benches: 416 fF where the low mode's rows hold, 351 fF with the medium mode's NF
       row too.
     - The large-signal record (make largesignal on 3d78191); datasheet, section Large signals
       and pad capacitance.
   * - R19
     - bias_ref's replicas were single devices at the block's edge, 14:1 to 36:1 from what they
       set, and the reference block set about four fifths of the gain variance at ss_cold.
     - serious
     - The devices were ranked by their share of the spread. XNA and XNB went to L 0.75
       (6 um² a unit) with XNA amid its eight XNB units inside a ring of dummies, XPA and XPB
       interdigitated, M2's replica in two fingers of M2's own 6.22 um by 0.13 um and the
       tail's in three units of 2 um by 0.5 um, each row with a dummy at both ends, and Rref
       lengthened to 13.6 kohm to keep Iref at 6.4 uA. The five largest shares stand in the
       mismatch record; XNA still leads with 0.31 of the gain variance.
     - The mismatch record's section Largest contributors at ss_cold (make mc on 010887a);
       gain_mismatch_ss_cold and s11_mismatch_ss_cold.
   * - R20
     - No sizing change at fixed current moved the band; the boost and d1 poles sit near 2.1
       and 2.9 GHz at tt.
     - note
     - No fix beyond the layout pass: layout capacitance is the lever left at 2 mA.
     - The layout-loss record; the gain rows.
   * - R21
     - .ci/run took 29.5 minutes on 8 cores.
     - note
     - startup_release_open is aimed at the gain row, a shorter run than the start-up bench
       at every corner. The two listed misses of the open injector still run in full.
     - .ci/run on a clean clone of 3d78191 (28 min 25 s, of which make check 1410 s).
   * - R22
     - make failed on a fresh clone whose first python3 is 3.11, because the pins need 3.12 or
       later.
     - serious
     - make takes the first of python3, python3.14, python3.13, python3.12 and
       /usr/bin/python3 that the pins accept, and stops with a message that names the version
       to pass as PYTHON when none is. .ci/run calls plain make.
     - tests/test_make_python.py (an interpreter stub that reports 3.11); .ci/run.
   * - R23
     - Another draw of 200 samples at ss_cold gave 11.54 dB of gain and -9.63 dB of S11,
       under the specification.
     - serious
     - The mismatch record draws ss_cold twice, with the project's seed and with seed 7.
       Worst of 200: 13.39 and 13.12 dB of gain, -12.16 and -11.51 dB
       of S11, against the aims of 13 and -12 dB. The gain aim is met on both draws and gain_mismatch_ss_cold holds 13 dB; the S11 aim is missed on the second draw and is recorded in the design notes.
     - The mismatch record (make mc on 010887a).
   * - R24
     - No headroom row held the higher modes; M3 kept 8.4 mV over Vdsat at ff_hot in the
       medium mode and 10.7 mV in the high mode.
     - minor
     - The rows headroom_medium and headroom_high run the headroom bench with the mode pins
       set. Both miss and are listed with their figures (13.0 and 10.2 mV at
       worst).
     - headroom_medium and headroom_high; signoff/pending.
   * - P6
     - A stacked M1 and M3 would split x into one net a finger pair, which netgen does not
       merge, and the headroom bench and the model read xcore.x.
     - serious
     - M1 and M3 stay two devices joined by a short x strap of 1.4 fF, with every x strip cut
       back to one contact, so x stays one net and the schematic, the headroom bench and the
       model are unchanged. Removing x's whole extracted capacitance gives back 0.02 dB at tt.
     - lna_core's LVS (signoff run of lna_core); the headroom row.
   * - P7
     - The bottom plates of Cc1 and Cc3 alone cost 0.61 dB at tt and 0.70 dB at ss_cold, so
       a 1 dB loss leaves almost nothing for the wiring.
     - serious
     - The loss is held to 1.5 dB, 1 dB is an aim, and the record states the plates' share.
       Cc1 at 0.8 and 1.33 pF and Cc1's plate on boost were tried (design notes); only
       another coupling scheme moves that share.
     - The layout-loss record's plates' share column.
