#!/usr/bin/env python3
"""Writes the layout-loss record: ac gain at 2.44 GHz on the schematics and on the extracted
layout, the share of the coupling MIMs' plates, and the wiring capacitance of the nodes that
cost gain."""
import argparse
import collections
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import records  # noqa: E402

CONFIG = "signoff/coldwake.toml"
CORNERS = ("tt", "ss_cold")
OUTPUT = "doc/layout_loss.md"
OUT = ROOT / "build/loss"
LOSS_MAX_DB = 1.5
MIMS = (("lna_core", "XCC1"), ("out_buf", "XCC3"))  # the coupling MIMs in the signal path
PLATE_NODES = ("g1", "boost", "gf", "d1")  # the nodes that the ac deck's plate capacitors reach
NODES = (("d1", ("lna_core", "out_buf")), ("gf", ("out_buf",)), ("g1", ("lna_core",)),
         ("boost", ("lna_core",)), ("x", ("lna_core",)), ("s1", ("lna_core", "lna_tail")))
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(m5_(-?\d+)_\S+)\s+cap_cmim\b")


class LossError(Exception):
    pass


# CELLS

def mim(cell, name):
    """Top-plate node, bottom-plate node, w and l (um) of a MIM in a schematic."""
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0] == name:
            size = dict(word.split("=") for word in words[4:])
            return words[1], words[2], float(size["w"].rstrip("u")), float(size["l"].rstrip("u"))
    raise LossError(f"{name} is not in cells/{cell}.spice")


def wiring(path, cell):
    """Capacitance of each net of one cell, and of each pair of nets, in fF."""
    totals, pairs = collections.defaultdict(float), collections.defaultdict(float)
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc" and len(words) >= 4:
            value = float(words[3]) * 1e15
            totals[words[1]] += value
            totals[words[2]] += value
            pairs[tuple(sorted(words[1:3]))] += value
    if not totals:
        raise LossError(f"no wiring capacitance of {cell} in {path}")
    return totals, pairs


def plates(sizes):
    """Substrate capacitance (fF) of the top and bottom plate of each MIM, extracted alone."""
    netlist = OUT / "mim_plates.spice"
    netlist.unlink(missing_ok=True)
    env = dict(os.environ, MIM_SIZES=" ".join(f"m{k}:{w:g}:{l:g}" for k, (w, l) in enumerate(sizes)),
               MIM_OUT=str(netlist))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(Path(os.environ["PDK_ROOT"]) / MAGICRC),
                    str(ROOT / "tools/mim_plates.tcl")], env=env, cwd=OUT, stdin=subprocess.DEVNULL,
                   capture_output=True, text=True, timeout=300)
    if not netlist.exists():
        raise LossError("Magic wrote no netlist of the lone MIMs")
    devices, to_substrate = [], collections.defaultdict(float)
    for line in netlist.read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            devices.append((int(match.group(3)), match.group(1), match.group(2)))
        words = line.split()
        if len(words) >= 4 and words[0].startswith("C") and words[2] == "sub":
            to_substrate[words[1]] += float(words[3].rstrip("f"))
    if len(devices) != len(sizes):
        raise LossError(f"{len(devices)} MIMs extracted for {len(sizes)} placed")
    found = []
    for _, top, bottom in sorted(devices):
        if top not in to_substrate or bottom not in to_substrate:
            raise LossError("a lone MIM plate has no substrate capacitance")
        found.append((to_substrate[top], to_substrate[bottom]))
    return found


# RUNS

def gains(extra, folder):
    figures, run = records.simulate(CONFIG, ["ac"], list(CORNERS), OUT / folder,
                                    ["--samples", "0", *extra])
    missing = [corner for corner in CORNERS if "gain_db" not in figures.get(("ac", corner), {})]
    if run.returncode or missing:
        raise LossError(f"ac gave no gain at {', '.join(missing) or 'some corner'} ({folder}):\n"
                        f"{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return {corner: figures[("ac", corner)]["gain_db"] for corner in CORNERS}


def build():
    mims = [(cell, name, *mim(cell, name)) for cell, name in MIMS]
    plate_values = plates([(w, l) for *_, w, l in mims])
    loads = collections.defaultdict(float)
    for (cell, name, top, bottom, w, l), (top_ff, bottom_ff) in zip(mims, plate_values):
        for node, value in ((top, top_ff), (bottom, bottom_ff)):
            if node not in PLATE_NODES:
                raise LossError(f"{name} has a plate on {node}, which the ac deck does not reach")
            loads[node] += value
    schematic = gains(["--schematic"], "schematic")
    settings = [item for node, value in loads.items() for item in ("--at", f"plate_{node}={value * 1e-15:.4g}")]
    with_plates = gains(["--schematic", *settings], "plates")
    extracted = gains([], "extracted")

    cells_spice = OUT / "extracted/spec/ac/tt/cells.spice"
    nets = {cell: wiring(cells_spice, cell) for cell in {cell for _, cells in NODES for cell in cells}}

    lines = ["# Layout-loss record", "",
             records.header("make loss", "the schematic of every block against its extracted layout "
                            "(capacitance), low mode, nominal devices", "tools/layout_loss.py"), "",
             "The loss is the ac bench's gain at 2.44 GHz on the schematics minus that on the extracted "
             f"layouts, held to {LOSS_MAX_DB:g} dB or less at tt and ss_cold. The plates' share is the gain "
             "that the schematics lose when the substrate capacitance of the coupling MIMs' plates is "
             "added to them, and the rest is wiring and the drawn devices.", "",
             "| Corner | Schematic (dB) | Extracted (dB) | Loss (dB) | Plates' share (dB) | Wiring and devices (dB) |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        loss = schematic[corner] - extracted[corner]
        share = schematic[corner] - with_plates[corner]
        verdict = "" if loss <= LOSS_MAX_DB else f" (over {LOSS_MAX_DB:g})"
        lines.append(f"| {corner} | {schematic[corner]:.2f} | {extracted[corner]:.2f} | {loss:.2f}{verdict} | "
                     f"{share:.2f} | {loss - share:.2f} |")
    lines += ["", "Plates of the coupling MIMs, each extracted alone:", "",
              "| MIM | Cell | Top plate | Bottom plate | Size (um) | Top to substrate (fF) | Bottom to substrate (fF) |",
              "|---|---|---|---|---|---|---|"]
    for (cell, name, top, bottom, w, l), (top_ff, bottom_ff) in zip(mims, plate_values):
        lines.append(f"| {name} | {cell} | {top} | {bottom} | {w:g} x {l:g} | {top_ff:.2f} | {bottom_ff:.2f} |")
    lines += ["", "Wiring capacitance of the extracted cells at tt, plates included, with the largest "
              "couplings:", "", "| Node | Cells | Total (fF) | Largest couplings (fF) |", "|---|---|---|---|"]
    for node, cells in NODES:
        total = sum(nets[cell][0].get(node, 0.0) for cell in cells)
        couplings = collections.defaultdict(float)
        for cell in cells:
            for pair, value in nets[cell][1].items():
                if node in pair:
                    couplings[next((n for n in pair if n != node), node)] += value
        top = sorted(couplings.items(), key=lambda item: -item[1])[:3]
        lines.append(f"| {node} | {', '.join(cells)} | {total:.1f} | "
                     + ", ".join(f"{other} {value:.1f}" for other, value in top) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        text = build()
    except (LossError, records.RecordError) as error:
        print(f"layout loss: {error}", file=sys.stderr)
        return 1
    (ROOT / args.output).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
