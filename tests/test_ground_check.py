"""Substrate tie ground check tests"""

from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

CORE = ROOT / "layout" / "core.py"
CHECK = ROOT / "layout" / "ground_check.py"
PATCH = ROOT / "tests" / "faults" / "cd_ground_by_substrate.patch"
CELLS = ("comla_drv", "comla_out")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is missing")
    return path


def klayout(script, layout_dir):
    """Run a KLayout script from the project root with the kit's PCells and LAYOUT_DIR set."""
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["PDK"] = "ihp-sg13g2"
    env["KLAYOUT_PATH"] = f"{env['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"
    env["LAYOUT_DIR"] = str(layout_dir)
    return subprocess.run([tool("klayout"), "-zz", "-r", str(script)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


def draw(core, layout_dir):
    done = klayout(core, layout_dir)
    assert done.returncode == 0, done.stdout + done.stderr
    for cell in CELLS:
        assert (layout_dir / f"{cell}.gds").is_file(), f"{core} drew no {cell}"


def test_drawn_layout_passes(tmp_path):
    print("ground check: drawing the product layout")
    layout_dir = tmp_path / "layout"
    draw(CORE, layout_dir)

    print("ground check: checking it")
    done = klayout(CHECK, layout_dir)
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
    for cell in CELLS:
        counts = re.search(rf"^{cell}: (\d+) tied nets, (\d+) reach gnd by metal$", done.stdout, re.M)
        assert counts, f"no count line for {cell}"
        assert int(counts.group(1)) > 0 and counts.group(1) == counts.group(2)
    assert done.stdout.rstrip().endswith("ground check: pass")


def test_plate_grounded_by_substrate_fails(tmp_path):
    print("ground check: planting the substrate-only CD ground in a copy of layout/core.py")
    product = hashlib.sha256(CORE.read_bytes()).hexdigest()
    source = tmp_path / "source"
    (source / "layout").mkdir(parents=True)
    shutil.copy(CORE, source / "layout" / "core.py")
    planted = subprocess.run([tool("patch"), "-p1", "--directory", str(source), "--input", str(PATCH)],
                             capture_output=True, text=True, timeout=60)
    assert planted.returncode == 0, planted.stdout + planted.stderr
    assert hashlib.sha256(CORE.read_bytes()).hexdigest() == product

    print("ground check: drawing the planted copy")
    layout_dir = tmp_path / "layout"
    draw(source / "layout" / "core.py", layout_dir)

    print("ground check: checking it")
    done = klayout(CHECK, layout_dir)
    print(done.stdout)
    assert done.returncode != 0
    for cell in CELLS:
        assert re.search(rf"^{cell}: net at \(.+\) reaches gnd only through the substrate$", done.stdout, re.M), \
            f"{cell} not named"
    assert done.stdout.rstrip().endswith("ground check: FAIL")


def test_missing_cell_fails(tmp_path):
    print("ground check: an empty layout folder")
    done = klayout(CHECK, tmp_path)
    print(done.stdout)
    assert done.returncode != 0
    for cell in CELLS:
        assert re.search(rf"^{cell}: missing ", done.stdout, re.M)
