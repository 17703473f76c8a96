import math
from pathlib import Path

import pytest

from binwell import dies
from binwell.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "dies"


# SPREAD

def test_spread_of_known_values():
    s = dies.spread([100.0, 110.0, 120.0])
    assert s.mean == pytest.approx(110.0)
    assert s.sigma == pytest.approx(10.0)  # sample sigma, not the population's 8.16
    assert s.margin == pytest.approx(110.0 + 3 * 1.15 * 10.0)
    assert s.worst == 120.0


@pytest.mark.parametrize("values", [[19.1, 19.6, 19.3], [19.6, 19.3, 19.1]])
def test_worst_in_either_order(values):
    assert dies.spread(values).worst == 19.6
    low = dies.spread(values, worst="min")
    assert low.worst == 19.1
    assert low.margin == pytest.approx(low.mean - 3 * 1.15 * low.sigma)


def test_missing_or_single_value_fails():
    with pytest.raises(MeasureError, match="a value is missing"):
        dies.spread([19.1, math.nan, 19.3])
    with pytest.raises(MeasureError, match="a spread needs two"):
        dies.spread([19.1])


# RUN FOLDERS

def test_dies_read_in_seed_order_with_a_missing_crossing():
    found = dies.read_corner(CASES, "slow_cold")
    assert [die.seed for die in found] == [1, 2, 3]
    assert [die.resets for die in found] == [15, 14, 15]
    assert found[0].t15_us == 19.28 and found[2].t_d_ns == 100.0
    assert math.isnan(found[1].t15_us)
    text = dies.report("slow_cold", found)
    assert "t15_us: not given, a value is missing (seeds without a 15th crossing: [2])" in text
    assert "m  14.67" in text and "t_d_ns  130  36.1" in text


def test_garbled_log_fails():
    with pytest.raises(MeasureError, match="unreadable value in 't_d_ns = 10x5'"):
        dies.read_corner(CASES, "typical")


def test_log_without_figures_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("resets = 15\nt_d_ns = 104\n")
    with pytest.raises(MeasureError, match="no t15_us and no reason"):
        dies.read_log(log, 1)
    log.write_text("t15_us = 19.1\n")
    with pytest.raises(MeasureError, match="no resets"):
        dies.read_log(log, 1)
    with pytest.raises(MeasureError, match="cannot read"):
        dies.read_log(tmp_path / "absent.log", 1)


def test_no_dies_of_a_corner_fails():
    with pytest.raises(MeasureError, match="no dies of fast_hot"):
        dies.read_corner(CASES, "fast_hot")
