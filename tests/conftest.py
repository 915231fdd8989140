"""Measurement test helpers"""

from __future__ import annotations

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# import measure from the project root
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


# Load make_cases.py by its path because tests/cases is not a package.
def _load_make_cases():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


make_cases = _load_make_cases()

_FIGURE = re.compile(r"([a-z0-9_]+) = (\S+)")


def run_script(name: str, *args) -> subprocess.CompletedProcess:
    """Run measure/NAME.py from the project root, as the sign-off flow does."""
    return subprocess.run(
        [sys.executable, f"measure/{name}.py", *map(str, args)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=300,
    )


def figures(result: subprocess.CompletedProcess) -> dict[str, float]:
    """Parse the figures on stdout, where every line must read 'name = number'."""
    values = {}
    for line in result.stdout.splitlines():
        match = _FIGURE.fullmatch(line)
        assert match, f"stdout line is not 'name = number': {line!r}"
        assert match.group(1) not in values, f"figure printed twice: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def assert_fails(result: subprocess.CompletedProcess, name: str, reason_part: str = "") -> None:
    """Check a non-zero exit with no figure on stdout and a one-line reason on stderr."""
    assert result.returncode != 0, f"{name} accepted bad input:\n{result.stdout}"
    assert result.stdout == "", f"{name} printed figures on failure:\n{result.stdout}"
    last = result.stderr.strip().splitlines()[-1]
    assert last.startswith(f"{name}.py: error: "), result.stderr
    assert reason_part.lower() in last.lower(), f"reason {last!r} lacks {reason_part!r}"


def assert_cases_current(names) -> None:
    """Check that the files in tests/cases match what make_cases.py writes."""
    generated = make_cases.all_files()
    for name in names:
        text = (CASES / name).read_text()
        assert text.splitlines()[0] == make_cases.GENERATED
        assert text == generated[name], f"tests/cases/{name} is stale: run python3 tests/cases/make_cases.py"
