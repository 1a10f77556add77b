# Design notes

Each note is a design failure met while building the circuit, with its cause and its fix.
Figures are from the schematic with estimated wire loads, through `signoff sim` at the corner
named, unless a note says otherwise.

## Boost gain A at M1's gate is 2.2, not 3.5

The first cut reads |A| = 2.21 at 148 degrees at tt (ac bench, stub bias), against the plan's
3.5. The plan took A as gm2·R2 less the coupling dividers and left out M2's output resistance.
At L = 0.13 um, gm2·ro2 is near 3 at 1 mA, so ro2 is about 700 ohm and R2 || ro2 is 205 ohm
rather than 290 ohm. With the Cc1 and Cc2 dividers (0.95 and 0.9) and the boost-node pole
(about 18 degrees of lag) this gives 2.3. The input still matches, because gm1 was set at
5 mS with margin, and S11 is -19 dB at tt. The gain is 14.5 dB rather than 16.5 dB.

Not fixed yet. A longer M2 raises ro2 but adds Cgs2 on the input, and a larger R2 lowers the
boost pole. Both trade against S11 and NF and are left for the corner work.

## Wire loads cost 1.3 dB of gain

Without the WIRE LOADS section of the top level the gain at tt is 16.45 dB; with it 14.9 dB.
The 10 fF on d1, the 15 fF on rf_out, 8 fF on the boost node and the Cc3 bottom plate account
for most of it. The estimates stay until the blocks are drawn and extracted.

## Transient benches read the gain low under Gear integration

The startup bench first read 13.09 dB at tt against 14.48 dB from the ac bench, and the
wakeup bench 14.10 dB. Gear integration damps a 2.44 GHz tone at the steps that the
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

Fix: the sink was raised to 18 um (0.45 mA at tt). The products at rf_out fell to -31.3 dBc
and the intercept rose to -14.4 dBm at tt, with 0.37 dB more gain. A 0.6 mA sink gave only
0.7 dB more intercept, because the core at d1 (-35 dBc) then dominates. The two-tone bench
is a row of the project's configuration at ss_cold and ss_hot.
