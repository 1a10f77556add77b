#!/usr/bin/env python3
"""Writes two-port Touchstone files of coldwake_lna at each corner and mode from signoff sim runs."""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "records/touchstone.toml"
BENCH = "touchstone"
OUT = ROOT / "build/touchstone"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
MODES = {"low": (0, 0), "medium": (1, 0), "high": (1, 1)}  # mode_medium, mode_high
COLUMNS = ("frequency", "s11_re", "s11_im", "s21_re", "s21_im", "s12_re", "s12_im", "s22_re", "s22_im")
START_HZ = 100e6
STOP_HZ = 6e9
POINTS = 591
SPOT_HZ = 2.44e9
Z0 = 50.0


class TouchstoneError(Exception):
    pass


# RUNS

def simulate(corners, mode, folder, schematic=False, jobs=1):
    medium, high = MODES[mode]
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(corners), "--samples", "0",
               "--at", f"mode_medium={medium}", "--at", f"mode_high={high}", "-j", str(jobs), "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    lines = {}
    for line in run.stdout.splitlines():
        match = re.match(rf"^{BENCH} (\w+)(?: [\w.=]+)*: ", line)
        if match:
            lines[match.group(1)] = line
    tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-5:])
    return lines, f"signoff sim exited with {run.returncode}:\n{tail}"


def parse_figures(line):
    figures = {}
    for item in line.partition(": ")[2].split(", "):
        name, _, value = item.partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            raise TouchstoneError(f"run failed: {line}") from None
    for name in ("spot_hz", "s11_db", "s21_db"):
        if not np.isfinite(figures.get(name, np.nan)):
            raise TouchstoneError(f"no finite {name}: {line}")
    if abs(figures["spot_hz"] - SPOT_HZ) > 1e3:
        raise TouchstoneError(f"the spot figures were taken at {figures['spot_hz']:g} Hz: {line}")
    return figures


def run_folder(folder, corner):
    # With --at, signoff names the folder after the corner and the parameters.
    runs = [path for path in (folder / "spec" / BENCH).glob(f"{corner}*")
            if path.name == corner or path.name.startswith(f"{corner}_mode_")]
    if len(runs) != 1:
        raise TouchstoneError(f"{corner}: found {len(runs)} run folders in {folder}")
    return runs[0]


# RUN DETAILS

def conditions(run):
    first = (run / "run.sp").read_text().splitlines()[0]
    return "process " + first.removeprefix("* run at ").strip()


def dc_blocks(run):
    blocks = re.findall(r"^cblock(\d) \S+ \S+ (\S+)", (run / "run.sp").read_text(), re.MULTILINE | re.IGNORECASE)
    if len(blocks) != 2:
        raise TouchstoneError(f"{run}: expected two port DC blocks in run.sp, found {len(blocks)}")
    return "ideal series capacitors, " + " and ".join(f"{value}F at port {port}" for port, value in blocks)


def netlists(run):
    try:
        lines = (run / "cells.spice").read_text().splitlines()
    except OSError as error:
        raise TouchstoneError(f"cannot read {run / 'cells.spice'}: {error.strerror}") from None
    cells = []
    for before, line in zip(lines, lines[1:]):
        if line.lower().startswith(".subckt"):
            kind = "extracted layout" if "extracted" in before.lower() else "schematic"
            cells.append(f"{line.split()[1]} {kind}")
    if not cells:
        raise TouchstoneError(f"{run / 'cells.spice'} holds no cell")
    return ", ".join(cells)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"{head} with uncommitted changes" if dirty else head


# WRITING

def write(run, corner, mode, folder):
    path = run / f"{BENCH}.dat"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TouchstoneError(f"cannot read {path}: {error.strerror}") from None
    if not lines or tuple(name.lower() for name in lines[0].split()) != COLUMNS:
        raise TouchstoneError(f"{path} does not have the columns {' '.join(COLUMNS)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise TouchstoneError(f"{path}: {error}") from None
    if data.shape != (POINTS, len(COLUMNS)):
        raise TouchstoneError(f"{path} has {data.shape[0]} rows of {data.shape[1]}, expected {POINTS} of {len(COLUMNS)}")

    s = np.empty((POINTS, 2, 2), dtype=complex)
    s[:, 0, 0] = data[:, 1] + 1j * data[:, 2]
    s[:, 1, 0] = data[:, 3] + 1j * data[:, 4]
    s[:, 0, 1] = data[:, 5] + 1j * data[:, 6]
    s[:, 1, 1] = data[:, 7] + 1j * data[:, 8]
    medium, high = MODES[mode]
    comments = [
        "coldwake_lna two-port S-parameters, port 1 rf_in, port 2 rf_out without the 150 fF mixer load",
        f"corner: {corner} ({conditions(run)})",
        f"mode: {mode} (mode_medium={medium}, mode_high={high})",
        f"DC blocks: {dc_blocks(run)}",
        f"commit: {commit()}",
        f"netlist: {netlists(run)}",
    ]
    network = skrf.Network(frequency=skrf.Frequency.from_f(data[:, 0], unit="Hz"), s=s, z0=Z0,
                           comments="\n".join(f" {line}" for line in comments))
    network.frequency.unit = "GHz"

    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"coldwake_lna_{corner}_{mode}.s2p"
    network.write_touchstone(str(target), skrf_comment=False)
    return target


# LOADING

def load(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="ISO-8859-1")
    except OSError as error:
        raise TouchstoneError(f"cannot read {path}: {error.strerror}") from None

    # A row that lost fields would shift every later value when skrf reads the numbers as one
    # stream, so rows are counted here first.
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.partition("!")[0].split()
        if fields and not fields[0].startswith("#") and len(fields) != len(COLUMNS):
            raise TouchstoneError(f"{path.name}, line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
    try:
        network = skrf.Network(str(path))
    except Exception as error:  # skrf raises ValueError, IndexError and others for a bad file
        raise TouchstoneError(f"{path.name} is not a readable Touchstone file: {error}") from None

    f = network.f
    if network.nports != 2:
        raise TouchstoneError(f"{path.name} has {network.nports} ports, expected 2")
    if len(f) != POINTS:
        raise TouchstoneError(f"{path.name} has {len(f)} frequency points, expected {POINTS}")
    if not np.isclose(f[0], START_HZ) or not np.isclose(f[-1], STOP_HZ) or np.any(np.diff(f) <= 0):
        raise TouchstoneError(f"{path.name} runs from {f[0]:g} to {f[-1]:g} Hz, expected {START_HZ:g} to {STOP_HZ:g} Hz")
    if not np.all(np.isfinite(network.s)):
        raise TouchstoneError(f"{path.name} holds values that are not finite")
    return network


def spot_db(network):
    index = int(np.argmin(abs(network.f - SPOT_HZ)))
    return network.s_db[index, 0, 0], network.s_db[index, 1, 0]


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Touchstone files of coldwake_lna at each corner and mode.")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--mode", action="append", choices=tuple(MODES))
    parser.add_argument("--schematic", action="store_true", help="simulate every cell from its schematic")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)

    shutil.rmtree(OUT, ignore_errors=True)
    failed = 0
    for mode in args.mode or list(MODES):
        folder = OUT / "runs" / mode
        lines, outcome = simulate(corners, mode, folder, args.schematic, args.jobs)
        for corner in corners:
            try:
                if corner not in lines:
                    raise TouchstoneError(f"{corner} {mode}: no result line, {outcome}")
                figures = parse_figures(lines[corner])
                path = write(run_folder(folder, corner), corner, mode, OUT)
                load(path)
            except TouchstoneError as error:
                print(f"touchstone: {error}", file=sys.stderr)
                failed += 1
                continue
            print(f"{corner} {mode}: s11_db={figures['s11_db']:g}, s21_db={figures['s21_db']:g}, "
                  f"{path.relative_to(ROOT)}", flush=True)
    if failed:
        print(f"touchstone: {failed} run(s) failed", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
