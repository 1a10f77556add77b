Design review
=============

The plan was reviewed before circuit work, by reading and hand calculation against the
specification, the locked limits and the plan. Every finding below has its fix in the plan.
A second review of the plan added case 11. The last column names what covers each finding
now. Findings 4 and 5 belong to the Python model, which is not built yet, so their cases
stand on the pending list with it.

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
     - The model's, not built yet. The model_gain row is pending.
   * - 5
     - Friis through the pin voltage gain is about 7 dB optimistic, because the follower's
       output resistance is near 190 ohm.
     - serious
     - The judged sensitivity uses the available gain, with the seed paper's convention
       printed beside it.
     - The model's, not built yet. The sensitivity row and its known answer (-86.0 dBm) are
       pending.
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
       levels. The model's agreement is pending with the model.
