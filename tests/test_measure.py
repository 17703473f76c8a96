import math
from pathlib import Path

import numpy as np
import pytest

from binwell.measure import (
    MeasureError,
    capacitance,
    crossing,
    crossings,
    level_after,
    next_after,
    pulses,
    read_wrdata,
    reset_delays,
    settling_error,
    step_levels,
    threshold_charge,
    value_at,
    window_max,
    window_min,
)

CASES = Path(__file__).parent / "cases"

# 1 MHz sine over three periods
SINE_T = np.linspace(0.0, 3e-6, 1001)
SINE_V = np.sin(2 * np.pi * 1e6 * SINE_T)


# WRDATA

def test_wrdata_with_header():
    table = read_wrdata(CASES / "ramp.wrdata")
    assert list(table.columns) == ["v(pd)", "v(rst)"]
    assert table.x[-1] == pytest.approx(4e-6, rel=1e-6, abs=0)
    assert table["v(pd)"][2] == pytest.approx(3.1, rel=1e-6, abs=0)
    assert table["v(rst)"][2] == 0.0


def test_wrdata_without_header(tmp_path):
    path = tmp_path / "plain.wrdata"
    path.write_text(" 0 1 2\n 1e-9 1.5 2.5\n")
    table = read_wrdata(path, names=["a", "b"], single_scale=True)
    assert list(table["b"]) == [2.0, 2.5]


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("  \n\n", "empty"),
        (" time v(pd)\n", "no data"),
        (" 0 1 0\n 1 2 1\n", "cannot be time/value pairs"),
        (" 0 1 0 5\n 1 2 2 6\n", "scale column 3 differs"),
        (" 0 nan\n 1 2\n", "non-finite"),
    ],
)
def test_wrdata_bad_content(tmp_path, text, message):
    path = tmp_path / "bad.wrdata"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


@pytest.mark.parametrize(
    "name, message",
    [("garbled.wrdata", r"garbled.wrdata:2: non-numeric"), ("ragged.wrdata", r"ragged.wrdata:3: ragged row"), ("missing.wrdata", "cannot read")],
)
def test_wrdata_bad_file(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


# CROSSINGS

def test_sine_crossings():
    rising = crossings(SINE_T, SINE_V, 0.5, "rising")
    falling = crossings(SINE_T, SINE_V, 0.5, "falling")
    assert rising == pytest.approx([(n + 1 / 12) * 1e-6 for n in range(3)], abs=1e-11)
    assert falling == pytest.approx([(n + 5 / 12) * 1e-6 for n in range(3)], abs=1e-11)
    assert len(crossings(SINE_T, SINE_V, 0.5, "either")) == 6
    assert crossing(SINE_T, SINE_V, 0.5, "falling", n=2) == pytest.approx(17 / 12 * 1e-6, abs=1e-11)
    assert crossing(SINE_T, SINE_V, -0.5, "falling", after=1e-6) == pytest.approx(19 / 12 * 1e-6, abs=1e-11)


def test_missing_crossing_fails():
    with pytest.raises(MeasureError, match="rising crossing 4"):
        crossing(SINE_T, SINE_V, 0.5, "rising", n=4)
    with pytest.raises(MeasureError, match="edge must be"):
        crossings(SINE_T, SINE_V, 0.5, "up")


def test_touching_the_level_gives_a_rise_and_a_fall():
    t = [0.0, 1.0, 2.0]
    v = [0.0, 1.0, 0.0]
    assert list(crossings(t, v, 1.0, "rising")) == [1.0]
    assert list(crossings(t, v, 1.0, "falling")) == [1.0]


def test_value_at():
    assert value_at(SINE_T, SINE_V, 0.25e-6) == pytest.approx(1.0, abs=1e-4)
    with pytest.raises(MeasureError, match="outside"):
        value_at(SINE_T, SINE_V, 4e-6)


# PULSES AND LEVELS

def test_pulses_open_at_both_ends():
    t = np.arange(0.0, 11.0)
    v = np.array([1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 1], dtype=float)
    edges = pulses(t, v, 0.5)
    assert edges.shape == (3, 2)
    assert math.isnan(edges[0, 0]) and edges[0, 1] == 1.5
    assert list(edges[1]) == [3.5, 5.5]
    assert edges[2, 0] == 7.5 and math.isnan(edges[2, 1])


def test_step_levels_after_edges():
    t = np.linspace(0.0, 4e-6, 4001)
    v = 1.6 - 0.05 * np.floor(t / 1e-6)
    levels = step_levels(t, v, [1e-6, 2e-6, 3e-6], delay=0.2e-6, span=0.5e-6)
    assert list(np.diff(levels)) == pytest.approx([-0.05, -0.05], rel=1e-6, abs=0)
    assert levels[0] == pytest.approx(1.55, rel=1e-6, abs=0)
    assert level_after(t, v, 2e-6, 0.1e-6) == pytest.approx(1.5, rel=1e-6, abs=0)


@pytest.mark.parametrize("slope, low_at", [(-1.0, 3.0), (1.0, 1.0)])
def test_window_min_at_either_end(slope, low_at):
    t = np.linspace(0.0, 4.0, 5)
    v = slope * t
    low, when = window_min(t, v, 1.0, 3.0)
    assert (low, when) == (pytest.approx(slope * low_at, rel=1e-6, abs=0), pytest.approx(low_at, rel=1e-6, abs=0))
    high, when = window_max(t, v, 1.0, 3.0)
    assert when == pytest.approx(4.0 - low_at, rel=1e-6, abs=0)


def test_window_min_between_samples_and_dip():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [3.3, 3.1, 3.25, 3.3]
    assert window_min(t, v, 0.5, 2.5) == (pytest.approx(3.1, rel=1e-6, abs=0), pytest.approx(1.0, rel=1e-6, abs=0))
    assert window_min(t, v, 1.5, 2.5)[0] == pytest.approx(3.175, rel=1e-6, abs=0)


def test_settling_error():
    tau = 10e-9
    t = np.linspace(0.0, 400e-9, 40001)
    v = 1.0 - np.exp(-t / tau)
    assert settling_error(t, v, 50e-9, 400e-9) == pytest.approx(-math.exp(-5), rel=1e-3, abs=0)


# PIXEL FIGURES

def test_capacitance_from_known_current():
    t = np.linspace(0.0, 5e-6, 51)
    v = 3.28 - 100e-9 * t / 1e-12
    assert capacitance(100e-9, t, v, 1e-6, 3e-6) == pytest.approx(1e-12, rel=1e-9, abs=0)
    with pytest.raises(MeasureError, match="positive"):
        capacitance(100e-9, t, v[::-1], 1e-6, 3e-6)


def test_threshold_charge():
    assert threshold_charge(1e-12, 3.285, 2.385) == pytest.approx(0.9e-12, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        threshold_charge(1e-12, 2.385, 3.285)


def test_reset_delays_from_sawtooth():
    # PD falls at 1 V/us from 3.3 V, trips at 2.4 V, and is released 110 ns later
    t = [0.0, 0.9e-6, 1.01e-6, 1.011e-6, 1.911e-6, 2.021e-6, 2.022e-6, 2.5e-6]
    v = [3.3, 2.4, 2.29, 3.3, 2.4, 2.29, 3.3, 2.822]
    releases = [1.0105e-6, 2.0215e-6]
    delays = reset_delays(t, v, 2.4, releases)
    assert list(delays) == pytest.approx([0.1105e-6, 0.1105e-6], rel=1e-6, abs=0)
    assert next_after(releases[::-1], 1.0e-6) == 1.0105e-6
    with pytest.raises(MeasureError, match="no event"):
        next_after(releases, 2.1e-6)
