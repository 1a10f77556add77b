# Design notes

Each note is a design failure met while building the circuit, with its cause and its fix.
Figures are from the schematic with estimated wire loads, through `signoff sim` at the corner
named, unless a note says otherwise. Figures marked stub bias come from early runs in which
resistor dividers at the ideal tt levels stood in for bias_ref, before it was designed. The
notes on the reference's own design (fingers, replicas, start-up, line impedances and
headroom) come from block decks run on the schematic while it was designed, which are not
kept as benches.

## Boost gain A at M1's gate is 2.3, not 3.5

The first cut reads |A| = 2.28 at 148 degrees at tt (ac bench), against the plan's 3.5.
The plan took A as gm2·R2 less the coupling dividers and left out M2's output resistance.
At L = 0.13 um, gm2·ro2 is near 3 at 1 mA, so ro2 is about 700 ohm and R2 || ro2 is 205 ohm
rather than 290 ohm. With the Cc1 and Cc2 dividers (0.95 and 0.9) and the boost-node pole
(about 18 degrees of lag) this gives 2.3. The input still matches, because gm1 was set at
5 mS with margin, and S11 is -18.4 dB at tt. The gain is 15.1 dB at tt rather than 16.5 dB.

Not fixed yet. A longer M2 raises ro2 but adds Cgs2 on the input, and a larger R2 lowers the
boost pole. Both trade against S11 and NF and are left for the corner work.

## Wire loads cost 1.3 dB of gain

With stub bias levels, the gain at tt was 16.45 dB without the WIRE LOADS section of the top
level and 14.9 dB with it. The 10 fF on d1, the 15 fF on rf_out, 8 fF on the boost node and the Cc3 bottom plate account
for most of it. The estimates stay until the blocks are drawn and extracted.

## Transient benches read the gain low under Gear integration

The startup bench first read 13.09 dB at tt against 14.48 dB from the ac bench, and the
wakeup bench 14.10 dB (stub bias levels). Gear integration damps a 2.44 GHz tone at the steps that the
truncation-error control picks. A 0.1 ns step cap did not change the startup figure, which
rules out the ramp step. The fix is trapezoidal integration: the wakeup bench then reads
14.38 dB at a 20 ps cap, and the startup bench 14.40 dB with reltol 1e-5 and trtol 1, within
0.1 dB of the ac bench. Run times stay at about 20 s each.

## The follower set the intercept near the limit

A two-tone transient of the whole circuit at tt (-30 dBm a tone, two_tone bench, stub bias)
gave IIP3 = -16.3 dBm with the 0.3 mA sink. The tones at d1 had their third-order products
at -34.3 dBc and at rf_out at -27.4 dBc, so the follower added more distortion than the core.
The follower's current must carry the 150 fF load current, 2.3 mS times the output swing,
and at the intercept that swing takes most of the 0.3 mA. A -42 and -36 dBm check gave
-15.5 and -15.7 dBm, so the bench is in the third-order region.

With the sink at 0.45 mA (stub bias) the products at rf_out fell to -31.3 dBc and the
intercept rose to -14.4 dBm at tt, with 0.37 dB more gain. A 0.6 mA sink gave only 0.7 dB more
intercept, because the core at d1 (-35 dBc) then dominates.

With the real reference the constant-gm bias runs the devices at 0.66 times their tt current
at ss_cold, and the 0.32 mA sink gave -17.9 dBm there, 0.1 dB from the limit. At ss_cold the
products stood at -30.5 dBc on d1 and -24.2 dBc on rf_out, and already at -39 dBc on rf_in,
so the core degrades in the cold too.

Fix: the sink is 18 um at 0.42 mA (n_sink = 1.25), and M2's mirror ratio went from 4.1 to 3.7
units of Iref to pay for it. The total at tt rose from 1.85 to 1.90 mA. The intercept is
-16.4 dBm at ss_cold and -14.7 dBm at ss_hot, the gain at ss_cold rose from 13.3 to 13.5 dB,
and NF at ss_hot rose from 6.38 to 6.44 dB. The two-tone bench is a row of the project's
configuration at ss_cold and ss_hot, and make iip3 repeats it at -36 and -24 dBm a tone.

## Power-down without the stacked switch

The plan held a switch in series with R2 and RL in reserve, in case the leakage of the
short-channel M1 and M2 broke the 1 uA target at ff_hot. The idd bench reads 0.48 uA at
ff_hot with only the header and the clamps, so the switch is not used.

## Wide PMOS fingers in the reference mirrors

A single 32 um finger of sg13_lv_pmos in a first mirror draft gave 8 uA instead of 40 uA.
Every mirror device now uses fingers of about 4 um.

## Narrow replicas read high

Narrow NMOS fingers read 10 to 35 mV above wide ones at the same current density, and M2
runs at 0.9 V of Vds against the replica's Vgs. The M2 replica therefore runs at 6.6 uA/um
against M2's 10, and each mirror ratio was set by simulation of the whole circuit at tt.

## The start-up never released

A first, stronger start-up pull-up overpowered its release device at ss_cold, so the
injector stayed on, Iref was wrong and the gain moved by 2.5 dB. XSU and XSD were resized,
and the start-up current is now 6 nA or less at every corner.

## The vb1 level from a resistor under a replica

The first s1 level was an I·R drop under an M1 replica. It spread by 0.66 to 1.5 times over
the corners, pushed M1 and the tail into triode at ss_hot and at ff_hot with 1.08 V, and left
35 kohm on vb1. vb1 is now a Vgs replica plus a fixed share of (vddr - Vgs) from an rppd
divider, which follows the source of the cascode. This also cut the wake-up time at ss_cold
from 0.48 to 0.30 us. vbuf is made the same way.

## The output level fell below 0.3 V at ss_cold

After the sink was raised for the intercept, rf_out sat at 0.277 V DC at ss_cold against the
0.3 V that the mixer input expects, because the larger sink current drops more across the
follower. The vbuf divider share went from 0.58 to 0.65 at the same total resistance, so the
line's impedance and wake-up are unchanged. The ac bench now reads rf_out_dc = 0.307 V at
ss_cold and 0.424 V at tt, and the supply current rose by 7 uA.

## Slow reference start after the enable edge

The reference took about 40 ns to start after en rose. A 37 fF kick capacitor from vddr to
the start-up node and a stronger injector fixed it.

## Open items

- The beta multiplier is PTAT, so Iref at ss_cold is 0.61 times tt and gm1 and gm2 fall
  about 12 % more than the resistor corner explains. The gain at ss_cold is 13.5 dB, 1.5 dB
  above the limit before extraction.
- At ss_hot (1.08 V, 85 C) the tail and M1 cannot both hold 50 mV above Vdsat. The tail has
  about 2 mV and M1 50 mV. At ff_hot M3 has 18 mV. Every row still passes there.
- Wake-up is set by the core's own coupling rather than the bias lines. s1 rising through
  Cc2 lifts g2 about 30 mV too high, which gives a 0.95 dB overshoot at 0.4 us after the edge.
  The wake-up time is 0.30 us at ss_cold against the 1 us limit.
- The vb1 and vb2 lines have 8.7 and 3.1 kohm of output impedance at ss_cold, which makes
  their time constants with the core's Rb·Cc about 36 to 38 ns, over the 30 ns aimed at.
- The start-up injector is not needed at the corners run. With its drain open, the startup
  bench still reaches full gain at every corner and mismatch sample (faults check of make
  check). By hand analysis, the K = 8 pair in weak inversion gives the loop a gain near 8 at
  zero current, so leakage starts it. The planted fault
  startup_injector_open is therefore not caught and stays listed. The fault that the startup
  row catches is startup_release_open, a start-up that never turns off (5.6 dB at tt).
- The supply current at tt is 1.90 mA against the plan's 1.8 mA, because the follower's sink
  takes 0.42 mA rather than 0.22 mA. Over the 20 mismatch samples of the ac bench at tt
  (make check on a clean clone, .op current) it spreads with a sigma of 0.093 mA, from 1.73
  to 2.09 mA. The idd_active row holds the nominal figure only. The spread comes mostly from
  the M2 replica (0.52 um², about 7 % of M2's current at one sigma). A larger replica at M2's
  density costs branch current, so this is left for the corner work.
- s1 sits at 0.24 V at ss_cold and 0.44 V at ff_hot (s1_dc of the ac bench), above the
  plan's 0.2 to 0.3 V at the fast corner, because vb1 follows a share of vddr.
