"""Finger merge tests"""

from __future__ import annotations

import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "scripts"))
from fingers import merge  # noqa: E402


def devices(lines):
    """Map each device line's name to its nets and parameters."""
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0]] = (words[1:words.index(next(w for w in words if "=" in w))], params)
    return found


def test_parallel_fingers_become_one_device():
    print("fingers: merging the case netlist")
    lines, before, after = merge((CASES / "fingers.spice").read_text().splitlines())
    assert (before, after) == (8, 6)
    merged = devices(lines[:lines.index(".ends pair")])

    # two fingers of the same orientation, nets, length and width
    nets, params = merged["X0"]
    assert nets == ["a", "g", "s", "b", "sg13_lv_pmos"]
    assert params["ng"] == "2"
    assert float(params["w"]) == pytest.approx(20e-6)
    assert float(params["ad"]) == pytest.approx(3.8e-12)
    assert float(params["pd"]) == pytest.approx(20.76e-6)
    assert params["l"] == "0.13u"
    assert params["pre_layout"] == "0"

    # swapped source and drain, another width, another length and another type stay apart
    assert merged["X1"][1]["ng"] == "1" and merged["X1"][0][0] == "s"
    assert float(merged["X3"][1]["w"]) == pytest.approx(5e-6)
    assert merged["X4"][1]["l"] == "0.5u"
    assert merged["X5"][0][4] == "sg13_lv_nmos"
    assert "X2" not in merged


def test_other_lines_and_subcircuits_stay():
    print("fingers: checking the lines that are not fingers")
    lines, _, _ = merge((CASES / "fingers.spice").read_text().splitlines())
    assert "X6 a b gnd rppd l=5.8u w=0.5u b=0" in lines
    assert "C0 a gnd 1.5f" in lines
    other = lines[lines.index(".subckt other a gnd"):]
    assert devices(other)["X0"][1]["ng"] == "2"
    assert float(devices(other)["X0"][1]["w"]) == pytest.approx(4e-6)
    assert other.index(".ends other") > other.index(next(line for line in other if line.startswith("X0")))


@pytest.mark.parametrize("bad, reason", [
    ("X9 a g s b sg13_lv_pmos ad=1p pd=4u as=1p ps=4u l=0.13u", "without w"),
    ("X9 a g s b sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u ng=2", "single gate"),
    ("X9 a g s b sg13_lv_pmos ad=1p pd=4u as=1p ps=4x w=2u l=0.13u", "not a number"),
])
def test_garbled_finger_fails(tmp_path, bad, reason):
    print(f"fingers: a garbled finger ({reason})")
    case = tmp_path / "bad.spice"
    case.write_text(f".subckt bad a\n{bad}\n.ends bad\n")
    done = subprocess.run([sys.executable, "scripts/fingers.py", str(case), str(tmp_path / "out.spice")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert reason in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_unclosed_subcircuit_fails(tmp_path):
    print("fingers: a subcircuit without .ends")
    case = tmp_path / "open.spice"
    case.write_text(".subckt open a\nX0 a a 0 0 sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u\n")
    done = subprocess.run([sys.executable, "scripts/fingers.py", str(case), str(tmp_path / "out.spice")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "without .ends" in done.stderr
