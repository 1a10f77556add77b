import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_script(script, *args, env_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    return subprocess.run([sys.executable, str(script), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


# FILE DAMAGE

def replace_line(number, text):
    def damage(path):
        lines = path.read_text().splitlines(keepends=True)
        lines[number] = text
        path.write_text("".join(lines))
    return damage


def insert_nan(number):
    def damage(path):
        lines = path.read_text().splitlines(keepends=True)
        fields = lines[number].split()
        fields[1] = "nan"
        lines[number] = "  ".join(fields) + "\n"
        path.write_text("".join(lines))
    return damage
