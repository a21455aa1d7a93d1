import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(*args, code=0):
    result = subprocess.run([sys.executable, "-m", "measure", *map(str, args)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == code, result.stderr
    return result


def figures(result):
    lines = [line for line in result.stdout.splitlines() if not line.startswith("note:")]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def notes(result):
    return [line for line in result.stdout.splitlines() if line.startswith("note:")]
