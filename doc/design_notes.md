# Design notes

Each note is a design failure met while building the circuit, with its cause and its fix.
Figures in the notes before the first drawn block are from the schematic with estimated wire
loads, through `signoff sim` at the corner named, unless a note says otherwise. Later notes
say where their figures come from, and "extracted" there means lna_core, lna_tail and
bias_ref from their layouts with the other blocks as schematics, at commit 309a1b2. Figures marked stub bias come from early runs in which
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
Every mirror device now uses fingers of about 4 to 8 um. The effect came back when the tail
mirror was scaled to 6.4 units on its two fingers (25.6 um each): the supply current fell from
1.81 to 1.56 mA at tt (ac bench, extracted). XPT now runs 3.3 units on 13 um fingers, which
read 2% low against 6.4 um fingers (operating-point decks at ss_cold and tt, schematic), and
n_tail absorbs it.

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

## The gain sat on the slope of a 2 GHz response

The first circuit gave 19.5 dB at 80 MHz and 15.1 dB at 2.44 GHz at tt, and 12.9 dB at the fs
crossing at -40 C and 1.08 V. The d1 node carried about 85 fF against RL, a pole near 2.5 GHz.
M3's drain and gate overlap (22 fF at 36 um) and the follower's gate through Cc3 (about 40 fF
at 60 um) were its largest parts (operating-point capacitances, schematic). We halved M3 to
24 um on M1's finger width, narrowed the follower to 48 um, and raised R2 from 290 to 470 ohm,
which lifts A from 2.3 to 2.7 at tt on the schematic.

Extracted, the gain is 16.4 dB at tt, 14.1 dB at ss_cold, 14.2 dB at ss_hot and 17.4 dB at
ff_hot (signoff sim of the ac bench), and 14.3 dB at the worst crossing (ss_hot_bcs, crossings
record). The d1 pole itself did not move much, because the midband gain rose with it. The ac
bench now prints core_db, buf_db and drop_db, and the drop from 80 MHz to 2.44 GHz is still
5.0 dB at tt and 6.3 dB at ss_cold.

## Raising the gain cost the intercept

With the gain 1.6 dB higher, the two-tone intercept at ss_cold fell from -16.45 to -19.2 dBm
(two_tone bench, schematic). A copy of the bench that saves every node put the third-order
products at -35.7 dBc on rf_in, -26.6 dBc on d1 and -21.6 dBc on rf_out. Both the core and the
follower had grown worse. M1 sees (1+A) times the input across its gate at a low current
density, and the follower carries the 150 fF load current on 0.27 mA at ss_cold. A larger sink
alone gave 0.9 dB for 0.13 mA.

We made M1 denser (32 um at 0.44 mA), took A back to 2.7, and raised the sink to 0.48 mA at tt,
paid for by M2 (0.82 mA instead of 1.0 mA). Extracted, the intercept is -17.0 dBm at ss_cold
and -15.3 dBm at ss_hot (two_tone bench), and -15.5 to -16.7 dBm at the cold crossings
(crossings record). The mismatch record gives its spread.

## The reference current was too PTAT for the cold corners

After extraction, S11 at ss_cold had the least margin of any row (-12.2 dB, Rin near 82 ohm
at the port), while ss_hot read -14.4 dB. The beta multiplier's current rises with
temperature, so gm1 and gm2 are low at -40 C. Rref now takes 28% of its value in rsil, whose
+3100 ppm/K against rppd's +170 ppm/K gives the reference resistor about +1000 ppm/K. Extracted,
S11 is -12.8 dB at ss_cold and -13.4 dB at ss_hot, and the gain at ss_cold rose from 13.7 to
14.1 dB, while ss_hot fell from 14.6 to 14.2 dB (signoff sim of the ac and sparam benches).
Both resistors move together over the resistor corners (rppd by 10% and rsil by 14%), so the
match still follows resistance rather than MOS process.

## The tail replica set the gain spread at ss_cold

Over 100 mismatch samples at ss_cold the first circuit reached 11.30 dB of gain and -9.80 dB of
S11, and the gain followed the tail current. With an offset source of 3 mV in series with a
gate (operating-point decks at ss_cold, schematic), the tail current moves 4.6% for the tail
replica, 3.9% for XNA and 2.1% for XPA. The tail replica is now two 2u/0.5u units (2 um²),
and the M2 and sink replicas are 1 um² each. Extracted, 100 samples at ss_cold give 12.58 to
15.20 dB of gain (sigma 0.54 dB) and S11 of -14.7 to -10.6 dB (signoff sim, seeds 1 to 100).

A single 4 um replica instead of two 2 um units took 0.6 dB off the gain at ss_cold, because a
narrow replica reads high against the tail's 6 um fingers and by a different amount when cold
(note above), so the units stay 2 um wide.

## The extraction lowered A

The boost node carries 25 fF in the extracted core against the 8 fF estimate, most of it in
M2's drain and Cc1's plate rather than on the line between them. A at tt fell from 2.69 to 2.45
and its lag grew by 5 degrees. That cost 0.7 dB of gain at tt and 1.6 dB of S11 margin at
ss_cold (ac and sparam benches, schematic against extracted).

## Power-down current read before it settled

The idd bench averaged from 2.5 to 3 us after the falling edge and read 0.48 uA at ff_hot
against 0.55 uA at the power-down operating point. The clamped bias lines leak down for about
30 us (a 200 us transient at ff_hot, schematic). The window is now 34 to 39 us after the edge,
and the bench agrees with the operating point of the pd_op bench to 0.1% at ff_hot and at
ff_hot_1v08 (crossings record). At ff_cold_1v32 the current is 3 nA and still 18% under its
operating point at 39 us, which is far below the 2 uA row.

## Headroom at 85 C: three attempts inside the topology

The crossings record leaves M1 41 mV, the tail 12 mV (both at ss_hot_bcs) and M3 -34 mV
(ff_hot) over their Vdsat, against the 50 mV that the design review asks. The headroom bench
prints the parts of the stack. At ss_hot_bcs, Vgs3 (0.645 V, body effect included), Vdsat1
(0.186 V), the tail's Vdsat (0.196 V) and the two 50 mV margins add up to 1.127 V against the
1.08 V supply. At ff_hot, M1 carries 0.61 mA, the drop across RL is 0.417 V, and M3 keeps its
margin only while that drop stays under Vgs3 - Vdsat3 - 50 mV, which is 0.333 V. The slow end
needs a smaller Vgs3 and the fast end a larger one, so the two ends pull against each other.

Three attempts, each run in a copy of commit bf51cad with the change applied (signoff sim
--schematic): the headroom bench, with the prints that it has now, at the hot corners and
crossings of records/crossings.toml, and the ac, sparam and noise benches at the four corners.
Worst margin over the hot corners and crossings, and the rows that move (schematic figures,
about 1.6 dB of gain over the extracted ones, so compared only with the schematic design):

| Attempt | M1 | M3 | tail | gain ss_cold | S11 ss_hot | NF ss_hot |
|---|---|---|---|---|---|---|
| the design | 41 mV | -34 mV | 12 mV | 15.95 dB | -18.1 dB | 6.41 dB |
| 1: tail 108 um, its replica units 3 um | 43 mV | -34 mV | 35 mV | 15.49 dB | -17.4 dB | 6.48 dB |
| 2: as 1, with Rref all rsil (+3100 ppm/K) | 45 mV | -20 mV | 40 mV | 16.98 dB | -15.2 dB | 6.67 dB |
| 3: as 1, with M3 at 40 um | 80 mV | -53 mV | 38 mV | 15.07 dB | -18.3 dB | 6.51 dB |

The wider tail buys 23 mV at the slow end for 0.46 dB of gain and 1.1 dB of S11 at ss_cold,
from its drain on s1. A flatter reference current lowers M1's current by 12% at ss_hot and
4% at ff_hot, which helps both ends a little but costs 2.9 dB of S11 margin at ss_hot. A wider
cascode lowers Vgs3 by 40 mV, which frees M1 at the slow end and takes 19 mV from M3 at the
fast end, where its own Vdsat falls too. None of the three meets 50 mV at both ends, so the
sizes stay as drawn. What the stack needs is a cascode gate that sits below vdd by the amount
that the drop across RL grows at the fast corners, for example from a replica of that drop.
That is a topology change, and it stays on the pending list.

## The model's intercept missed the cascode node

The first model took each device's drain current as a polynomial in its own gate-source
voltage. At ss_cold it read IIP3 = -16.32 dBm against -17.04 dBm from the two-tone transient
of the same run, and at ss_hot -14.33 against -15.31 dBm (model bench, extracted), so it was
optimistic by up to 1 dB. Fitting M1, M3, M2 and the follower in both the nets that move
under them, and adding the tail, turned it pessimistic by 0.69 and 0.78 dB. An ngspice
transient of the model's own equations agreed with its Volterra solution to 0.05 dB, so the
solver was not the cause.

The cause was the cascode node. x carries M1's signal current into 1/gm3 and swings
37.5 mV a tone at ss_cold, three times s1, and M1's current was fitted with x held still.
Fix: M1's Taylor terms take its gate, source and drain (a 13-point grid a net over ±60 mV).
The model then read -17.41 dBm at ss_cold and -15.70 dBm at ss_hot, 0.37 and 0.39 dB under
the transient. Most of its third-order product comes from second-order mixing through the
10 MHz difference, so the second-order terms matter as much as the cubic ones.

## The model held the bias lines at AC ground

The blocks were simulated with vb1, vb2, vtail, vbuf and vsink forced, and the model took
them as AC ground. Its gain read 0.18 to 0.21 dB over the transistors and its S11 0.9 to
1.7 dB worse than the sparam bench's. A review run of the whole circuit with 1 uF on the five
lines read 16.57 dB and -19.20 dB at tt, as the model did, against 16.38 dB and -20.93 dB as
drawn. vtail moves the match, because the tail's Cgd couples s1 onto it, and vsink the gain.

Fix: the reference (bias_ref with en_ctrl, enable high) is simulated as a block of its own at
its five lines, and the model holds those lines as nodes with the reference's conductance,
capacitance and noise. The gain now agrees to 0.01 dB at every corner, the worst in-band S11
to 0.2 dB at tt and the slow corners, and the intercept to 0.08 dB there (-17.02 against
-17.04 dBm at ss_cold, -15.30 against -15.31 dBm at ss_hot, model bench, extracted). The
intercept reads 0.43 dB low at ff_hot. The NF reads 0.11 to 0.12 dB over the noise bench. The
model takes the reference's noise at its lines as uncorrelated, and the difference was not
traced further. The model holds its
capacitances linear, so charge nonlinearity is left out of the intercept.

## R2 typed a decade low is not a model fault

The architecture's first candidate for the fault that a model row must catch was R2 typed a
decade low. With l = 0.34 um, A falls from 2.45 to 0.95 and the transistor gain from 16.38 to
12.40 dB at tt (10.58 dB at ss_hot), and the model follows it to 0.2 dB (model bench,
extracted, patched copy). Its sensitivity only rises to -87.5 dBm at ss_hot, so no model row
fails, while the gain and s11 rows catch it. The planted model fault is RL typed a decade
low, which takes the gain to 1.4 dB and the sensitivity to -76.7 dBm at ss_hot.

## Supply filters and the cascode gate: proxy runs

The notes below were worked while the core was redrawn, on a proxy of the drawn core: the
extracted netlist of the core as drawn at commit 78d1ef7, edited so that RL, R2 and M3's gate
return to the new nets, with the new devices added as schematic elements. The other blocks were
schematics (bias_ref, out_buf, en_ctrl) or extracted (lna_tail). We ran the ac, sparam, noise,
psrr and headroom benches through `signoff sim` at the four corners and at the crossings
ss_hot_bcs, ff_hot_1v08, fs_hot, sf_hot, ss_cold_bcs and tt_hot_1v32. These proxy runs are not
kept; the figures of the drawn design are in the README and the records.

## An undecoupled cascode gate cost 1 dB

The first cascode bias fed vcas from vdd through 2.2 kohm, with nothing else on the node. The
gain at tt fell from 15.5 to 14.4 dB and S11 at ss_cold from -12.4 to -10.5 dB, against the
same circuit with vcas tied to vdd through 350 ohm. At 2.44 GHz the 2.2 kohm and M3's gate
capacitance leave the gate free to follow x, so the cascode loses its grip on M1's drain. A
first reading put it on M1's smaller Vds, but lowering s1 by the same amount moved the gain by
0.02 dB. Fix: 1 pF of MIM from vcas to vss (XCC), which costs 0.03 to 0.1 dB against vcas at
vdd. A MIM from vcas to vdd holds the gain as well, but leaves the supply rejection 2 to 4 dB
lower, because vcas then carries the unfiltered vdd onto M3's gate.

## The RL split costs gain, and the follower filter too

With RL's filter folded in as 50 ohm and 2.5 pF under a 695 ohm upper part, the gain at tt fell
by 1.0 dB against the unfiltered core, and by 0.56 dB with no RL split at all. The R2 rail
filter took 0.18 dB and the follower drain filter 0.24 dB of that (its drain is not a perfect
AC ground through 1.26 pF). Without the RL filter the supply rejection was only 19 to 21 dB,
so the split stays. RL is split 63 ohm under 682 ohm with 5 pF, R2's rail is 41 ohm with 7 pF,
and R2 rose from 470 to 538 ohm, which took back 0.1 dB. The supply rejection is then 32 to
36 dB on the proxy, and the gain 13.4 dB at ss_cold, 0.8 dB under the core before the change.

## Headroom on the new topology: three attempts

The margins of M1, M3 and the tail add up to vdd - I1·RL - (Vdsat1 + Vdsat3 + Vdsat of the
tail). With the cascode gate at vdd that sum is 200 mV at ss_hot_bcs but only 53 mV of it can
go to M1 and the tail, because vcas cannot sit above vdd and Vgs3 is 0.645 V there. At
ff_hot_1v08 the sum itself is 129 mV. So the slow end needs a smaller Vgs3 or Vdsat, and the
fast end a smaller sum, and no placement of vcas alone meets both. Three attempts, each on the
proxy (least margin over the corners and crossings above):

| Attempt | M1 | M3 | tail | gain ss_cold | S11 ss_cold |
|---|---|---|---|---|---|
| vcas at vdd, filters in | 38 mV (ss_hot_bcs) | -23 mV (ff_hot) | 15 mV (ss_hot_bcs) | 13.3 dB | -12.4 dB |
| 1: vcas 25 mV under vdd from a tail-unit sink | 20 mV (ss_hot_bcs) | -1 mV (ff_hot) | 11 mV (ss_hot_bcs) | 13.4 dB | -12.6 dB |
| 2: vcas from two stacked 2u/0.5u diodes under a 21 kohm rppd | -196 mV (ff_hot) | 292 mV (ff_hot_1v08) | -9 mV (ss_hot_bcs) | not run | not run |
| 3: as the design, tail current 20% lower | 49 mV (ss_hot_bcs) | 34 mV (ff_hot) | 39 mV (ss_hot_bcs) | 12.4 dB | -11.2 dB |
| 4: vcas one PMOS Vsg above vb1, under 100 kohm from vdd | 28 mV (ff_hot_1v08) | 23 mV (ff_hot_1v08) | 15 mV (ss_hot_bcs) | 13.9 dB | -12.4 dB |

The proportional drop of attempt 1 gives M3 22 mV at ff_hot and takes 18 mV from M1 at
ss_hot_bcs, because the tail current is nearly the same at ss_hot_bcs and ff_hot_1v08. The
diode stack of attempt 2 follows the threshold, but two diodes at 2u/0.5u put vcas at 0.76 to
0.95 V, far under what M1 needs. A lower tail current lowers every Vdsat and I1·RL, but it takes
0.85 dB of gain and 1.2 dB of S11 margin at ss_cold, where both are least. Attempt 1 is drawn,
because it lifts the least margin from -23 to -1 mV. RL was later raised to 776 ohm for the gain
over mismatch at ss_cold (note below), which takes M3 at ff_hot back to -10 mV on the drawn
core, and M1 has only 30 mV at ss_hot, because the drop that follows the tail current takes
from x at the slow corners too (crossings record of commit 6c82c9d). Attempt 4 builds vcas
from below instead. A PMOS source follower on vb1, M1's gate level, puts x one Vsg3 - Vsg
under that, so x follows s1 and M1 keeps its Vds, and at the slow corners the level passes vdd
and vcas rests on the 100 kohm at vdd. Run with RL at 776 ohm (last row of the table), it keeps
M1 at 49 mV or more at ss_hot and M3 at 42 mV at ff_hot, and draws about 0.1 uA. The least
margin of M1 and M3 over the corners and crossings rises from -10 to 23 mV, and attempt 4 is
drawn. The tail at ss and 85 C stays short, because M1 and the tail share at most
vdd - Vgs3 - Vdsat1 - Vdsat of the tail there (53 mV with bcs passives), and at ff, 1.08 V and
85 C the three margins add up to 123 mV. The headroom row stays on the pending list.
What is left is about 50 mV at ss_hot_bcs, which needs a smaller Vgs3 (M3 wider, at a cost on
d1's pole) or Vdsat1 and Vdsat of the tail (wider devices on s1, at a cost in the match).

## Supply current at 1.32 V: three attempts

From 1.2 to 1.32 V at tt the current rises by 160 uA (branch currents of the schematic): Iref
by 4.6%, M2 by 78 uA (10%), the tail by 37 uA and the sink by 34 uA. Each attempt was run on the
schematic with the idd bench's operating point at both supplies:

| Attempt | 1.2 V | 1.32 V | rise |
|---|---|---|---|
| the design before the attempts | 1.825 mA | 1.985 mA | 160 uA |
| 1: beta-multiplier NMOS at L 0.5 um, twice as wide | 1.773 mA | 1.921 mA | 148 uA |
| 2: M2 and its replica at L 0.16 um, mirror at 5.0 units | 1.763 mA | 1.915 mA | 152 uA |
| 3: M2's replica at its drain level through an I·R shift | 1.554 mA | 1.690 mA | M2 +10.5% |

The replica at M2's drain level removes the offset between M2 and its replica at 1.2 V, but not
the slope, because its drain does not follow vdd as M2's does. A longer pair or a longer M2
changes the rise by 8 to 12 uA. What the aim of 1.87 mA needs is a replica whose drain follows
M2's (a servo with an amplifier) and a cascoded beta multiplier. Neither was built. The design
takes M2's mirror from 5.8 to 5.7 units, and the cascode gate line from vb1 draws about 0.1 uA,
which puts the nominal current at 1.78 mA at 1.2 V and 1.935 mA at 1.32 V (make check on
40d883f, extracted).

## A cascode on M2 made the boost node slower

To raise the boost-node pole (near 2.1 GHz, with about 180 fF against R2 || ro2 of 414 ohm at
tt, model bench block matrices), we tried a 56 um cascode on M2 with its gate on vb1 and 1 pF
of decoupling, in a proxy of the drawn core. It removes Cgd2's Miller part (about 80 fF) and
lifts M2's output resistance, but the new node under the cascode adds its own lag, and A's
phase at 2.44 GHz fell from 131 to 113 degrees at tt. S11 went to -12.0 dB at tt and -7.8 dB
at ss_cold with M2's current restored (mirror at 7.5 units), and to -8.3 dB at ss_cold with R2
lowered to 414 ohm. M2 also lost 30% of its current at the same vb2, because its Vds fell from
0.76 to about 0.3 V. The cascode was not kept. The boost pole is set by M2's own fT at 0.8 mA,
and the 2 mA row leaves no current to move it.

## Gain at ss_cold over mismatch follows the reference current

With the filters in, 20 mismatch samples at ss_cold reached 11.90 dB of gain (sample 16, with
the whole circuit extracted but out_buf and en_ctrl), under the 12 dB of the project's row.
Over 100 samples the gain had a sigma of 0.61 dB and correlated with the supply current at
0.97, and the current spread by 4.9% (sigma). At -40 C the beta multiplier runs near weak
inversion, where a pair offset dV moves Iref by dV over n·Ut·ln K, about 5.5% for 3 mV, and
every gm follows. A pair four times larger cut the current spread only to 4.0% and lowered
the nominal gain by 0.34 dB, because the mirror devices and the replicas spread too. We took
the gain back in the nominal instead:

- A larger Cc3 (1 pF) lifts the Cc3 divider by 0.3 dB, but its bottom plate adds about 8 fF at
  gf, and each fF at gf costs about 0.05 dB through Cc3. Cc3 stays at 0.49 pF.
- The follower at 36 um instead of 48 um takes 7 fF off gf and gives 0.2 dB. Its sink keeps
  50 mV over its knee with the vbuf share raised (XTOPF at 17 kohm).
- RL at 776 ohm in all (XRLB at 713 ohm) gives 0.45 dB and costs M3 16 mV at ff_hot.
- The follower drain filter at 100 ohm and 2.5 pF instead of 200 ohm and 1.26 pF gives 0.1 dB,
  because the drain is a better AC ground at the same RC.

The gain at ss_cold is then 13.80 dB nominal and 12.35 dB in the worst of the 20 samples
(signoff sim, extracted core, tail and reference). S11 in that sample is -10.40 dB. With the cascode gate from vb1 drawn, 200 samples at ss_cold give a mean of
13.88 dB, a sigma of 0.56 dB and a worst of 12.38 dB, and S11 a worst of -10.47 dB (mismatch
record of 6935f9e), so the review's aims of 13 dB and -12 dB are missed.

## A shorter rppd segment broke bias_ref's DRC

Raising the vbuf share first cut XTOPF to 46.5 um in four segments and XBOTF to 175.7 um in six.
The 29 um pieces of XBOTF raised the resistor heads into the Metal3 tracks above them (M3.b and
M4.d at the heads of the first and last piece). XBOTF keeps 156 um in 26 um pieces, and XTOPF
falls to 41 um in two pieces, which gives the same share at 101 kohm instead of 115 kohm.

## The model bench stopped on a recovered operating point

With the cascode gate's PMOS drawn, the model bench failed at tt in its whole-circuit deck with
"singular matrix: check node xdut.xcore.net_54_88_15_54", the joint of Rb1's two segments. The
first Newton attempt of the operating point was singular there, ngspice went on to dynamic gmin
stepping, which completed, and the deck printed every figure (gain 16.05 dB). The bench
treated every singular-matrix line as fatal. It now lets one through only where the two gmin
stepping notes that follow it say the stepping completed, and tests/test_model.py holds both
that case and the failed one.

## Power-down pulls st and vp below vss

When en falls, the header opens and vddr collapses, and the start-up node st and the mirror gate
vp are driven to -0.14 and -0.12 V through the capacitance that couples them to vddr. Both
recover within 100 ns of en rising, so the wake-up is not affected. No change was made.

## Modes: M2 width segments cost the low mode too much

The architecture's plan for the medium and high modes switched M2's width as well as its
current. We tried it on a proxy of the drawn core (the extracted lna_core of 84cd9cb with the
new devices added as schematic parts, the other blocks as drawn or schematic): a 112 um
segment for the medium mode and a 224 um one for the high mode, each with its own Cc2 and Rb2
from a switched copy of vb2, their drains on boost either directly or through one shared NMOS
cascode with its gate at vdd. In the low mode, with every segment off, the gain at ss_cold fell
from 13.86 to 13.15 dB, the worst S11 there from -12.37 to -10.65 dB and the NF at ss_hot rose
from 7.03 to 7.53 dB. Taken apart, a 30 um cascode costs 0.9 dB of S11, the off segments' gates
coupled to s1 through their Cc2 cost 0.5 dB of S11 and 0.3 dB of NF, and 336 um of off drains
directly on boost take S11 to -8.4 dB. The boost node costs about 0.03 dB of S11 per fF at
ss_cold. A clamp placed directly on a segment's gate injected its channel noise into s1
through Cc2 (+0.9 dB of NF), so a clamp there must sit behind Rb. The modes therefore switch
M2's current only (next note), and the high mode's NF row stays open.

## Modes: current switching, three attempts on the high mode's NF

The modes add drain-switched PMOS mirror units on vp into M2's replica (vb2), the tail line, the
sink line and vbuf, and the high mode adds a second R2 branch. Each attempt below is the noise
bench at ss_hot on the proxy, with the limit of 5.0 dB:

1. M2 current about 2.7 times (ideal sources into vb2) with a bare 8 um PMOS from r2m to boost
   as the second R2 branch: 5.26 dB, with the tail 6 uA up. The review (R-M2) showed that
   this PMOS sits in saturation with 0.46 to 0.68 V across it and carries 0.65 to 1.79 mA over
   the corners, so its current is set by the PMOS and not by M2, and its channel noise is
   0.26 of F - 1.
2. Real mirror units on vp (the reference current is 4.1 uA a unit at ss_cold and 8.9 uA at
   ff_hot), and the branch as 150 ohm of rppd in series with a 6 um PMOS switch at r2m:
   5.39 to 5.44 dB. More M2 current (16 units) pushes M2 towards triode at ss_hot and gives
   nothing; more tail current raised the NF.
3. M2's width switched (the note above): 5.61 dB in the high mode with the large switches
   that the low mode cannot afford.

M2 is about 1.0 of F - 1 at ss_hot in the high mode, against 1.82 for the whole budget of
4.5 dB and 2.16 for 5.0 dB, and the terms that do not fall with gm2 (M1, RL, the follower) add
about 1.1. The row stays listed with the best figure of the drawn design.

## Modes: the intercept is set by d1 and the follower

At -30 dBm a tone the high gain of the higher modes puts about 0.1 V a tone on d1 and 70 to
90 mV on rf_out at ss_cold. The third-order products at d1 alone come to -27 to -31 dBc and
the follower adds 2 to 8 dB. Three attempts for the medium mode (two-tone bench at ss_cold and
ss_hot on the proxy, limit -16 dBm):

1. M2 current only: -18.9 and -16.4 dBm.
2. The sink current doubled, the tail 40% up and vbuf lifted by a unit into its divider:
   -15.4 and -14.6 dBm, but M3 falls 95 mV into triode at ff_hot and the tail 11 mV at
   ss_hot, because the tail current lowers d1 through RL.
3. The tail only 10% up, the sink 1.7 times and M2 about twice its current, which holds the NF
   row at ss_hot (5.66 dB against 6.0 on the drawn design): -17.0 and -15.2 dBm (model, the
   clean-clone run of 4c8d298).

The high mode follows the same pattern (-17.0 and -15.0 dBm, then -15.5 and -14.6 dBm with
the sink tripled, against -14 dBm). The gain at ss_cold is 17 to 19 dB in these modes against
rows of 15 and 16.5 dB, and the intercept is output-limited, so a mode with less gain at the
cold corner would reach the intercept rows; the NF rows at ss_hot need the gain that the cold
corner then has in excess. Both rows stay listed.

## Modes: the R2 branch turns off after M2's current

On a change out of the high mode, the mirror units switch off at once and M2's current falls
with the Rb2·Cc2 time constant (about 25 ns), while the R2 branch switch turns off when its gate
line mhr has charged. mhr is driven by an inverter with a weak pull-up (0.5 um by 2 um) into
0.5 pF, which holds the switch on for 60 to 100 ns. The first driver (4 um long) held it for
198 ns at ss_cold, and in that time the branch lifted boost to about 1 V and kicked g1 by 0.1
to 0.18 V (review R-M5).

## Modes: the boost route paid for the R2 branch

The off R2 branch puts its switch's junction behind 150 ohm on boost, which costs the low mode
about 0.17 dB of S11 at ss_cold on the old route. The redrawn core contacts each of M2's drain
strips over a 1.2 um stub at mid-finger instead of along its length, because most of boost's
capacitance was the drain Metal1 running beside the vss source strips. Boost went from 24.3 to
11.0 fF to vss (extracted), and the low mode gained: 14.10 dB of gain and -12.80 dB of S11 at
ss_cold and 6.97 dB of NF at ss_hot in the clean-clone run of 4c8d298 (all three drawn blocks
extracted), against 13.86 dB, -12.37 dB and 7.03 dB before the modes. The stubs add about 1 ohm in series
with M2's drain, which a capacitance-only extraction does not show.

## The follower's own ring broke DRC

The generator's guard ring round the 36 um follower came within 0.3 um of its gate ends when
the gate was contacted at one end only (pSD.j). The follower now has no ring of its own. Its
body is tied by the sink's ring about 1 um away and by the block's substrate ring, and the
missing ring and second gate strap take about 1.6 fF off gf. Source and drain strips go up to
Metal2 only where they are tapped, which halved the coupling of dbuf to rf_out.

## The drawn follower costs 0.3 dB

On its own bench, the drawn out_buf reads 0.24 dB under its schematic (-3.18 against -2.94 dB at
tt and ss_cold), about half of it at gf and the rest on rf_out. gf carries 7.9 fF against the
8 fF estimate, but dbuf carries 19 fF against 5 fF, with 5.4 fF of it to rf_out. In the whole
circuit the gain at ss_cold fell from 14.10 to 13.79 dB in the low mode and by 0.2 to 0.3 dB in
the two higher modes (ac bench at ss_cold, signoff sim on cfd3920, every block extracted).
The low mode keeps 1.79 dB over its row there, so the follower was not widened.

## The header drops more than its comment said

The drawn en_ctrl drops 9.3 mV across the header at ss_cold at bias_ref's own 74 uA, where the
schematic comment gave 6 mV. The comment was corrected. The block's header_drop row holds the
drop to 30 mV at the 0.2 mA of bias_ref's iddr limit, where it reads 25.8 mV at ss_cold, so the
row leaves little margin there. vbuf follows vddr at 0.83 V/V, so 30 mV lowers rf_out's DC by
about 25 mV.

## Layout pass: the core redrawn for capacitance

The first drawn core lost 2.09 dB of gain at tt and 2.38 dB at ss_cold against its schematic
(layout-loss record of 3977c9b). lna_core was redrawn against the cost per 10 fF of each node:

- Cc1 now stands over M1, M2 and R2. g1 rises about 6 um from M1's gate strap into Cc1's
  bottom plate, and boost rises straight from R2's head into the top plate. s1 and vb1 take
  the long routes instead, because their wiring costs far less gain.
- M1 and M3 are flattened, and every x and d1 strip is cut back to one contact at its strap.
  M2's drain strips keep a single contact each. Full Metal1 and Metal2 strips side by side had
  put about 2 fF a finger between d1, x and s1.
- M1 and M3 stay two devices joined by a short x strap (1.4 fF), not one stacked device, so x
  stays one net and the schematic, the headroom bench and the model are unchanged.

On the extracted core with the old out_buf, the gain rose from 16.00 to 16.39 dB at tt and
from 13.79 to 14.26 dB at ss_cold, S11 at ss_cold fell from -12.81 to -13.85 dB and NF at ss_hot
from 6.98 to 6.87 dB (ac, sparam and noise benches, signoff sim, every block extracted).
Removing each node's extracted capacitance in turn then gave back 0.31 dB (g1), 0.23 dB (boost),
0.09 dB (g2), 0.07 dB (d1), 0.03 dB (s1) and 0.02 dB (x) at tt, so g1 and boost, whose
capacitance is mostly Cc1's plates, are what is left. Cc1 at 0.8 pF (18.00 and 16.09 dB on the
schematic at tt and ss_cold) and at 1.33 pF (18.17 and 16.24 dB) were both under 1 pF, which
stays.

Two traps on the way. A core built by a side build left a stale GDS under build/layout, which
extracted the old drawing until `make layout` ran again. The transistor generator will not
draw a diffusion strip with under 20% contact coverage, so a strip is cut back to one contact
by flattening the device and erasing its Metal1, not by a generator option.

## Layout pass: Cc3 and the follower

In out_buf, Cc3 was turned over so that its bottom plate sits on d1 and its top plate on gf,
and enlarged from 0.49 to 0.66 pF (24.5 by 18 um) where its divider gain and its plate cost
balance. The follower has 4 fingers of 9 um instead of 6 of 6 um, for a shorter gate strap.
The block's gain rose by 0.13 dB at tt and 0.11 dB at ss_cold extracted (0.13 and 0.12 dB on
the schematic), with the buffer at -2.96 dB at tt, -2.97 dB at ss_cold and -2.90 dB at ff_hot,
and the sink keeps 105.7 mV over its knee at ss_hot. The area grew from 2,857 to 3,041 um².

- Turning the plate over alone gained only 0.007 dB, because Magic splits about 4.8 fF to the
  substrate under the bottom plate and still about 1.9 fF of fringe from the top plate.
- Rb3 folded next to the plate lost 0.015 dB and was not kept, nor was a wider plate on d1.

## Layout pass: the loss that stays

After the redraw the loss is 1.70 dB at tt and 1.91 dB at ss_cold, against the 1.5 dB that the
plan holds it to and the 1 dB aim (layout-loss record of 010887a; 1.69 and 1.92 dB before the
reference's mismatch pass). The plates of Cc1 and Cc3 take 0.72 and 0.83 dB of it. Removing the capacitance of every signal net of the extracted cells (d1, g1,
boost, g2, s1, x, gf and rf_out) still leaves 17.86 dB at tt and 15.90 dB at ss_cold against
18.22 and 16.29 dB on the schematics (ac bench on hand-edited copies of the extracted netlist).
About 0.1 dB of that rest comes from the reference resistor. bias_ref draws Rref as two rppd
and ten rsil segments, whose contact heads add 232 ohm to its 12.85 kohm, so the extracted
supply current is 1.780 mA against 1.805 mA on the schematic (op point at tt, both netlists)
and every gm is about 1% lower. The wiring on the signal nets therefore costs about 0.6 dB at
tt, and no further redraw of these two blocks reaches 1.5 dB at ss_cold, which needs 0.42 dB
more. Three attempts are recorded above: the core redrawn, Cc3 turned over and resized, and
Cc1 at two other sizes, besides moving Cc1's plate to boost (0.04 dB, plan review P7). Only
another coupling scheme for M1's gate moves the plates' share, and a DC-coupled gate would
take s1 and the tail's headroom down with boost's level.

## Mismatch pass: the reference pair and the replicas

Over 200 samples at ss_cold the gain had a worst of 12.32 dB and S11 of -10.58 dB (mismatch
record of a5b9f1f), and a draw with another seed fell to 11.54 and -9.63 dB (plan review R23).
With only one group's draws kept and every other device at mm_ok=0 (schematic, 100 samples at
ss_cold), bias_ref's MOS devices set about four fifths of the gain variance, and XNA alone,
then 2 um², about half of it. Cause: the reference current is set by the offset of the beta
multiplier's pair over Iref·Rref, about 87 mV, and the replicas were single narrow devices at
the block's edge. Fix, in bias_ref:

- XNA and its eight XNB units at L 0.75 (6 um² a unit), XNA in the middle of a 5 by 5 array
  whose outer ring is dummies, and XPA and XPB interdigitated. Rref went from 12.85 to
  13.6 kohm to bring Iref back to 6.4 uA with the longer pair.
- M2's replica as two fingers of M2's own 6.22 um by 0.13 um, the tail's as three units of
  2 um by 0.5 um, each row between two dummy fingers inside one tap ring.
- The branch counts retrimmed to the new Iref: n_boost 10.5, n_tail 4.78 (M2 at 0.75 mA and
  the tail at 0.43 mA at tt), and the mode units to n_boost_medium 17.4, n_tail_medium 0.55,
  n_boost_high 10.4 and n_sink_high 0.75. The L 0.75 loop runs about 5% more current at
  ss_hot, and 0.9 units of high-mode sink left the sink 2 mV over its knee there.

On 20 extracted samples at ss_cold the gain sigma fell from 0.50 to 0.34 dB and the S11 sigma
from 1.00 to 0.67 dB (signoff sim of the ac and sparam benches, before and after). The 200-sample
figures on both draws and the five largest shares are in the mismatch record of 010887a: the
gain at ss_cold has a mean of 14.53 dB, a sigma of 0.43 dB and a worst of 13.39 dB with the
project's seed (13.12 dB with seed 7), and S11 a worst of -12.16 dB (-11.51 dB with seed 7).
The gain aim of 13 dB is met on both draws, and gain_mismatch_ss_cold now holds 13 dB. The S11
aim of -12 dB is met on the project's draw and missed by 0.49 dB on the other, so
s11_mismatch_ss_cold stays at -10 dB.

The shares after the redraw (schematic, 100 samples a group) are XNA 0.31, the tail replica
0.23, XPB 0.21, M2's replica 0.17 and M2 0.10 of the gain variance, and XNA 0.26, M2's replica
0.23, the tail replica 0.22, XPB 0.18 and M2 0.14 of the S11 variance. The shares add up to
1.12 to 1.14, so the groups are not quite independent. The replicas run at the density of the
devices that they set, so a larger replica draws more current, and the supply current at tt
and 1.32 V already passes 2 mA in 30 of 200 samples (idd_high_supply_mismatch). What is left
within the row is a larger XNA with its XNB units and a longer XPB with every mirror that
copies it at the same length, which moves vp and every branch and was not tried.

## The header drops more in the high mode

With the wider M2 replica, bias_ref draws near 0.3 mA at ss_hot in the high mode, and en_ctrl's
header (four fingers, 20 um) dropped 43 mV from vdd to vddr there, which every PMOS mirror of
bias_ref loses from its headroom. Fix: the header has six fingers of 5 um (30 um), which drop
29 mV at that point (op point of the headroom bench, extracted). en_ctrl's area stays 434 um².
With the high mode's sink units cut from 0.9 to 0.75 of Iref as well, the sink keeps 10.2 mV
over its knee at ss_hot in the high mode, against 2 mV on the redrawn reference before, and
still misses the 50 mV of headroom_high.

## Aims that the layout and mismatch passes missed

- NF at every corner of 6.5 dB or less: the best figure is 6.77 dB at ss_hot (noise bench,
  every block extracted, signoff sim on 010887a), against 6.98 dB before the layout pass. The
  hot crossings read 6.49 to 6.68 dB (crossings record of 010887a). nf_stretch stays a stretch
  row at 6.5 dB and no project row is tightened.
- S11 of -12 dB or less over 200 samples at ss_cold: -12.16 dB on the project's draw and
  -11.51 dB with seed 7 (mismatch record of 010887a). s11_mismatch_ss_cold stays at -10 dB.
- A loss from schematic to layout of 1 dB: 1.70 dB at tt and 1.91 dB at ss_cold (layout-loss
  record of 010887a), over the 1.5 dB that the plan holds it to as well (layout_loss on the
  pending list).

## Open items

- Headroom. The row holds M1, M3, the tail and the follower's sink to 50 mV over Vdsat at every
  corner and misses at ss_hot and ff_hot. At ss and 85 C, M1 and the tail share at most
  vdd - Vgs3 - Vdsat1 - Vdsat of the tail, because vcas cannot sit above vdd, and at ff, 1.08 V
  and 85 C the three margins add up to about 137 mV. What is left needs a smaller Vgs3 or
  Vdsat at the slow end, an s1 that does not rise with the supply at 1.32 V, and a smaller
  I1·RL at ff_hot_1v08. Four attempts are recorded above. On the drawn core the tail has 37 mV at ss_hot and 14 mV at ss_hot_bcs, M1 30 mV at ss_hot_bcs and 27 mV at ff_hot_1v08, and M3 47 mV at ff_hot and 29 mV at ff_hot_1v08, where the sum is 137 mV (crossings record of 010887a).
- Supply current at 1.32 V. The nominal current at tt and 1.32 V is under 2 mA, but the total
  spreads by about 3% (sigma) with the reference current, and M2 rises by 10% from 1.2 to
  1.32 V. Over 200 samples at tt and 1.32 V the mean is 1.947 mA with a sigma of 0.054 mA, and 30 samples pass 2 mA (mismatch record of 010887a). At tt, 1.32 V and 85 C the nominal current is 2.15 mA (crossings record of 010887a), which the specification does not hold. Three attempts are recorded above.
- The band still sits on the slope. The boost-node pole lies near 2.1 GHz and d1's near
  3.2 GHz at tt (model bench block matrices), and the 2 mA row leaves no current to move them.
  The gain at ss_cold over mismatch now meets the review's aim of 13 dB on two draws, and the
  worst in-band S11 there meets -12 dB on one draw only (mismatch record of 010887a). The noise
  figure at ss_hot is 6.77 dB, inside the 7.5 dB row and over the 6.5 dB stretch row.
- Low-frequency supply ripple reaches rf_out nearly whole (-2.6 dB at 1 MHz), through the vbuf
  divider from vddr. The filters act above about 100 MHz.
- rf_out sits at 0.35 to 0.62 V DC over the crossings in the low mode (crossings record of 010887a), and at up to 0.65 V at ff_hot in the medium mode (ac bench, clean-clone run of a41d42c).
- The start-up injector is not needed at the corners run. With its drain open, the startup
  bench still reaches full gain at every corner and mismatch sample, and the wake-up time at
  ss_cold only grows from 0.32 to 0.39 us (wakeup bench, extracted, before the supply filters).
  By hand analysis, the K = 8 pair in weak inversion gives the loop a gain near 8 at zero
  current, so leakage starts it. The planted fault startup_injector_open is therefore not
  caught by the startup row or by the wake_up row, and both entries stay listed. The fault that
  the startup row catches is startup_release_open, a start-up that never turns off.
- Wake-up is set by the core's own coupling rather than the bias lines, and is 0.41 us at
  ss_cold against the 1 us limit (clean-clone run of 3d78191; 0.36 us in that of 8804e34, before
  the layout and mismatch passes; the cause of the rise was not traced).
- Modes. The high mode's NF misses 5.0 dB at ss_hot, and both modes' intercepts miss at
  ss_cold (notes above, signoff/pending). In the medium mode M3 keeps 13.0 mV over Vdsat at
  ff_hot and the tail 20.2 mV at ss_hot, because the tail is up and RL drops more, and in the
  high mode the sink keeps 10.2 mV at ss_hot and M3 15.4 mV at ff_hot (headroom bench with the
  mode pins set, signoff sim on 010887a, extracted). The rows headroom_medium and headroom_high
  hold both modes and stand on the pending list.
