import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
TIMEOUT_S = 600


class SimulationError(Exception):
    pass


def run(deck, folder, name):
    """Runs one deck in batch mode and returns its 'name = number' lines and its log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {TIMEOUT_S} s")
    log.write_text(done.stdout + done.stderr)

    errors = problems(done.stdout + "\n" + done.stderr)
    if done.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {done.returncode}"
        raise SimulationError(f"{name}: {detail} (see {log})")

    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{name}: {match.group(1)} is not a number: {match.group(2)}")
    return figures


def problems(text):
    """Lines of an ngspice log that void its run.

    ngspice can exit 0 after an error in .control, so its own messages are checked. A singular
    matrix on the first Newton attempt of an operating point is let through only where the
    dynamic gmin stepping that follows it completes, because the solution is then whole.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    found = []
    for index, line in enumerate(lines):
        if not re.search(r"\berror\b|singular matrix|timestep too small", line, re.IGNORECASE):
            continue
        if "no error" in line.lower():
            continue
        if "singular matrix" in line.lower() and lines[index + 1:index + 3] == [
                "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]:
            continue
        found.append(line)
    return found


def read_table(path, columns):
    """Reads a wrdata file with a header line into a dict of column lists."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no sweep")
    names = [name.lower() for name in lines[0]]
    missing = [column for column in columns if column not in names]
    if missing:
        raise SimulationError(f"{path} has no column {', '.join(missing)}")
    try:
        rows = [[float(field) for field in line] for line in lines[1:]]
    except ValueError:
        raise SimulationError(f"{path}: a value is not numeric")
    return {column: [row[names.index(column)] for row in rows] for column in columns}
