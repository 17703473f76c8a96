"""The crossings table reads every figure, also from a line that signoff abbreviated."""
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "crossings_table", Path(__file__).resolve().parents[1] / "scripts" / "crossings_table.py")
crossings_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings_table)


def test_whole_line_is_read():
    results = crossings_table.parse("count ss_high_cold: resets=16, t15_us=18.52\n")
    assert results == {"count": {"ss_high_cold": {"resets": "16", "t15_us": "18.52"}}}


def test_abbreviated_line_reads_the_run_log(tmp_path):
    run = tmp_path / "support_sleep" / "ff_low_hot"
    run.mkdir(parents=True)
    (run / "run.log").write_text("noise\nvddl_sw_min_ratio = 0.9615\nawake_vddl_na = 721.0\n")
    results = crossings_table.parse("support_sleep ff_low_hot: a=1, b=2 and 11 more\n", tmp_path)
    assert results["support_sleep"]["ff_low_hot"] == {"vddl_sw_min_ratio": "0.9615", "awake_vddl_na": "721.0"}


def test_abbreviated_line_without_its_run_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        crossings_table.parse("support_sleep ff_low_hot: a=1 and 11 more\n", tmp_path)


def test_failed_run_is_kept_as_text():
    results = crossings_table.parse("support_sleep ff_low_hot: ngspice: Timestep too small\n")
    assert results["support_sleep"]["ff_low_hot"] == "ngspice: Timestep too small"


def test_log_without_crossing_lines_fails():
    with pytest.raises(SystemExit):
        crossings_table.parse("count typical: resets=16\n")
