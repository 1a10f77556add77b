#!/usr/bin/env python3
"""Writes the crossings and mismatch records of doc/ from signoff sim runs."""
import argparse
import csv
import datetime
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.modes import MODES  # noqa: E402
import mismatch_share  # noqa: E402

LIMITS = ROOT / "signoff/coldwake.limits.toml"
PROJECT = ROOT / "signoff/coldwake.toml"
CROSSINGS = "records/crossings.toml"
MISMATCH = "records/mismatch.toml"
LOCK_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RESULT = re.compile(r"^(\w+) (\w+)((?: \w+=[^ :]+)*): (.*)$")  # nominal lines, with any settings
MARGIN_MIN_MV = 50.0  # saturation margin asked of M1, M3, the tail and the sink
MODE_BENCHES = ("ac", "noise", "sparam")  # the mode rows run at the crossings
SECOND_SEED = 7  # the second draw of samples at ss_cold
SHARE_SAMPLES = 100  # samples a group in the contributors' section
SHARE_LISTED = 5  # contributors listed per figure


class RecordError(Exception):
    pass


# LIMITS

def rows():
    """Rows that judge one figure of a plain bench, nominal only, from the locked and project files."""
    found = []
    for path in (LIMITS, PROJECT):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            # Rows held at a fixed supply or over samples are not crossing figures.
            if "samples" in spec or "at" in spec or bench == "model":
                continue
            found.append({"name": spec["name"], "bench": bench, "figure": figure, "min": spec.get("min"),
                          "max": spec.get("max"), "unit": spec.get("unit", ""), "stretch": spec.get("stretch", False)})
    return found


def mode_rows():
    """Nominal rows of the ac, noise and sparam benches held in a mode by the pins alone."""
    found = []
    for path in (LIMITS, PROJECT):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            at = spec.get("at", {})
            if "samples" in spec or bench not in MODE_BENCHES or not at or set(at) - {"mode_medium", "mode_high"}:
                continue
            mode = next((name for name, pins in MODES.items()
                         if pins == (at.get("mode_medium", 0), at.get("mode_high", 0))), None)
            if mode is None:
                raise RecordError(f"row {spec['name']} sets the pins to no mode")
            found.append({"name": spec["name"], "bench": bench, "figure": figure, "min": spec.get("min"),
                          "max": spec.get("max"), "unit": spec.get("unit", ""),
                          "stretch": spec.get("stretch", False), "mode": mode})
    return found


def pins(mode):
    medium, high = MODES[mode]
    return ["--at", f"mode_medium={medium}", "--at", f"mode_high={high}"]


def bound(row):
    parts = ([f"≥ {row['min']:g}"] if row["min"] is not None else []) + \
            ([f"≤ {row['max']:g}"] if row["max"] is not None else [])
    return " and ".join(parts) + (" (stretch)" if row["stretch"] else "")


def meets(row, value):
    return ((row["min"] is None or value >= row["min"]) and
            (row["max"] is None or value <= row["max"]))


def corner_names(config):
    names = []
    for path in (LIMITS, ROOT / config):
        names += [corner["name"] for corner in tomllib.loads(path.read_text()).get("corner", [])]
    return names


# RUNS

def simulate(config, benches, corners, out, extra=()):
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "-j", "8",
               "--out", str(out), *extra]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures = {}
    # A row held at its own setting (the idd rows at 1.32 V) adds runs that were not asked for.
    asked = {setting.split("=")[0] for setting in extra if "=" in setting}
    for line in run.stdout.splitlines():
        match = RESULT.match(line)
        settings = {item.split("=")[0] for item in match.group(3).split()} if match else set()
        if match and match.group(1) in benches and match.group(2) in corners and settings <= asked:
            values = {}
            for item in match.group(4).split(", "):
                name, _, value = item.partition("=")
                try:
                    values[name] = float(value)
                except ValueError as error:
                    raise RecordError(f"unparsed figure in: {line}") from error
            figures[(match.group(1), match.group(2))] = values
    return figures, run


def netlist_note():
    config = tomllib.loads(PROJECT.read_text())
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    schematic = [cell["name"] for cell in config.get("cell", []) if not cell.get("layout")]
    if not drawn:
        return "schematic for every block, with estimated wire loads"
    if not schematic:
        return f"extracted (capacitance) for every block ({', '.join(drawn)})"
    return f"extracted (capacitance) for {', '.join(drawn)}, schematic for {', '.join(schematic)}"


RECORDS = ("doc/crossings_record.md", "doc/mc_record.md", "doc/iip3_record.md", "doc/layout_loss.md")


def header(command, netlist, tool="tools/records.py"):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    # The records themselves are outputs, so rewriting one does not make the tree differ from
    # the commit that the figures come from.
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            *(f":(exclude){record}" for record in RECORDS)], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    state = f"{commit} with uncommitted changes" if dirty else commit
    return (f"Generated by `{command}` ({tool}) on commit {state}, "
            f"{datetime.date.today().isoformat()}. Netlist: {netlist}.")


def cell(values, name, row=None):
    if values is None:
        return "run failed"
    if name not in values:
        return "not printed"
    value = values[name]
    text = f"{value:.4g}"
    if row is not None:
        text += " met" if meets(row, value) else " **missed**"
    return text


# CROSSINGS

def crossings(output):
    corners = [name for name in corner_names(CROSSINGS) if name not in LOCK_CORNERS]
    cold = [name for name in corners if "cold" in name]
    plain = ["ac", "noise", "sparam", "psrr", "idd", "wakeup", "startup"]
    out = ROOT / "build/records/crossings"
    # Every run sets both pins, or signoff would add the mode rows' own runs to it.
    low = ["--samples", "0", *pins("low")]
    figures, _ = simulate(CROSSINGS, plain, corners, out / "plain", low)
    tone, _ = simulate(CROSSINGS, ["two_tone"], cold, out / "two_tone", low)
    figures.update(tone)
    moded = {}
    for mode in MODES:
        if mode != "low":
            moded[mode], _ = simulate(CROSSINGS, list(MODE_BENCHES), corners, out / mode,
                                      ["--samples", "0", *pins(mode)])
    everywhere = list(LOCK_CORNERS) + corners
    margins, _ = simulate(CROSSINGS, ["headroom"], everywhere, out / "headroom", low)
    schematic_margins, _ = simulate(CROSSINGS, ["headroom"], everywhere, out / "headroom_schematic",
                                ["--schematic", *low])
    fast = [corner for corner in everywhere if corner.startswith("ff")]
    power_down, _ = simulate(CROSSINGS, ["pd_op", "idd"], fast, out / "pd_op", pins("low"))
    lines = ["# Crossings record", "",
             header("make crossings", netlist_note()) + " The second headroom table is from the "
             "schematic (signoff sim --schematic).", "",
             "The crossings join the slow and fast ends of the MOS, resistor and capacitor corners, the "
             "supply and the temperature in the combinations that the lock's four corners leave out. "
             "Each figure is the bench's own at that corner, held to the row's limit, in the low mode "
             "unless a table names another. The two-tone "
             "bench runs at the cold crossings only. The specification holds the supply currents at "
             "one corner each (idd_active at tt, idd_pd at ff_hot), so their figures here show how far "
             "each current moves over the ranges rather than a verdict on those rows.", ""]
    failed = sorted({f"{bench} {corner}" for bench in plain for corner in corners
                     if (bench, corner) not in figures} |
                    {f"headroom {corner}" for corner in everywhere if ("headroom", corner) not in margins} |
                    {f"headroom {corner} (schematic)" for corner in everywhere
                     if ("headroom", corner) not in schematic_margins} |
                    {f"two_tone {corner}" for corner in cold if ("two_tone", corner) not in figures} |
                    {f"{bench} {corner} ({mode} mode)" for mode in moded for bench in MODE_BENCHES
                     for corner in corners if (bench, corner) not in moded[mode]})
    lines += ["## Rows", "", "| Row | Limit | Unit | " + " | ".join(corners) + " |",
              "|---|---|---|" + "---|" * len(corners)]
    for row in rows():
        if row["bench"] not in plain + ["two_tone"]:
            continue
        line = [row["name"], bound(row), row["unit"]]
        for corner in corners:
            if row["bench"] == "two_tone" and corner not in cold:
                line.append("not run")
            else:
                line.append(cell(figures.get((row["bench"], corner)), row["figure"], row))
        lines.append("| " + " | ".join(line) + " |")
    lines += ["", "## Mode rows", "",
              "The rows of the medium and high modes on the ac, noise and sparam benches, with both "
              "pins set. The low mode's rows are the table above.", "",
              "| Row | Limit | Unit | " + " | ".join(corners) + " |", "|---|---|---|" + "---|" * len(corners)]
    for row in mode_rows():
        if row["mode"] not in moded:
            continue
        line = [row["name"], bound(row), row["unit"]]
        line += [cell(moded[row["mode"]].get((row["bench"], corner)), row["figure"], row) for corner in corners]
        lines.append("| " + " | ".join(line) + " |")
    lines += ["", "## Headroom", "",
              f"Drain-source voltage over the device's own Vdsat, in mV, from the headroom bench's device "
              f"copies. Each is held to {MARGIN_MIN_MV:g} mV. The first table is on the netlists above, "
              f"the second on the schematic of every block.", ""]
    record_netlist = netlist_note()
    for title, table in ((record_netlist[0].upper() + record_netlist[1:], margins), ("Schematic", schematic_margins)):
        lines += [f"### {title}", "", "| Corner | M1 | M3 | tail | sink |", "|---|---|---|---|---|"]
        for corner in everywhere:
            values = table.get(("headroom", corner))
            entries = []
            for name in ("m1_margin_mv", "m3_margin_mv", "tail_margin_mv", "sink_margin_mv"):
                text = cell(values, name)
                if values is not None and name in values and values[name] < MARGIN_MIN_MV:
                    text += " **short**"
                entries.append(text)
            lines.append(f"| {corner} | " + " | ".join(entries) + " |")
        lines.append("")
    lines += ["## DC levels", "",
              "Operating point of the ac bench at each crossing, in V. The lock's corners are in the "
              "CI run.", "", "| Corner | s1 | rf_out |", "|---|---|---|"]
    for corner in corners:
        values = figures.get(("ac", corner))
        lines.append(f"| {corner} | {cell(values, 's1_dc')} | {cell(values, 'rf_out_dc')} |")
    lines += ["", "## Supply current", "",
              "Active current from the idd bench's transient, and the power-down current from its "
              "window 34 to 39 us after the falling enable edge beside the power-down operating point "
              "(pd_op bench) at the fast corners.", "",
              "| Corner | idd_ma | ipd_ua | ipd_op_ua |", "|---|---|---|---|"]
    for corner in ["ff_hot"] + corners:
        values = figures.get(("idd", corner)) or power_down.get(("idd", corner))
        operating = cell(power_down.get(("pd_op", corner)), "ipd_op_ua") if corner in fast else "not run"
        lines.append(f"| {corner} | {cell(values, 'idd_ma')} | {cell(values, 'ipd_ua')} | {operating} |")
    lines += ["", "## Runs that failed", ""]
    lines += [f"- {item}" for item in failed] if failed else ["None."]
    output.write_text("\n".join(lines) + "\n")
    return 1 if failed else 0


# MISMATCH

def sample_values(folder):
    """Each row's value in every mismatch sample, from the run's values.csv."""
    found = {}
    path = folder / "spec/values.csv"
    if not path.exists():
        raise RecordError(f"{path.relative_to(ROOT)} was not written")
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if " sample " in record["where"]:
                found.setdefault(record["row"], []).append(float(record["value"]))
    return found


def mismatch(output, samples, tone_samples):
    specs = {}
    for path in (LIMITS, PROJECT, ROOT / MISMATCH):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            if "samples" in spec:
                specs[spec["name"]] = {"min": spec.get("min"), "max": spec.get("max"),
                                       "unit": spec.get("unit", ""), "stretch": False,
                                       "bench": spec["figure"].split(".")[0], "figure": spec["figure"],
                                       "at": spec.get("at", {})}
    # The second draw at ss_cold uses a seed of its own, so that the slow cold corner is not
    # judged on one set of samples only.
    runs = [("tt", "tt", ["ac", "sparam", "idd"], samples, {}, []),
            ("tt", "tt at 1.32 V", ["idd"], samples, {"vdd": 1.32}, []),
            ("ss_cold", "ss_cold", ["ac", "sparam"], samples, {}, []),
            ("ss_cold", f"ss_cold, seed {SECOND_SEED}", ["ac", "sparam"], samples, {},
             ["--seed", str(SECOND_SEED)]),
            ("ss_cold", "ss_cold", ["two_tone"], tone_samples, {}, [])]
    lines = ["# Mismatch record", "",
             header("make mc", netlist_note()) + " Each sample is one fixed-seed draw of the "
             "command's mismatch models, in the low mode. A row is listed under the corner where its samples ran, "
             "whatever corner its own configuration names.", "",
             "| Corner | Row | Limit | Unit | Samples | Mean | Sigma | Mean + 3 sigma | Worst | Outside |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    failed = []
    for number, (corner, label, benches, count, at, seed) in enumerate(runs):
        folder = ROOT / f"build/records/mismatch/run{number}"
        extra = [argument for key, value in at.items() for argument in ("--at", f"{key}={value:g}")]
        extra += pins("low") + seed
        _, run = simulate(MISMATCH, benches, [corner], folder, ["--samples", str(count), *extra])
        if run.returncode not in (0, 1):
            failed.append(f"signoff sim of {' '.join(benches)} at {label} exited with {run.returncode}")
        values = sample_values(folder)
        listed = set()
        for name, spec in specs.items():
            # rows that hold the same figure over the same samples are listed once, and a row
            # held at a fixed supply only under the run at that supply
            if spec["bench"] not in benches or spec["figure"] in listed or spec["at"] != at:
                continue
            listed.add(spec["figure"])
            found = values.get(name, [])
            if len(found) != count:
                failed.append(f"{name} at {label}: {len(found)} of {count} samples gave a value")
            if len(found) < 2:
                continue
            mean = statistics.fmean(found)
            sigma = statistics.stdev(found)
            low = spec["min"] is not None
            worst = min(found) if low else max(found)
            three = mean - 3 * sigma if low else mean + 3 * sigma
            outside = sum(not meets(spec, value) for value in found)
            lines.append(f"| {label} | {name} | {bound(spec)} | {spec['unit']} | {len(found)} | "
                         f"{mean:.4g} | {sigma:.3g} | {three:.4g} | {worst:.4g} | {outside} |")
    lines += ["", "Mean + 3 sigma is mean - 3 sigma for a row with a lower limit.", ""]
    lines += contributors(failed)
    lines += ["## Runs that failed", ""]
    lines += [f"- {item}" for item in failed] if failed else ["None."]
    output.write_text("\n".join(lines) + "\n")
    return 1 if failed else 0


def contributors(failed):
    """The section that ranks the devices by their share of the ss_cold spread."""
    names = ["passives", *mismatch_share.DEVICES]
    lines = ["## Largest contributors at ss_cold", "",
             f"Schematic netlists, {SHARE_SAMPLES} fixed-seed samples a group at ss_cold in the low mode "
             "(tools/mismatch_share.py). A group keeps the mismatch draws of its own devices and every "
             "other device runs with mm_ok=0, so each group's draws carry the kit's delvto, factuo, w and "
             "l of those devices only. Its share is (sigma of the group / sigma with every draw)^2; the "
             "shares of independent groups add up to about 1 when the spread is linear. Passives are "
             "every resistor and MIM together and are not ranked with the devices.", ""]
    try:
        rows = mismatch_share.shares(names, "ss_cold", SHARE_SAMPLES, None,
                                     ROOT / "build/records/mismatch/shares", cores=4,
                                     extra=pins("low"), log=lambda text: None)
    except mismatch_share.ShareError as error:
        failed.append(f"contributors: {error}")
        return lines + ["Not written: the runs failed.", ""]
    every = rows[0][1]
    lines.append("With every draw: " + ", ".join(
        f"{figure} sigma {every[figure][2]:.3g} dB" for figure in mismatch_share.FIGURES) + ".")
    lines.append("")
    devices = [row for row in rows if row[0] in mismatch_share.DEVICES]
    for figure in mismatch_share.FIGURES:
        ranked = sorted(devices, key=lambda row: -row[2][figure])
        lines += [f"{figure}, the {SHARE_LISTED} largest device shares:", "",
                  "| Device | Sigma alone (dB) | Share |", "|---|---|---|"]
        lines += [f"| {name} | {found[figure][2]:.3g} | {share[figure]:.3f} |"
                  for name, found, share in ranked[:SHARE_LISTED]]
        total = sum(row[2][figure] for row in devices)
        passive = next(row[2][figure] for row in rows if row[0] == "passives")
        lines += ["", f"Sum of the {len(devices)} device groups' shares: {total:.2f}; passives: {passive:.3f}.", ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Crossings and mismatch records.")
    parser.add_argument("record", choices=("crossings", "mc", "netlist"))
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--tone-samples", type=int, default=20)
    args = parser.parse_args(argv)
    try:
        if args.record == "netlist":
            print(netlist_note())
            return 0
        if args.record == "crossings":
            return crossings(ROOT / "doc/crossings_record.md")
        return mismatch(ROOT / "doc/mc_record.md", args.samples, args.tone_samples)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
