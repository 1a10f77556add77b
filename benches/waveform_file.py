import os

import numpy as np


class MeasurementError(Exception):
    pass


def load_waveforms(path, columns, min_rows):
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise MeasurementError(f"{path} is empty")

    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path} line {number}: not numeric")
    data = np.array(rows, dtype=float).reshape(-1, len(names))

    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} contains NaN or infinite values")
    if len(data) < min_rows:
        raise MeasurementError(f"{path} has {len(data)} rows, at least {min_rows} are needed")
    waves = {name: data[:, names.index(name)] for name in columns}
    if np.any(np.diff(waves["time"]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return waves


def hermite(time, voltage, query):
    # Cubic rather than linear interpolation. A linear interpolant loses about (pi f h)^2 / 3
    # of a tone (0.02 dB at 11 ps steps), which changes with the local step.
    time, unique = np.unique(time, return_index=True)
    voltage = voltage[unique]
    step = np.diff(time)
    slope = np.diff(voltage) / step
    derivative = np.empty_like(voltage)
    derivative[0], derivative[-1] = slope[0], slope[-1]
    derivative[1:-1] = (step[:-1] * slope[1:] + step[1:] * slope[:-1]) / (step[:-1] + step[1:])

    index = np.clip(np.searchsorted(time, query, side="right") - 1, 0, len(step) - 1)
    h = step[index]
    u = (query - time[index]) / h
    return ((2 * u**3 - 3 * u**2 + 1) * voltage[index]
            + (u**3 - 2 * u**2 + u) * h * derivative[index]
            + (-2 * u**3 + 3 * u**2) * voltage[index + 1]
            + (u**3 - u**2) * h * derivative[index + 1])


def waveform_path(path, name):
    if path is not None:
        return path
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasurementError("SIGNOFF_DIR is not set and no --file was given")
    return os.path.join(os.environ["SIGNOFF_DIR"], name)


def check_finite(figures):
    if not all(np.isfinite(value) for value in figures.values()):
        raise MeasurementError("a figure came out non-finite")
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def cycle_stats(time, voltage, freq, t_ref, samples_per_period=64):
    # Each whole period aligned to t_ref is resampled on its own uniform grid, which gives its
    # tone amplitude, its mean and the variance around that mean.
    period = 1 / freq
    first = int(np.ceil((time[0] - t_ref) / period - 1e-9))
    last = int(np.floor((time[-1] - t_ref) / period + 1e-9))
    starts = t_ref + np.arange(first, last) * period
    if len(starts) == 0:
        raise MeasurementError("the run is shorter than one tone period")

    offsets = np.arange(samples_per_period) / samples_per_period
    grid = starts[:, None] + offsets[None, :] * period
    samples = hermite(time, voltage, grid.ravel()).reshape(grid.shape)
    amplitude = 2 * np.abs((samples * np.exp(-2j * np.pi * offsets)).mean(axis=1))
    return starts, amplitude, samples.mean(axis=1), samples.var(axis=1)


def check_step(time, limit, label):
    if np.diff(time).max() > limit:
        raise MeasurementError(f"time step {label} exceeds {limit * 1e12:.3g} ps")
