#!/usr/bin/env python3
"""Splits the ss_cold mismatch spread of gain and S11 into the shares of single devices."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("lna_core", "lna_tail", "bias_ref", "en_ctrl", "out_buf")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh", "cap_cmim")
PASSIVES = ("rppd", "rsil", "rhigh", "cap_cmim")
FIGURES = {"gain_db": "ac", "s11_db": "sparam"}
SPREAD = re.compile(r"^(\w+) (\w+)(?: \w+=\S+)* mismatch: (.*)$")  # with any settings
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SIGMA = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER})\(sigma ({NUMBER})\))?")

# GROUPS
# A group keeps the draws of the instances that its patterns match (cell:regex); every other
# device gets mm_ok=0. "all" keeps every draw, "passives" every resistor and MIM. The groups
# after AGGREGATES name one device or one set of matched units each, and the record ranks those.
AGGREGATES = {
    "all": None,
    "passives": "passives",
    "bias_ref_mos": ["bias_ref:X(?!RREF|RSIL|TOP|BOT|CK)"],
    "replicas": ["bias_ref:X(R2[AB]?|RT\\d*|RS|R1|RF)$"],
    "loop": ["bias_ref:X(PA|PB|NA|NB\\d|SU|SD|SI|PB2|PT|PS)$"],
}
DEVICES = {
    "XPA": ["bias_ref:XPA$"],
    "XPB": ["bias_ref:XPB$"],
    "XNA": ["bias_ref:XNA$"],
    "XNB1-8": ["bias_ref:XNB\\d$"],
    "start-up": ["bias_ref:X(SU|SD|SI)$"],
    "XPB2": ["bias_ref:XPB2$"],
    "XPT": ["bias_ref:XPT$"],
    "XPS": ["bias_ref:XPS$"],
    "mode units": ["bias_ref:X(PBM|SBM|PTM|STM|PSM|SSM|PFM|SFM|PBH|SBH|PSH|SSH|PFH|SFH)$"],
    "XR2": ["bias_ref:XR2[AB]?$"],
    "XRT": ["bias_ref:XRT\\d*$"],
    "XRS": ["bias_ref:XRS"],
    "XR1": ["bias_ref:XR1$"],
    "XRF": ["bias_ref:XRF$"],
    "M1": ["lna_core:XM1$"],
    "M2": ["lna_core:XM2$"],
    "M3": ["lna_core:XM3$"],
    "core others": ["lna_core:X(PL|MC|SRH)$"],
    "tail XMT": ["lna_tail:XMT$"],
    "XMF": ["out_buf:XMF$"],
    "XMS": ["out_buf:XMS$"],
    "en_ctrl": ["en_ctrl:X"],
}
GROUPS = {**AGGREGATES, **DEVICES}


class ShareError(Exception):
    """A group whose run printed no mismatch line."""


def keeps(group, cell, name, model):
    if group is None:
        return True
    if group == "passives":
        return model in PASSIVES
    for pattern in group:
        pattern_cell, _, regex = pattern.partition(":")
        if pattern_cell == cell and re.match(regex, name, re.IGNORECASE):
            return True
    return False


def write_cells(group, folder, source):
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        lines = []
        for line in (source / f"{cell}.spice").read_text().splitlines():
            tokens = line.split(";")[0].split()
            model = next((token for token in tokens if token in MODELS), None)
            if line[:1] in "xX" and model and not keeps(group, cell, tokens[0], model):
                body, semicolon, comment = line.partition(";")
                line = f"{body.rstrip()} mm_ok=0 {semicolon}{comment}".rstrip()
            lines.append(line)
        (folder / f"{cell}.spice").write_text("\n".join(lines) + "\n")


def write_config(folder, cells):
    text = (ROOT / "signoff/coldwake.toml").read_text()
    for cell in CELLS:
        text = text.replace(f'schematic = "cells/{cell}.spice"',
                            f'schematic = "{(cells / f"{cell}.spice").relative_to(ROOT)}"')
    path = folder / "mismatch_share.toml"
    path.write_text(text)
    return path


def spread(config, corner, samples, seed, out, cores, extra=()):
    # The schematic alone: mm_ok=0 acts on the copied cells, which an extracted netlist does not read.
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "ac", "sparam", "--corner", corner,
               "--samples", str(samples), "-j", str(cores), "--out", str(out.relative_to(ROOT)),
               "--schematic", *extra]
    if seed is not None:
        command += ["--seed", str(seed)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / "sim.log").write_text(result.stdout + result.stderr)
    found = {}
    for line in result.stdout.splitlines():
        match = SPREAD.match(line)
        if match and match.group(2) == corner:
            # A figure that did not move is printed without a range.
            for name, low, high, sigma in SIGMA.findall(match.group(3)):
                found[name] = (float(low), float(high or low), float(sigma or 0))
    return found


def shares(names, corner, samples, seed, out, cores=3, cells=ROOT / "cells", extra=(), log=print):
    """Sigma of gain and S11 with only each group's draws, and its share of the whole variance."""
    rows = []
    sigma_all = {}
    for name in ["all"] + [name for name in names if name != "all"]:
        folder = out / re.sub(r"\W+", "_", name)
        write_cells(GROUPS[name], folder / "cells", cells)
        config = write_config(folder, folder / "cells")
        found = spread(config, corner, samples, seed, folder / "sim", cores, extra)
        if not all(figure in found for figure in FIGURES):
            raise ShareError(f"{name}: no mismatch line, see {(folder / 'sim.log').relative_to(ROOT)}")
        if name == "all":
            sigma_all = {figure: found[figure][2] for figure in FIGURES}
        share = {figure: (found[figure][2] / sigma_all[figure]) ** 2 for figure in FIGURES}
        rows.append((name, found, share))
        log(f"{name}: " + ", ".join(
            f"{figure} sigma {found[figure][2]:.4g} share {share[figure]:.3f} "
            f"range {found[figure][0]:.3f}..{found[figure][1]:.3f}" for figure in FIGURES))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("groups", nargs="*", help="group names (default: every group)")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--cells", default="cells", help="folder of the cells to copy")
    parser.add_argument("--out", default="build/mismatch_share")
    args = parser.parse_args()
    out = ROOT / args.out
    try:
        rows = shares(args.groups or list(GROUPS), args.corner, args.samples, args.seed, out,
                      cells=ROOT / args.cells, log=lambda text: print(text, flush=True))
    except ShareError as error:
        print(f"mismatch_share: {error}", file=sys.stderr)
        return 1
    (out / "shares.csv").write_text("group," + ",".join(
        f"{figure}_sigma,{figure}_share" for figure in FIGURES) + "\n" + "".join(
        f"{name}," + ",".join(f"{found[figure][2]:.4g},{share[figure]:.4f}" for figure in FIGURES) + "\n"
        for name, found, share in rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
