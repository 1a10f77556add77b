import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "noise.sp"
NF_LINE = re.compile(r"^\s*let\s+nf_db\s*=", re.IGNORECASE)
T0 = 290.0

# The source resistor is noiseless, so the only noise is the series 50 ohm at the circuit
# temperature and F = 1 + T / 290 exactly.
DECK = """nf expression known answer
vsrc src 0 dc 0 ac 1
rs src a 50 noisy=0
rn a out 50
rdc out 0 1e12 noisy=0
.temp {temp_c}
.control
set num_threads=1
noise v(out) vsrc lin 1 2.44e9 2.44e9
setplot noise1
{nf_line}
print nf_db
.endc
.end
"""


def bench_nf_line():
    assert BENCH.is_file(), f"{BENCH} is missing"
    lines = [line.strip() for line in BENCH.read_text().splitlines() if NF_LINE.match(line)]
    assert len(lines) == 1, f"{BENCH} has {len(lines)} 'let nf_db =' lines, exactly one is expected"
    return lines[0]


@pytest.mark.parametrize("temp_c, expected_db", [
    (16.85, 10 * math.log10(2)),
    (126.85, 10 * math.log10(1 + 400 / T0)),
])
def test_nf_expression_known_answer(case_dir, temp_c, expected_db):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = case_dir / "nf_known.sp"
    deck.write_text(DECK.format(temp_c=temp_c, nf_line=bench_nf_line()))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=case_dir,
                            capture_output=True, text=True, timeout=120)
    values = re.findall(r"^nf_db\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and len(values) == 1, result.stdout + result.stderr
    assert float(values[0]) == pytest.approx(expected_db, abs=0.01)
