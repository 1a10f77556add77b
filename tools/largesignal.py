#!/usr/bin/env python3
"""Writes doc/largesignal_record.md from signoff sim runs of records/largesignal.toml."""
import argparse
import datetime
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import records

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "records/largesignal.toml"
OUTPUT = "doc/largesignal_record.md"
MODES = {"low": (0, 0), "medium": (1, 0), "high": (1, 1)}
TRANSIENT_CORNERS = ("tt", "ss_cold", "ss_hot")
CAP_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
BURSTS_DBM = (-20, -10)
CPAD_FF = (0, 100, 200, 300, 400, 500, 600)
SAMPLE_CORNERS = ("ss_cold", "ss_hot")
SAMPLES = 20
RECOVERY_AIM_US = 0.5
S11_MAX_DB = -10.0
NF_MAX_DB = {"low": 7.5, "medium": 6.0, "high": 5.0}
RESULT = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*)( mismatch)?: (.*)$")
SPREAD = re.compile(r"^(-?[0-9.eE+-]+?)\.\.(-?[0-9.eE+-]+)\(sigma [0-9.eE+-]+\)$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
LINES = ("vb1", "vb2", "vtail", "vbuf", "vsink", "st")


class RecordError(Exception):
    pass


# RUNS

def number(text):
    if text and text[-1].lower() in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1].lower()]
    return float(text)


def parse(stdout, benches, corners):
    """Figures of each result line, keyed by bench, corner and the swept values other than the mode
    pins. A mismatch line gives the highest value over its samples of each figure, under the key
    "samples"."""
    figures = {}
    for line in stdout.splitlines():
        match = RESULT.match(line)
        if not match or match.group(1) not in benches or match.group(2) not in corners:
            continue
        swept = {}
        for item in match.group(3).split():
            name, _, value = item.partition("=")
            if not name.startswith("mode_"):
                swept[name] = round(number(value), 18)
        if match.group(4):
            swept["samples"] = 1
        values = {}
        for item in filter(None, match.group(5).split(", ")):
            name, _, value = item.partition("=")
            spread = SPREAD.match(value) if match.group(4) else None
            try:
                values[name] = float(spread.group(2)) if spread else float(value)
            except ValueError as error:
                raise RecordError(f"unparsed figure in: {line}") from error
        figures[(match.group(1), match.group(2), tuple(sorted(swept.items())))] = values
    return figures


def simulate(benches, corners, mode, jobs, out, sweep=(), samples=0):
    medium, high = MODES[mode]
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--samples", str(samples),
               "-j", str(jobs), "--out", str(out), "--at", f"mode_medium={medium}",
               "--at", f"mode_high={high}", *sweep]
    start = time.monotonic()
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    print(f"{' '.join(benches)} {mode} at {','.join(corners)}: {seconds:.0f} s", file=sys.stderr)
    return parse(run.stdout, benches, corners)


# TABLE CELLS

def value(values, name, digits=4):
    if values is None:
        return "run failed"
    if name not in values:
        return "not printed"
    return f"{values[name]:.{digits}g}"


def recovery(values):
    if values is None:
        return "run failed"
    if "recovery_us" not in values:
        # the post script leaves the figure out when the gain is still outside the band at the end
        return "**no return in the run**" if "gain_db" in values else "not printed"
    text = f"{values['recovery_us']:.3g}"
    return text + " **over the aim**" if values["recovery_us"] > RECOVERY_AIM_US else text


def capacitance_limit(worst, limit_db=S11_MAX_DB):
    """Largest pad capacitance (fF) at which the worst figure is still within limit_db, by linear
    interpolation between the sweep's values, or None where it misses without any. The second value
    is True where the sweep never reaches the limit."""
    points = sorted(worst.items())
    if not points or points[0][1] > limit_db:
        return None, False
    for (low, low_db), (high, high_db) in zip(points, points[1:]):
        if high_db > limit_db:
            return low + (limit_db - low_db) / (high_db - low_db) * (high - low), False
    return points[-1][0], True


def limit_sentence(worst, setter, scope, figure="S11", limit_db=S11_MAX_DB):
    limit, beyond = capacitance_limit(worst, limit_db)
    if limit is None:
        return f"The worst {figure} over {scope} misses {limit_db:g} dB without any pad capacitance."
    if beyond:
        return (f"The worst {figure} over {scope} stays at {limit_db:g} dB or less over the whole sweep, "
                f"up to {limit:.0f} fF of pad and ESD capacitance.")
    above = min(cpad for cpad in worst if cpad > limit)
    return (f"The worst {figure} over {scope} stays at {limit_db:g} dB or less with up to {limit:.0f} fF "
            f"of pad and ESD capacitance, by linear interpolation between the columns. The worst case "
            f"at {above} fF is {setter[above]}.")


# RECORD

def header(modes, corners):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            f":(exclude){OUTPUT}"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    state = f"{commit} with uncommitted changes" if dirty else commit
    text = (f"Generated by `make largesignal` (tools/largesignal.py) on commit {state}, "
            f"{datetime.date.today().isoformat()}. Netlist: {records.netlist_note()}.")
    if tuple(modes) != tuple(MODES) or corners is not None:
        text += (f" Part of the record only: modes {', '.join(modes)}"
                 f"{', corners ' + ', '.join(corners) if corners else ''}.")
    return text


def build(output, modes, corners, jobs):
    transient = [corner for corner in TRANSIENT_CORNERS if corners is None or corner in corners]
    capacitance = [corner for corner in CAP_CORNERS if corners is None or corner in corners]
    sampled = [corner for corner in SAMPLE_CORNERS if corner in capacitance]
    out = ROOT / "build/records/largesignal"
    # The runs of every mode go at once, each with its own share of the cores.
    bursts = ["--at", "burst_dbm=" + ",".join(str(level) for level in BURSTS_DBM)]
    sweep = ["--at", "cpad=" + ",".join(f"{cpad}f" for cpad in CPAD_FF)]
    runs = []
    for mode in modes:
        if transient:
            runs.append((["compression"], transient, mode, out / f"compression_{mode}", ()))
            runs.append((["blocker"], transient, mode, out / f"blocker_{mode}", bursts))
        if capacitance:
            runs.append((["sparam", "noise"], capacitance, mode, out / f"cpad_{mode}", sweep))
        if sampled:
            runs.append((["sparam", "noise"], sampled, mode, out / f"cpad_samples_{mode}", sweep, SAMPLES))
    figures = {}
    with ThreadPoolExecutor(max_workers=len(runs) or 1) as pool:
        done = [(run[2], pool.submit(simulate, run[0], run[1], run[2], jobs, *run[3:])) for run in runs]
        for mode, future in done:
            for key, values in future.result().items():
                figures[(mode, *key)] = values

    failed = []

    def get(mode, bench, corner, **swept):
        key = (mode, bench, corner, tuple(sorted((name, round(level, 18)) for name, level in swept.items())))
        if key not in figures:
            label = " ".join(f"{name}={level:g}" for name, level in swept.items())
            failed.append(f"{bench} {corner} {mode} mode{' ' + label if label else ''}")
        return figures.get(key)

    lines = ["# Large-signal record", "", header(modes, corners), "",
             "The compression bench steps a 2.44 GHz tone from -40 to -6 dBm of available power in 2 dB "
             "steps of 300 ns and reads the gain of each step from the cycle envelope of its last quarter. "
             "The input compression point is where the output over the source amplitude falls 1 dB under "
             "that of the lowest step, interpolated between steps. The blocker bench holds a -40 dBm probe "
             "of the same tone, raises it to the burst level from 0.3 to 1.3 us and returns to the probe. "
             "Gains are rf_out over the rf_in pin, as in the ac bench. The recovery runs from the burst's "
             f"end until the probe's gain stays within 0.5 dB of its value before the burst, against an aim "
             f"of {RECOVERY_AIM_US:g} us. The input capacitance tables add a capacitor from rf_in to ground "
             "in the sparam and noise benches.", ""]

    if transient:
        lines += ["## Compression", "",
                  "| Corner | Mode | Input P1dB (dBm) | Small-signal gain (dB) | s1 lift at -6 dBm (mV) |",
                  "|---|---|---|---|---|"]
        for corner in transient:
            for mode in modes:
                values = get(mode, "compression", corner)
                lines.append(f"| {corner} | {mode} | {value(values, 'p1db_dbm')} | {value(values, 'gain_db')} | "
                             f"{value(values, 's1_lift_mv', 3)} |")
        lines += ["", "## Bursts", "",
                  "Supply currents are averages of i(vdd) over whole periods, before the burst and in "
                  "its last quarter. The s1 lift is the rise of the mean of s1 (rf_in) in the burst.", "",
                  "| Corner | Mode | Burst (dBm) | Gain before (dB) | Gain in burst (dB) | rf_out in burst (mV) | "
                  "idd before (mA) | idd in burst (mA) | s1 lift (mV) | Recovery (us) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for corner in transient:
            for mode in modes:
                for level in BURSTS_DBM:
                    values = get(mode, "blocker", corner, burst_dbm=level)
                    lines.append(
                        f"| {corner} | {mode} | {level} | {value(values, 'gain_db')} | "
                        f"{value(values, 'burst_gain_db')} | {value(values, 'burst_out_mv', 3)} | "
                        f"{value(values, 'idd_ma')} | {value(values, 'burst_idd_ma')} | "
                        f"{value(values, 's1_lift_mv', 3)} | {recovery(values)} |")
        lines += ["", "### Bias lines and start-up", "",
                  "Largest deviation of each line's period mean from its level before the burst, from "
                  "the burst's start to the end of the run, in mV with its sign. st is the start-up node "
                  "of bias_ref, which sits near ground while the reference runs.", "",
                  "| Corner | Mode | Burst (dBm) | " + " | ".join(LINES) + " |",
                  "|---|---|---|" + "---|" * len(LINES)]
        for corner in transient:
            for mode in modes:
                for level in BURSTS_DBM:
                    values = get(mode, "blocker", corner, burst_dbm=level)
                    entries = [value(values, f"{name}_excursion_mv", 3) for name in LINES]
                    lines.append(f"| {corner} | {mode} | {level} | " + " | ".join(entries) + " |")
        lines.append("")

    if capacitance:
        worst, setter = {}, {}
        worst_nf = {mode: {} for mode in modes}
        nf_setter = {mode: {} for mode in modes}
        tables = {"sparam": ("s11_db", "Worst S11 from 2.40 to 2.48 GHz (dB)"),
                  "noise": ("nf_db", "NF at 2.44 GHz (dB)")}
        lines += ["## Input capacitance", "",
                  "Each column is the capacitance added from rf_in to ground, in fF, beside the 25 fF "
                  "of pad route that the top level already carries.", ""]
        for bench, (name, title) in tables.items():
            lines += [f"### {title}", "", "| Corner | Mode | " + " | ".join(f"{cpad} fF" for cpad in CPAD_FF) + " |",
                      "|---|---|" + "---|" * len(CPAD_FF)]
            for corner in capacitance:
                for mode in modes:
                    entries = []
                    for cpad in CPAD_FF:
                        values = get(mode, bench, corner, cpad=cpad * 1e-15)
                        entries.append(value(values, name))
                        if values is None or name not in values:
                            continue
                        if bench == "sparam" and values[name] > worst.get(cpad, -1e9):
                            worst[cpad] = values[name]
                            setter[cpad] = f"{corner} in the {mode} mode"
                        if bench == "noise" and values[name] > worst_nf[mode].get(cpad, -1e9):
                            worst_nf[mode][cpad] = values[name]
                            nf_setter[mode][cpad] = corner
                    lines.append(f"| {corner} | {mode} | " + " | ".join(entries) + " |")
            lines.append("")
        complete = not any(item.startswith("sparam") for item in failed)
        scope = "every corner and mode above" if complete else "the runs that gave a figure"
        lines += [limit_sentence(worst, setter, scope), ""]
        # each mode's NF against its own row
        for mode in modes:
            complete = not any(item.startswith("noise") and f" {mode} mode" in item for item in failed)
            scope = f"every corner in the {mode} mode" if complete else f"the {mode} mode's runs that gave a figure"
            lines.append("- " + limit_sentence(worst_nf[mode], nf_setter[mode], scope, "NF", NF_MAX_DB[mode]))
        lines.append("")

    if sampled:
        # The budget holds every nominal corner above and the worst sample at the slow corners.
        lines += ["## Input capacitance over mismatch", "",
                  f"The worst of {SAMPLES} mismatch samples (the project's fixed seed) at {' and '.join(sampled)}, "
                  "with the same added capacitance.", ""]
        for bench, (name, title) in tables.items():
            lines += [f"### {title}, worst sample", "",
                      "| Corner | Mode | " + " | ".join(f"{cpad} fF" for cpad in CPAD_FF) + " |",
                      "|---|---|" + "---|" * len(CPAD_FF)]
            for corner in sampled:
                for mode in modes:
                    entries = []
                    for cpad in CPAD_FF:
                        values = get(mode, bench, corner, cpad=cpad * 1e-15, samples=1)
                        entries.append(value(values, name))
                        if values is None or name not in values:
                            continue
                        label = f"a sample at {corner} in the {mode} mode"
                        if bench == "sparam" and values[name] > worst.get(cpad, -1e9):
                            worst[cpad], setter[cpad] = values[name], label
                        if bench == "noise" and values[name] > worst_nf[mode].get(cpad, -1e9):
                            worst_nf[mode][cpad], nf_setter[mode][cpad] = values[name], f"a sample at {corner}"
                    lines.append(f"| {corner} | {mode} | " + " | ".join(entries) + " |")
            lines.append("")
        complete = not failed
        samples = f"{SAMPLES} samples at {' and '.join(sampled)}"
        lines += ["The pad and ESD budget is the least of these capacitances:", "",
                  "- " + limit_sentence(worst, setter, f"every corner and mode, and {samples}" if complete
                                        else "the runs that gave a figure")]
        for mode in modes:
            scope = (f"every corner, and {samples}, in the {mode} mode" if complete
                     else f"the {mode} mode's runs that gave a figure")
            lines.append("- " + limit_sentence(worst_nf[mode], nf_setter[mode], scope, "NF", NF_MAX_DB[mode]))
        lines.append("")

    lines += ["## Runs that failed", ""]
    lines += [f"- {item}" for item in sorted(set(failed))] if failed else ["None."]
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Large-signal and input capacitance record.")
    parser.add_argument("-j", "--jobs", type=int, default=8, help="cores for each signoff sim run")
    parser.add_argument("--modes", help="modes to run, with commas (default all)")
    parser.add_argument("--corners", help="corners to run, with commas (default each table's own)")
    parser.add_argument("--output", default=OUTPUT, help=f"record to write (default {OUTPUT})")
    args = parser.parse_args(argv)

    modes = args.modes.split(",") if args.modes else list(MODES)
    corners = args.corners.split(",") if args.corners else None
    unknown = [mode for mode in modes if mode not in MODES]
    if unknown or args.jobs < 1:
        print(f"largesignal: unknown mode {', '.join(unknown)}" if unknown else "largesignal: -j must be 1 or more",
              file=sys.stderr)
        return 2
    try:
        return build(ROOT / args.output, modes, corners, args.jobs)
    except RecordError as error:
        print(f"largesignal: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
