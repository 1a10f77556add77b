#!/usr/bin/env python3
import argparse
import io
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import FixedLocator, FuncFormatter, NullFormatter
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import mode_change  # noqa: E402
import two_tone  # noqa: E402
import wakeup_envelope  # noqa: E402
import records  # noqa: E402
from waveform_file import MeasurementError, hermite, load_waveforms  # noqa: E402

from model.modes import MODES  # noqa: E402

CONFIG = "records/plots.toml"
LIMITS = ROOT / "signoff/coldwake.limits.toml"
PROJECT = ROOT / "signoff/coldwake.toml"
OUT = ROOT / "build/plots"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SLOW_CORNER = "ss_cold"
JOBS = 3
RESULT = re.compile(r"^(\w+) (\w+)((?: [^:]*)?): (.*)$")

# FREQUENCY SWEEPS
BAND = (2.40e9, 2.48e9)
SPOT = 2.44e9
SWEEP_SPAN = (100e6, 10e9)
SWEEP_MIN_ROWS = 100
SPOT_TOLERANCE_DB = 0.05  # sweep curve against the deck's own spot figure
SWEEPS = (  # bench, column and figure, row of the limits file, panel title
    ("sweep_ac", "gain_db", "gain", "Gain, v(rf_out)/v(rf_in)"),
    ("sweep_noise", "nf_db", "nf", "Noise figure"),
    ("sweep_sparam", "s11_db", "s11", "S11"),
)
CORNER_COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
MODE_COLOURS = {"low": "tab:blue", "medium": "tab:orange", "high": "tab:red"}
MODE_CORNERS = {"tt": "-", "ss_hot": "--"}  # line style; ss_hot holds the least NF margin

# TRANSIENTS
WAKE_BAND_DB = 0.5
WAKE_SETTLE_FRACTION = 0.1  # final share of the run taken as settled, as in the post script
WAKE_TOLERANCE_US = 0.01
TONES = (2.435e9, 2.445e9)
SPECTRUM_SPAN = (2.395e9, 2.485e9)
IM3_TOLERANCE_DB = 0.05

# FIGURES
WIDTH_IN = 9.0
DPI = 100
MAX_PNG_BYTES = 100_000
PALETTE_COLOURS = 64
OUTPUTS = {
    "frequency": ROOT / "doc/frequency_response.png",
    "wakeup": ROOT / "doc/wakeup_ss_cold.png",
    "two_tone": ROOT / "doc/two_tone_ss_cold.png",
    "modes": ROOT / "doc/frequency_response_modes.png",
    "mode_change": ROOT / "doc/mode_change_ss_cold.png",
}


class PlotError(Exception):
    pass


# RUNS

def simulate(benches, corners, folder, at=()):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(JOBS), "--out", str(folder.relative_to(ROOT))]
    for setting in at:
        command += ["--at", setting]
    print(" ".join(command), flush=True)
    # The post scripts of wakeup and two_tone call python3, which must be the venv's for numpy.
    env = dict(os.environ, PATH=f"{ROOT / '.venv/bin'}{os.pathsep}{os.environ.get('PATH', '')}")
    run = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)

    figures = {}
    for line in run.stdout.splitlines():
        match = RESULT.match(line)
        if not match or match.group(1) not in benches or match.group(2) not in corners:
            continue
        values = {}
        for item in match.group(4).split(", "):
            name, _, value = item.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                raise PlotError(f"run failed: {line}") from None
        figures[(match.group(1), match.group(2))] = values
    for line in run.stdout.splitlines():
        if line.startswith("row ") and ", met" not in line:
            print(f"plots: note, {line}", file=sys.stderr)

    missing = [f"{bench} {corner}" for bench in benches for corner in corners if (bench, corner) not in figures]
    if missing:
        tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-10:])
        raise PlotError(f"no result from {', '.join(missing)} (signoff sim exited with {run.returncode}):\n{tail}")
    # Exit status 1 with every run present means a row was missed, which the plot shows anyway.
    if run.returncode not in (0, 1):
        raise PlotError(f"signoff sim exited with {run.returncode}:\n{run.stderr.strip()}")
    return figures


def run_folder(folder, bench, corner):
    # A run with --at has the settings in its folder name.
    plain = folder / "spec" / bench / corner
    if plain.is_dir():
        return plain
    found = sorted((folder / "spec" / bench).glob(f"{corner}_*"))
    if len(found) != 1:
        raise PlotError(f"{len(found)} run folders of {bench} at {corner} in {folder.relative_to(ROOT)}")
    return found[0]


def mode_settings(mode):
    medium, high = MODES[mode]
    return [f"mode_medium={medium}", f"mode_high={high}"]


def figure(figures, bench, corner, name):
    value = figures[(bench, corner)].get(name)
    if value is None or not np.isfinite(value):
        raise PlotError(f"{bench} {corner} printed no finite {name}")
    return value


# LOADING

def load_sweep(path, column):
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path.relative_to(ROOT)}: {error.strerror}") from None
    if not lines or [name.lower() for name in lines[0]] != ["frequency", column]:
        raise PlotError(f"{path.relative_to(ROOT)} does not have the columns frequency and {column}")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise PlotError(f"{path.relative_to(ROOT)} holds a line that is not two numbers") from None

    if data.ndim != 2 or len(data) < SWEEP_MIN_ROWS:
        raise PlotError(f"{path.relative_to(ROOT)} has {len(data)} rows, at least {SWEEP_MIN_ROWS} are needed")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path.relative_to(ROOT)} contains NaN or infinite values")
    frequency, value = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path.relative_to(ROOT)}: frequency does not rise")
    if frequency[0] > SWEEP_SPAN[0] * 1.001 or frequency[-1] < SWEEP_SPAN[1] * 0.999:
        raise PlotError(f"{path.relative_to(ROOT)} covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz only")
    return frequency, value


def load_transient(path, columns):
    try:
        return load_waveforms(str(path), columns, 100)
    except MeasurementError as error:
        raise PlotError(str(error)) from None


def at_frequency(frequency, value, query):
    return np.interp(np.log(query), np.log(frequency), value)


# LIMITS AND NOTES

def limits():
    rows = {}
    for spec in tomllib.loads(LIMITS.read_text()).get("spec", []):
        rows[spec["name"]] = spec
    return rows


def drawn_cells():
    return {cell["name"]: cell["layout"] for cell in tomllib.loads(PROJECT.read_text()).get("cell", [])
            if cell.get("layout")}


def run_note(benches):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    # doc/ holds the plots and other generated outputs and nothing that is simulated, so
    # rewriting it does not mark the tree as changed.
    dirty = subprocess.run(["git", "status", "--porcelain", "--", ".", ":(exclude)doc"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    state = f"{commit} with uncommitted changes" if dirty else commit
    return f"Run: {CONFIG} {' '.join(benches)}, commit {state}; netlist {records.netlist_note()}."


def new_figure(height, rows=1):
    fig = Figure(figsize=(WIDTH_IN, height), dpi=DPI)
    return fig, fig.subplots(rows, 1, sharex=True)


def save(fig, note, path):
    fig.text(0.01, 0.005, note, fontsize=7, color="0.35", ha="left", va="bottom")
    buffer = io.BytesIO()
    FigureCanvasAgg(fig).print_png(buffer)

    # A 64-colour palette keeps a three-panel plot near a third of its full-colour size.
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLOURS).save(path, optimize=True)
    size = path.stat().st_size
    print(f"wrote {path.relative_to(ROOT)} ({size // 1000} kB)")
    if size > MAX_PNG_BYTES:
        print(f"plots: note, {path.relative_to(ROOT)} is over {MAX_PNG_BYTES // 1000} kB", file=sys.stderr)


# FREQUENCY RESPONSE

def gigahertz(value, _):
    return f"{value / 1e9:g}"


def frequency_axis(axis, legend):
    axis.set_xlim(*SWEEP_SPAN)
    axis.xaxis.set_major_locator(FixedLocator([0.1e9, 0.2e9, 0.5e9, 1e9, 2.44e9, 5e9, 10e9]))
    axis.xaxis.set_major_formatter(FuncFormatter(gigahertz))
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel(f"Frequency (GHz), band 2.40 to 2.48 GHz shaded{legend}")


def frequency_plot(folder):
    benches = [bench for bench, *_ in SWEEPS]
    figures = simulate(benches, CORNERS, folder, mode_settings("low"))
    rows = limits()
    note = run_note(benches)

    fig, axes = new_figure(9.0, len(SWEEPS))
    for axis, (bench, column, row, title) in zip(axes, SWEEPS):
        for corner in CORNERS:
            frequency, value = load_sweep(run_folder(folder, bench, corner) / f"{bench}.dat", column)
            printed = figure(figures, bench, corner, column)

            # S11 prints its worst in band, the others their value at 2.44 GHz.
            if row == "s11":
                check = at_frequency(frequency, value, np.linspace(*BAND, 9)).max()
                label = f"{corner}: {printed:.1f} dB worst in band"
            else:
                check = at_frequency(frequency, value, SPOT)
                label = f"{corner}: {printed:.2f} dB at 2.44 GHz"
            if abs(check - printed) > SPOT_TOLERANCE_DB:
                raise PlotError(f"{bench} {corner}: the curve reads {check:.3f} dB where the deck printed "
                                f"{printed:.3f} dB")
            axis.semilogx(frequency, value, color=CORNER_COLOURS[corner], linewidth=1.4, label=label)

        spec = rows[row]
        bound = spec.get("min", spec.get("max"))
        kind = "min" if "min" in spec else "max"
        axis.axvspan(*BAND, color="0.85", zorder=0)
        axis.axhline(bound, color="black", linestyle="--", linewidth=1,
                     label=f"limit, {kind} {bound:g} {spec['unit']}")
        axis.set_title(title, fontsize=10, loc="left")
        axis.set_ylabel("dB")
        axis.grid(True, which="both", color="0.9", linewidth=0.6)
        axis.legend(fontsize=7.5, loc="best", framealpha=0.9)

    frequency_axis(axes[-1], "")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    save(fig, note, OUTPUTS["frequency"])


# WAKE-UP

def wakeup_plot(folder, figures):
    waves = load_transient(run_folder(folder, "wakeup", SLOW_CORNER) / "wakeup.dat", wakeup_envelope.COLUMNS)
    t_wake_us = figure(figures, "wakeup", SLOW_CORNER, "t_wake_us")
    try:
        measured = wakeup_envelope.measure(waves, SPOT, WAKE_BAND_DB, WAKE_SETTLE_FRACTION)
    except MeasurementError as error:
        raise PlotError(f"wakeup.dat: {error}") from None
    if abs(measured["t_wake_us"] - t_wake_us) > WAKE_TOLERANCE_US:
        raise PlotError(f"wakeup.dat gives {measured['t_wake_us']:.3f} us, the run printed {t_wake_us:.3f} us")

    # Envelope as the post script takes it, one point a tone period
    time = waves["time"]
    settle_start = time[-1] - WAKE_SETTLE_FRACTION * (time[-1] - time[0])
    try:
        t_edge = wakeup_envelope.enable_edge(time, waves["v(en)"], settle_start)
        starts, amplitude, power = wakeup_envelope.cycle_envelope(time, waves["v(rf_out)"], SPOT, t_edge)
        settled = wakeup_envelope.settled_amplitude(time, waves["v(rf_out)"], starts, amplitude, power,
                                                    settle_start, "rf_out")
    except MeasurementError as error:
        raise PlotError(f"wakeup.dat: {error}") from None

    limit_us = limits()["wake_up"]["max"]
    gain_db = figure(figures, "wakeup", SLOW_CORNER, "gain_db")
    after_us = (starts + 0.5 / SPOT - t_edge) * 1e6
    ratio = 10 ** (WAKE_BAND_DB / 20)
    fig, axis = new_figure(4.2)
    axis.axhspan(settled / ratio * 1e3, settled * ratio * 1e3, color="tab:green", alpha=0.18,
                 label=f"settled ±{WAKE_BAND_DB:g} dB")
    axis.plot(after_us, amplitude * 1e3, color="tab:blue", linewidth=1.2, label="rf_out amplitude")
    axis.axvline(limit_us, color="black", linestyle="--", linewidth=1, label=f"limit, {limit_us:g} us")
    axis.axvline(t_wake_us, color="tab:blue", linestyle=":", linewidth=1,
                 label=f"in band after {t_wake_us:.3f} us")
    axis.set_xlim(after_us[0], after_us[-1])
    axis.set_ylim(0, settled * 1.25e3)
    axis.set_xlabel("Time after the enable edge (us)")
    axis.set_ylabel("Amplitude at 2.44 GHz (mV)")
    axis.set_title(f"Wake-up at {SLOW_CORNER} with a 2.44 GHz tone, settled gain {gain_db:.2f} dB",
                   fontsize=10, loc="left")
    axis.grid(True, color="0.9", linewidth=0.6)
    axis.legend(fontsize=8, loc="lower right", framealpha=0.9)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, run_note(["wakeup"]), OUTPUTS["wakeup"])


# TWO TONES

def two_tone_plot(folder, figures):
    waves = load_transient(run_folder(folder, "two_tone", SLOW_CORNER) / "two_tone.dat", two_tone.COLUMNS)
    im3_dbc = figure(figures, "two_tone", SLOW_CORNER, "im3_dbc")
    iip3_dbm = figure(figures, "two_tone", SLOW_CORNER, "iip3_dbm")
    pin_dbm = figure(figures, "two_tone", SLOW_CORNER, "pin_dbm")

    # The same window and resampling as the post script, whose grid puts every product on a bin
    time = waves["time"]
    window = 1 / two_tone.GRID * np.floor((time[-1] - time[0]) * two_tone.GRID + 1e-6)
    if window < 1 / two_tone.GRID:
        raise PlotError("two_tone.dat holds less than one period of the product grid")
    grid = time[-1] - window + np.arange(two_tone.SAMPLES) * window / two_tone.SAMPLES
    output = hermite(time, waves["v(rf_out)"], grid)
    amplitude = 2 * np.abs(np.fft.rfft(output)) / two_tone.SAMPLES
    bins = np.fft.rfftfreq(two_tone.SAMPLES, window / two_tone.SAMPLES)

    def level(freq):
        return amplitude[int(round(freq * window))]

    low, high = TONES
    fundamentals = [level(freq) for freq in TONES]
    products = [level(freq) for freq in (2 * low - high, 2 * high - low)]
    if min(fundamentals) <= 0 or min(products) <= 0:
        raise PlotError("two_tone.dat: a tone or product is missing from rf_out")
    check = 20 * np.log10(max(products) / np.mean(fundamentals))
    if abs(check - im3_dbc) > IM3_TOLERANCE_DB:
        raise PlotError(f"two_tone.dat gives {check:.3f} dBc, the run printed {im3_dbc:.3f} dBc")

    shown = (bins >= SPECTRUM_SPAN[0]) & (bins <= SPECTRUM_SPAN[1])
    level_dbv = 20 * np.log10(np.maximum(amplitude[shown], 1e-12))
    floor_dbv = level_dbv.min() - 10
    fig, axis = new_figure(4.2)
    axis.vlines(bins[shown] / 1e9, floor_dbv, level_dbv, color="0.55", linewidth=1, label="other bins")
    marks = [("fundamental", TONES, "tab:blue"), ("third order", (2 * low - high, 2 * high - low), "tab:red")]
    for label, tones, colour in marks:
        values = [20 * np.log10(level(freq)) for freq in tones]
        axis.vlines(np.array(tones) / 1e9, floor_dbv, values, color=colour, linewidth=2)
        axis.plot(np.array(tones) / 1e9, values, "o", color=colour, markersize=5, label=label)
        for freq, value in zip(tones, values):
            axis.annotate(f"{value:.1f}", (freq / 1e9, value), textcoords="offset points", xytext=(6, 2),
                          fontsize=8, color=colour)
    axis.set_ylim(floor_dbv, 20 * np.log10(max(fundamentals)) + 10)
    axis.set_xlim(SPECTRUM_SPAN[0] / 1e9, SPECTRUM_SPAN[1] / 1e9)
    axis.set_xlabel("Frequency (GHz), 5 MHz bins")
    axis.set_ylabel("rf_out amplitude (dBV)")
    axis.set_title(f"Two tones at {SLOW_CORNER}, {pin_dbm:.0f} dBm a tone at 2.435 and 2.445 GHz: "
                   f"IM3 {im3_dbc:.1f} dBc, IIP3 {iip3_dbm:.1f} dBm", fontsize=10, loc="left")
    axis.grid(True, axis="y", color="0.9", linewidth=0.6)
    axis.legend(fontsize=8, loc="upper right", framealpha=0.9)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, run_note(["two_tone"]), OUTPUTS["two_tone"])


# MODES

def modes_plot(folder):
    benches = [bench for bench, *_ in SWEEPS]
    corners = list(MODE_CORNERS)
    runs = {mode: (folder / mode, simulate(benches, corners, folder / mode, mode_settings(mode)))
            for mode in MODES}
    rows = limits()

    fig, axes = new_figure(9.0, len(SWEEPS))
    for axis, (bench, column, row, title) in zip(axes, SWEEPS):
        for mode, (mode_folder, figures) in runs.items():
            for corner, style in MODE_CORNERS.items():
                frequency, value = load_sweep(run_folder(mode_folder, bench, corner) / f"{bench}.dat", column)
                printed = figure(figures, bench, corner, column)
                if row == "s11":
                    check = at_frequency(frequency, value, np.linspace(*BAND, 9)).max()
                else:
                    check = at_frequency(frequency, value, SPOT)
                if abs(check - printed) > SPOT_TOLERANCE_DB:
                    raise PlotError(f"{bench} {corner} {mode}: the curve reads {check:.3f} dB where the deck "
                                    f"printed {printed:.3f} dB")
                axis.semilogx(frequency, value, color=MODE_COLOURS[mode], linestyle=style, linewidth=1.3,
                              label=f"{mode}, {corner}: {printed:.2f} dB")
        spec = rows[row]
        bound = spec.get("min", spec.get("max"))
        axis.axvspan(*BAND, color="0.85", zorder=0)
        axis.axhline(bound, color="black", linestyle=":", linewidth=1, label=f"low-mode limit, {bound:g} dB")
        axis.set_title(f"{title}, three modes", fontsize=10, loc="left")
        axis.set_ylabel("dB")
        axis.grid(True, which="both", color="0.9", linewidth=0.6)
        axis.legend(fontsize=7, loc="best", framealpha=0.9, ncol=2)

    frequency_axis(axes[-1], "; tt solid, ss_hot dashed")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    save(fig, run_note(benches), OUTPUTS["modes"])


def mode_change_plot(folder):
    figures = simulate(["mode_change"], [SLOW_CORNER], folder)
    path = run_folder(folder, "mode_change", SLOW_CORNER) / "mode_change.dat"
    waves = load_transient(path, mode_change.COLUMNS)
    try:
        measured = mode_change.measure(waves)
        changes = mode_change.mode_changes(waves)
    except MeasurementError as error:
        raise PlotError(f"mode_change.dat: {error}") from None
    for name, value in measured.items():
        printed = figure(figures, "mode_change", SLOW_CORNER, name)
        if abs(value - printed) > WAKE_TOLERANCE_US:
            raise PlotError(f"mode_change.dat gives {value:.3f} us for {name}, the run printed {printed:.3f} us")

    time = waves["time"]
    start = changes[0][0]
    try:
        starts, amplitude, _ = wakeup_envelope.cycle_envelope(time, waves["v(rf_out)"], SPOT, start)
    except MeasurementError as error:
        raise PlotError(f"mode_change.dat: {error}") from None
    project = {spec["name"]: spec for spec in tomllib.loads(PROJECT.read_text()).get("spec", [])}
    limit_us = max(project[f"mode_change_{name}"]["max"] for name in mode_change.CHANGES)
    fig, axis = new_figure(4.2)
    axis.plot(starts * 1e6, amplitude * 1e3, color="tab:blue", linewidth=1.0, label="rf_out amplitude")
    top = amplitude.max() * 1.3e3
    for edge, stop, before, after in changes:
        name = f"{before}_{after}"
        settle = measured[f"mode_change_{name}_us"]
        axis.axvline(edge * 1e6, color="0.4", linewidth=0.8)
        axis.axvspan(edge * 1e6, (edge + settle * 1e-6) * 1e6, color="tab:orange", alpha=0.25)
        axis.annotate(f"{before} to {after}", (edge * 1e6, top * 0.93), textcoords="offset points",
                      xytext=(3, 0), fontsize=7.5)
    axis.axvspan(0, 0, color="tab:orange", alpha=0.25, label="until within 0.5 dB of settled")
    worst = max(measured.values())
    axis.set_xlim(starts[0] * 1e6, starts[-1] * 1e6)
    axis.set_ylim(0, top)
    axis.set_xlabel("Time (us), mode pin edges marked")
    axis.set_ylabel("Amplitude at 2.44 GHz (mV)")
    axis.set_title(f"Mode changes at {SLOW_CORNER} with a -40 dBm tone: worst {worst:.3f} us against "
                   f"{limit_us:g} us", fontsize=10, loc="left")
    axis.grid(True, color="0.9", linewidth=0.6)
    axis.legend(fontsize=8, loc="lower right", framealpha=0.9)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, run_note(["mode_change"]), OUTPUTS["mode_change"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots of doc/ from signoff sim runs.")
    parser.add_argument("--only", action="append", choices=list(OUTPUTS), help="make this plot alone (repeatable)")
    args = parser.parse_args(argv)
    chosen = args.only or list(OUTPUTS)
    try:
        missing = [layout for layout in drawn_cells().values() if not (ROOT / layout).exists()]
        if missing:
            raise PlotError(f"{', '.join(missing)} missing, run make layout first")
        OUT.mkdir(parents=True, exist_ok=True)
        if "frequency" in chosen:
            frequency_plot(OUT / "sweeps")
        if "modes" in chosen:
            modes_plot(OUT / "modes")
        if "mode_change" in chosen:
            mode_change_plot(OUT / "mode_change")
        transients = [name for name in ("wakeup", "two_tone") if name in chosen]
        if transients:
            folder = OUT / SLOW_CORNER
            figures = simulate(transients, [SLOW_CORNER], folder, mode_settings("low"))
            if "wakeup" in transients:
                wakeup_plot(folder, figures)
            if "two_tone" in transients:
                two_tone_plot(folder, figures)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
