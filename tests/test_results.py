"""Tests of the results table's figure reader"""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import results  # noqa: E402


def test_reads_deck_and_post_figures(tmp_path):
    print("results: figures from run.log and post.log")
    (tmp_path / "run.log").write_text(
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "pdc_w               =  2.643000e-02 from=  3.000000e-09 to=  4.000000e-09\n"
        "vcc_peak_ratio = 1.003000e+00\n"
    )
    (tmp_path / "post.log").write_text("drive.py: 106026 points\ngain_db = 16.04\npout_dbm = -3.9587483\n")
    figures = results.read_figures(tmp_path)
    assert figures == {"pdc_w": pytest.approx(0.02643), "vcc_peak_ratio": pytest.approx(1.003),
                       "gain_db": pytest.approx(16.04), "pout_dbm": pytest.approx(-3.9587483)}


def test_reads_every_figure_past_the_summary_line(tmp_path):
    print("results: a bench with more figures than signoff sim's summary line holds")
    names = [f"figure{index}" for index in range(40)]
    (tmp_path / "post.log").write_text("".join(f"{name} = {index}.5\n" for index, name in enumerate(names)))
    figures = results.read_figures(tmp_path)
    assert list(figures) == names
    assert figures["figure39"] == 39.5


def test_last_value_of_a_name_counts(tmp_path):
    print("results: a name printed twice")
    (tmp_path / "command.log").write_text("settle_ns = 3.0\nsettle_ns = 4.5\n")
    assert results.read_figures(tmp_path) == {"settle_ns": 4.5}


def test_ignores_lines_that_are_not_figures(tmp_path):
    print("results: text, units glued to numbers and bare names")
    (tmp_path / "run.log").write_text("a = 1.5e3x\nnote = none\n = 3\nk_min = 2.65\n")
    assert results.read_figures(tmp_path) == {"k_min": 2.65}


def test_a_folder_without_logs_fails(tmp_path):
    print("results: no log in the run folder")
    with pytest.raises(SystemExit, match="no log"):
        results.read_figures(tmp_path)
