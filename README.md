# coldwake-lna

coldwake-lna is the low-power receive LNA of a 2.4 GHz IEEE 802.15.4 transceiver, built from
IHP SG13G2 sg13_lv devices. It is an inductorless common-gate stage whose gate is driven in
antiphase by a common-source gm-boost, so the input resistance is 1/(gm1(1+A)) and the channel
noise of the common-gate device falls by 1+A. A constant-gm reference with a start-up circuit
biases it, an enable path powers it down, and a source follower drives the mixer input
(150 fF). It runs from 1.08 to 1.32 V over -40 to 85 C and draws 1.80 mA at the typical corner
(idd_active row of the run below, extracted).

The technique was first shown in 28 nm FD-SOI with back-gate bias at 0.6 V ("An Ultra-Low
Power 28 nm FD-SOI Low Noise Amplifier Based on Channel Aware Receiver System Analysis",
section 4.1). Here both gates are AC-coupled and biased from the reference at 1.2 V, and a
cascode takes the extra headroom. RL, R2, the cascode gate and the follower's drain return to
vdd through RC filters, which hold the supply rejection referred to the pin at 30 dB or more at
2.44 GHz (psrr row).

Two pins, mode_medium and mode_high, select a medium- and a high-performance mode by bias
alone, for the receiver that picks its mode during the synchronization preamble. The modes add
drain-switched mirror units of the reference into M2's replica, the tail and the follower's
sink, and the high mode switches a second branch across R2, so the supply current rises to
2.87 and 3.71 mA at tt (idd_active_medium and idd_active_high rows of the run below). Both pins
low is the low mode, which the locked rows hold.

Every block (the core lna_core, the tail lna_tail, the reference bias_ref, the follower
buffer out_buf and the enable path en_ctrl) is drawn by a short Magic script from the kit's
device generators, and every row runs on the extracted netlists of all five. Only the routes
between blocks and the pad carry estimated loads.

## Block diagram

```
 vdd ──┬──────────────┬───────────────┬──────────────┬──────────────────┐
       RLa            Rf              Rc             Rd                 en_ctrl ── header ── vddr
       ├─ rlm ─ Cl    ├─ r2m ─ Cf     ├─ vcas ─ Ccas ├─ dbuf ─ Cd       (inverters, bias clamps)
       RLb            R2              │  PMOS on vb1  │                    │
    d1 ┤          boost ── Cc1 ── g1  │              out_buf             bias_ref (beta multiplier,
       M3 (gate at vcas)      │       │              Cc3 from d1, Rb3    start-up, mirrors, replicas)
       M1 ◄── g1 ── Rb1 ── vb1│                      NMOS follower ── rf_out ── 150 fF
       │                      │                      sink on vsink
 rf_in ── s1 ── Cc2 ── g2 ── M2
       │             Rb2 to vb2
       lna_tail (vtail)
```

| Port | Direction | Description |
|---|---|---|
| rf_in | input | RF input, 50 ohm, at 0.20 to 0.37 V DC, so a DC block is placed off chip |
| rf_out | output | Follower output into the mixer input (150 fF), at 0.34 to 0.65 V DC |
| en | input | Enable at vdd levels. High is active, low is power-down. |
| mode_medium | input | High selects at least the medium-performance mode, at vdd levels |
| mode_high | input | High, with mode_medium high, selects the high-performance mode |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | Ground and substrate |

The DC levels are the s1_dc and rf_out_dc figures of the ac bench over the four corners and the
crossings in the low mode (crossings record, extracted) and over the four corners in the two
higher modes (clean-clone run of a41d42c). Every port figure, the wake-up and the mode changes
included, is taken through an ideal 10 pF DC block at rf_in. The block's reactance helps the
match, and through a larger block S11 reads higher than in the s11 row. A larger block also
lengthens the wake-up and the mode changes, because rf_in recharges through it. In power-down
rf_in falls towards 0 V and a mode change moves its level, and in both cases the block charges
to the new level through the 50 ohm source. The wake-up and mode-change figures hold for the
10 pF block.

The pad and ESD may add up to 416 fF at rf_in, beyond the 25 fF route estimate, before S11
or NF leaves the low mode's rows at any corner or in any of 20 mismatch samples at ss_cold and
ss_hot, and 351 fF before the medium mode's 6 dB NF row does (large-signal record of 3d78191,
extracted). The budget is a tolerance, not a load in the benches (datasheet, section Large
signals and pad capacitance).

| Cell | Contents | Current at tt (design split) |
|---|---|---|
| lna_core | M1, cascode M3 with its gate line, M2, RL split over its filter, R2 with its rail filter and the high mode's second branch, Cc1 with Rb1, Cc2 with Rb2 | M2 0.75 mA, cascode gate line 0.1 uA |
| lna_tail | NMOS sink of M1's current | 0.43 mA |
| out_buf | Cc3 with Rb3, drain filter, NMOS follower and its sink | 0.48 mA |
| bias_ref | beta multiplier at K = 8 with an rppd and rsil reference resistor, static start-up, mirrors, the modes' drain-switched units and replicas | 0.14 mA |
| en_ctrl | inverters of en and of the two mode pins, PMOS header of bias_ref, NMOS clamps of the bias lines | leakage |

The currents of M2, the tail and the follower's sink are the drain currents of the headroom
bench's device copies at its operating point on the extracted blocks (signoff sim of the
headroom bench at tt on 010887a, printed by hand from its deck), and that of bias_ref is the
iddr row of its own configuration, all in the low mode.
Only the total is a row, in each mode.

## Results

Every figure below is from the extracted netlists of all five blocks (capacitance only),
with estimated loads on the routes between blocks. Nominal values are given at each corner, and rows with mismatch samples give
the worst of their samples. A corner that a row does not name is marked not held. The From
column says whether a figure comes from the transistors, from the Python model, or compares
the two in the same run. The last rows are the project's own: the four mode changes and the
wake-up into the high mode, a two-tone transient of the whole circuit, the model's intercept
against it, the supply current at 1.32 V, nominal and over mismatch, mismatch at the slow cold
corner, the supply rejection referred to the pin, the least saturation margin of the stack and
the follower's sink, and every row of the medium and high modes, named after the locked row
that it follows. The headroom rows of all three modes, the 1.32 V mismatch row, the high
mode's NF and the intercepts of both higher modes are not met and stand on the pending list,
as does the loss from schematic to layout below. The datasheet (doc/datasheet.md) carries the same tables with the
curves, the model's figures and the open items.

<!-- results: generated by tools/results_table.py, do not edit -->
Run: the whole make check on a clean clone of commit 3d78191, 2026-12-25, .ci/run with an empty HOME. Netlist: bias_ref, en_ctrl, lna_core, lna_tail, out_buf extracted from their layouts.

| Row | Limit | Unit | From | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|
| gain | ≥ 12.0 | dB | transistors | 16.42 | 14.45 | 14.66 | 17.54 |
| nf | ≤ 7.5 | dB | transistors | 5.795 | 5.686 | 6.768 | 5.893 |
| s11 | ≤ -10.0 | dB | transistors | -22.38 | -13.87 | -14.99 | -31.61 |
| wake_up | ≤ 1.0 | us | transistors | not held | 0.4074 | not held | not held |
| idd_active | ≤ 2.0 | mA | transistors | 1.798 | not held | not held | not held |
| idd_pd | ≤ 2.0 | uA | transistors | not held | not held | not held | 0.6845 |
| iip3 | ≥ -18.0 | dBm | model | not held | -17.12 | -15.34 | not held |
| s11_stretch | ≤ -12.0 (stretch) | dB | transistors | -22.38 | -13.87 | -14.99 | -31.61 |
| nf_stretch | ≤ 6.5 (stretch) | dB | transistors | 5.795 | 5.686 | 6.768 | 5.893 |
| function_tt | ≥ 12.0 | dB | transistors | 16.29 | not held | not held | not held |
| function | ≥ 12.0 | dB | transistors | 16.29 | 14.27 | 14.51 | 17.43 |
| stability | ≥ 1.0 |  | transistors | 1.114 | 1.099 | 1.100 | 1.130 |
| startup | ≥ 12.0 | dB | transistors | 16.29 | 14.31 | 14.54 | 17.41 |
| model_gain | ≥ -1.0 and ≤ 1.0 | dB | model against transistors | 0.01876 | 0.01986 | 0.02037 | 0.01674 |
| sensitivity | ≤ -85.0 | dBm | model | -90.78 | -89.94 | -89.66 | -91.14 |
| gain_mismatch | ≥ 12.0 | dB | transistors | 16.00 (worst of 20) | not held | not held | not held |
| s11_mismatch | ≤ -10.0 | dB | transistors | -20.46 (worst of 20) | not held | not held | not held |
| startup_mismatch | ≥ 12.0 | dB | transistors | 16.15 (worst of 10) | not held | not held | not held |
| mode_change_low_medium | ≤ 0.5 | us | transistors | not held | 0.03607 | not held | not held |
| mode_change_medium_high | ≤ 0.5 | us | transistors | not held | 0.003689 | not held | not held |
| mode_change_high_low | ≤ 0.5 | us | transistors | not held | 0.3381 | not held | not held |
| mode_change_low_high | ≤ 0.5 | us | transistors | not held | 0.03156 | not held | not held |
| wake_up_high | ≤ 1.0 | us | transistors | not held | 0.3406 | not held | not held |
| iip3_two_tone | ≥ -18.0 | dBm | transistors | not held | -17.20 | -15.29 | not held |
| idd_active_high_supply | ≤ 2.0 | mA | transistors | 1.942 | not held | not held | not held |
| gain_mismatch_ss_cold | ≥ 13.0 | dB | transistors | not held | 13.79 (worst of 20) | not held | not held |
| s11_mismatch_ss_cold | ≤ -10.0 | dB | transistors | not held | -12.79 (worst of 20) | not held | not held |
| psrr | ≥ 30.0 | dB | transistors | 37.75 | 35.93 | 36.24 | 38.97 |
| headroom | ≥ 50.0 | mV | transistors | 90.99 | 66.33 | 36.95 | 46.82 |
| idd_high_supply_mismatch | ≤ 2.0 | mA | transistors | 2.030 (worst of 20) | not held | not held | not held |
| iip3_model_agreement | ≥ -1.0 and ≤ 1.0 | dB | model against transistors | not held | 0.07792 | -0.05024 | not held |
| gain_medium | ≥ 15.0 | dB | transistors | 19.41 | 18.11 | 17.55 | 19.61 |
| nf_medium | ≤ 6.0 | dB | transistors | 4.669 | 4.377 | 5.517 | 4.971 |
| s11_medium | ≤ -10.0 | dB | transistors | -22.25 | -28.34 | -27.80 | -17.74 |
| idd_active_medium | ≤ 3.5 | mA | transistors | 2.865 | not held | not held | not held |
| idd_pd_medium | ≤ 2.0 | uA | transistors | not held | not held | not held | 0.6824 |
| iip3_medium | ≥ -16.0 | dBm | model | not held | -16.79 | -15.05 | not held |
| stability_medium | ≥ 1.0 |  | transistors | 1.157 | 1.134 | 1.136 | 1.181 |
| model_gain_medium | ≥ -1.0 and ≤ 1.0 | dB | model against transistors | 0.01936 | 0.02051 | 0.02208 | 0.01699 |
| sensitivity_medium | ≤ -90.0 | dBm | model | -92.78 | -92.43 | -91.73 | -92.71 |
| headroom_medium | ≥ 50.0 | mV | transistors | 87.54 | 64.79 | 20.17 | 13.04 |
| gain_high | ≥ 16.5 | dB | transistors | 20.18 | 19.05 | 18.29 | 20.30 |
| nf_high | ≤ 5.0 | dB | transistors | 4.469 | 4.156 | 5.289 | 4.774 |
| nf_high_stretch | ≤ 4.5 (stretch) | dB | transistors | 4.469 | 4.156 | 5.289 | 4.774 |
| s11_high | ≤ -10.0 | dB | transistors | -18.47 | -31.75 | -27.90 | -15.32 |
| idd_active_high | ≤ 6.0 | mA | transistors | 3.714 | not held | not held | not held |
| idd_pd_high | ≤ 2.0 | uA | transistors | not held | not held | not held | 0.6734 |
| iip3_high | ≥ -14.0 | dBm | model | not held | -16.59 | -15.13 | not held |
| headroom_high | ≥ 50.0 | mV | transistors | 89.48 | 66.87 | 10.21 | 15.42 |
| stability_high | ≥ 1.0 |  | transistors | 1.181 | 1.153 | 1.154 | 1.208 |
| model_gain_high | ≥ -1.0 and ≤ 1.0 | dB | model against transistors | 0.02752 | 0.02791 | 0.03068 | 0.02469 |
| sensitivity_high | ≤ -91.5 | dBm | model | -93.32 | -93.05 | -92.29 | -93.22 |
<!-- end of results -->

Each drawn block also has its own configuration in signoff/ (kind analog), which holds its
DRC, LVS and one row on the block alone:

<!-- block rows: generated by tools/results_table.py, do not edit -->
Run: the whole make check on a clean clone of commit 3d78191, 2026-12-25, .ci/run with an empty HOME.

| Block | Row | Limit | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| lna_core | core_gain | ≥ 16.0 dB | layout | 19.65 | 17.82 | 20.75 |
| lna_tail | tail_headroom at vdd=1.08 | ≥ 50 mV | layout | 82.11 | 104.1 | 59.29 |
| bias_ref | iddr | ≤ 0.2 mA | layout | 0.1375 | 0.09119 | 0.1917 |
| out_buf | buf_gain | ≥ -3.8 dB | layout | -2.957 | -2.971 | -2.900 |
| en_ctrl | header_drop at vdd=1.08 | ≤ 30 mV | layout | 15.51 | 17.03 | 12.83 |
| en_ctrl | clamp_leakage | ≤ 100 nA | layout | not held | not held | 6.301 |
<!-- end of block rows -->

### Loss from schematic to layout

`make loss` runs the ac bench at 2.44 GHz on the schematics and on the extracted layouts, at
tt and ss_cold in the low mode with nominal devices, and writes doc/layout_loss.md. The
plates' share is what the schematics lose when the substrate capacitance of the bottom and top
plates of Cc1 and Cc3 is added to them. The first drawn blocks are the layout-loss record of
3977c9b; the redrawn lna_core and out_buf are that of 010887a.

| Corner | Before: schematic (dB) | extracted (dB) | loss (dB) | plates (dB) | After: schematic (dB) | extracted (dB) | loss (dB) | plates (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 18.09 | 16.00 | 2.09 | 0.67 | 18.12 | 16.42 | 1.70 | 0.72 |
| ss_cold | 16.17 | 13.79 | 2.38 | 0.77 | 16.36 | 14.45 | 1.91 | 0.83 |

The schematics differ between the two runs because bias_ref was redrawn for matching in
between, with its branch currents retrimmed. The loss is held to 1.5 dB or less at tt and at
ss_cold, with 1 dB as the aim. The redraw took 0.39 dB off at tt and 0.47 dB at ss_cold, while
the plates' share grew with Cc3's larger plate on d1, so the loss still misses 1.5 dB by
0.20 dB at tt and 0.41 dB at ss_cold (layout_loss on the pending list, design notes).

Wiring capacitance of the nodes that cost gain, from the extraction at tt, plates included:

| Node | Before (fF) | After (fF) | Largest couplings after (fF) |
|---|---|---|---|
| d1 | 14.1 | 9.7 | vss 6.9, gf 2.0 |
| gf | 9.3 | 7.8 | vss 4.2, d1 2.0, dbuf 1.0 |
| g1 | 19.1 | 13.7 | vss 10.6, boost 2.1, s1 0.6 |
| boost | 18.6 | 12.0 | vss 8.5, g1 2.1, g2 0.6 |
| x | 19.3 | 1.4 | s1 0.8, vss 0.3, g1 0.1 |
| s1 | 30.3 | 25.2 | vss 14.1, g2 4.8, vtail 3.0 |

### Mismatch at ss_cold

Over 200 fixed-seed samples at ss_cold (mismatch record of 010887a, every block extracted),
the gain has a worst of 13.39 dB and S11 of -12.16 dB, and a second draw with seed 7 gives
13.12 and -11.51 dB, against the aims of 13 dB and -12 dB. The spread comes from the
reference. The five largest device shares of the variance at ss_cold, each group's draws kept
alone (schematic, 100 samples a group, section Largest contributors at ss_cold of the record):

| Rank | Gain | Share | S11 | Share |
|---|---|---|---|---|
| 1 | XNA, the beta multiplier's diode | 0.31 | XNA | 0.26 |
| 2 | XRT1-3, the tail replica | 0.23 | XR2A-B, M2's replica | 0.23 |
| 3 | XPB, the PMOS diode that the mirrors copy | 0.21 | XRT1-3 | 0.22 |
| 4 | XR2A-B, M2's replica | 0.17 | XPB | 0.18 |
| 5 | M2 | 0.10 | M2 | 0.14 |

The crossings of the specification's ranges are in doc/crossings_record.md, the mismatch
spread in doc/mc_record.md, large signals and the pad capacitance in doc/largesignal_record.md, the model's curves in doc/model_sweep.md, and the open items in
signoff/pending.

## Model

model/ is a Python package (numpy, scipy and scikit-rf) that solves the small-signal circuit
of the whole LNA from named elements: gm1, gmb1 and gds1, the cascode and its gate line, RL's
two parts, gm2, R2 and ro2 with the high mode's R2 switch, R2's rail resistor, the tail, and
the follower with its drain filter, with each block's capacitance matrix as simulated. It gives
the gain, input impedance, S11, noise figure, a third-order Volterra intercept and the Friis
sensitivity through the available gain. Its bench (`model` in signoff/coldwake.toml) runs the
whole circuit and then each block alone with its nets forced to the operating point, at the
corner being judged, so every parameter comes from the extracted blocks at that corner. The
same run holds the transistors' gain and two-tone intercept beside the model's.

The bench runs in the mode that signoff sets on mode_medium and mode_high, and in the low mode
when a row sets neither. It also prints the supply power of each mode at the corner and the
battery-life gain over an LNA held in the high mode, weighted by the usage of the FD-SOI
paper's channel-aware receiver (76% low, 23% medium and 1% high, "An Ultra-Low Power 28 nm
FD-SOI Low Noise Amplifier Based on Channel Aware Receiver System Analysis", section 3.4).

## Running

| Command | What it does |
|---|---|
| `make` | Builds the drawn blocks and simulates the whole circuit at tt (ac, noise, sparam and wakeup benches), and stops if a bench prints no figure |
| `make layout` | Builds the drawn blocks into build/layout from layout/*.tcl |
| `make check` | The test command: the pytest tests, `make layout`, then `signoff run` whole on every configuration in signoff/, then the pending list, and the time taken |

Beyond CI, `make crossings` writes doc/crossings_record.md, `make mc` writes
doc/mc_record.md, `make iip3` writes doc/iip3_record.md, `make largesignal` writes
doc/largesignal_record.md (compression, bursts and pad capacitance), `make sweep` writes
doc/model_sweep.md and doc/sensitivity.png from the model at the four corners in each mode, `make plots`
draws the datasheet's curves with tools/plots.py, and `make layout-png` draws the layout
pictures in doc/ with tools/layout_png.py. .ci/run installs what CI uses and runs
`make check`.

`make touchstone` writes two-port S-parameter files of the IP into build/touchstone, one for
each corner and mode (coldwake_lna_CORNER_MODE.s2p, 50 ohm, 100 MHz to 6 GHz in 10 MHz
steps), from the touchstone bench of records/touchstone.toml. Port 1 is rf_in and port 2 is
rf_out without the 150 fF mixer load, each behind an ideal 100 nF DC block, so that an
integrator adds its own block and load. Without the sparam bench's 10 pF block, whose reactance
helps the match, S11 reads higher than in the s11 row. The comment lines of each file name the
corner, the mode, the DC blocks, the commit and, for each cell, whether its extracted layout or
its schematic was simulated. `make touchstone SCHEMATIC=1` simulates every cell from its
schematic, which is needed while a layout trails its schematic. The files are not committed.

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`).
It runs every bench at every corner and its mismatch samples, holds each figure to the
specification, and runs DRC, LVS and extraction on the drawn blocks. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
the pending list (signoff/pending), which make check prints. It also needs ngspice, Magic,
netgen, KLayout and Python 3 with the packages in requirements.txt. The layout pictures need
the klayout Python module, which the machine's EDA interpreter ($PYTHON_EXE) carries.

requirements.txt pins each package to the release that CI installed on 2026-12-24 for the
system's Python 3.13, so that a new release cannot move a figure unseen. Some pins need Python
3.12 or later, so make builds the venv with the first of python3, python3.14, python3.13,
python3.12 and /usr/bin/python3 that is new enough, and stops with a message that names the
version to pass as PYTHON when none is. The packages that they pull in are not pinned. To move
a pin, change its version, run `make check` and the records whose figures come from Python
(make sweep, make plots, make touchstone), and commit the new pin with the records.

## Files

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the top level coldwake_lna.spice with the route estimates |
| layout/ | One Magic script a drawn block |
| benches/ | ngspice testbenches, their measurement scripts, and the drawn blocks' own benches |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| records/ | Configurations for the records, plots and Touchstone files beyond CI (crossing corners, mismatch rows, sweeps) |
| model/ | The Python model and its command bench |
| tests/ | pytest tests of the model, the measurement and record code, planted faults in tests/faults/ |
| doc/ | Datasheet, design review, design notes, the generated records and plots |
| tools/ | Generators of the results tables, the records, the plots and the Touchstone files |
