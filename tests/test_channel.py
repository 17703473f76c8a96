import dataclasses
import json

import numpy as np
import pytest

from binwell import channel, decode
from binwell.measure import MeasureError, Table
from synthetic import VDD, follower, loop_run

SCHEDULE = channel.Schedule(exposure=20e-6, read=False)


# LOOP EVENTS

def test_loop_events_known_answer():
    table, truth = loop_run(current=800e-9, c_pd=1e-12, drop=0.9, delay=60e-9, width=40e-9)
    ramp = channel.loop_events(table, VDD, 800e-9, SCHEDULE)
    assert len(ramp.crossings) == 16 and len(ramp.pulses) == 16
    assert list(ramp.crossings) == pytest.approx(truth.crossings, abs=1e-12)
    assert list(ramp.releases) == pytest.approx(truth.releases, abs=1e-12)
    assert ramp.q_th == pytest.approx(0.9e-12, rel=1e-6, abs=0)
    assert ramp.t_d == pytest.approx(100e-9, rel=1e-6, abs=0)
    assert ramp.c_pd == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert ramp.pulses[:, 1] - ramp.pulses[:, 0] == pytest.approx(np.full(16, 40e-9), abs=1e-12)


def test_loop_events_at_another_slope():
    table, _ = loop_run(current=400e-9, c_pd=1.2e-12, drop=0.8, delay=90e-9, width=30e-9)
    ramp = channel.loop_events(table, VDD, 400e-9, SCHEDULE)
    assert ramp.q_th == pytest.approx(1.2e-12 * 0.8, rel=1e-6, abs=0)
    assert ramp.t_d == pytest.approx(120e-9, rel=1e-6, abs=0)
    assert ramp.c_pd == pytest.approx(1.2e-12, rel=1e-6, abs=0)


def test_loop_events_counts_pulse_cut_by_the_exposure_end():
    # the last pulse starts 10 ns before EN_LOOP falls and ends after it
    schedule = channel.Schedule(exposure=20e-6, read=False)
    current = 0.9e-12 / ((schedule.exposure - 70e-9 - 15 * 100e-9) / 16)
    table, truth = loop_run(current=current, schedule=schedule)
    ramp = channel.loop_events(table, VDD, current, schedule)
    assert truth.pulses[-1][0] < schedule.exposure_end < truth.pulses[-1][1]
    assert len(ramp.pulses) == len(truth.pulses) == 16
    assert ramp.pulses[-1] == pytest.approx(truth.pulses[-1], abs=1e-12)


def test_loop_events_open_pulse_fails():
    table, _ = loop_run()
    stuck = table.columns["pulse"].copy()
    stuck[table.x > 20e-6] = VDD
    table = Table(x=table.x, columns={**table.columns, "pulse": stuck})
    with pytest.raises(MeasureError, match="no start or no end"):
        channel.loop_events(table, VDD, 800e-9, SCHEDULE)


def test_loop_events_without_crossing_fails():
    table, _ = loop_run(current=10e-9)
    with pytest.raises(MeasureError, match="no release or no crossing"):
        channel.loop_events(table, VDD, 10e-9, SCHEDULE)


def test_loop_events_late_release_fails():
    table, _ = loop_run()
    late = dataclasses.replace(SCHEDULE, reset=SCHEDULE.reset - 0.2e-6)
    with pytest.raises(MeasureError, match="first release"):
        channel.loop_events(table, VDD, 800e-9, late)


# MEMORY LEVELS

def test_memory_levels_and_steps():
    table, truth = loop_run()
    ramp = channel.loop_events(table, VDD, 800e-9, SCHEDULE)
    levels = channel.memory_levels(table, ramp, SCHEDULE)
    assert list(levels) == pytest.approx(truth.levels, abs=1e-9)
    assert list(np.diff(levels)[[0, -1]]) == pytest.approx([0.068, 0.053], rel=1e-6, abs=0)
    before = channel.step_levels(table, ramp, "mem")
    assert list(before) == pytest.approx(truth.levels[:16], abs=1e-9)


def test_memory_levels_drop_a_crossing_without_a_pulse():
    # the 17th crossing comes 30 ns before EN_LOOP falls, too late for its pulse
    schedule = channel.Schedule(exposure=20e-6, read=False)
    current = 0.9e-12 / ((schedule.exposure - 30e-9 - 16 * 100e-9) / 17)
    table, truth = loop_run(current=current, schedule=schedule)
    ramp = channel.loop_events(table, VDD, current, schedule)
    assert (len(ramp.crossings), len(ramp.pulses)) == (17, 16)
    assert len(channel.memory_levels(table, ramp, schedule)) == 17


def test_memory_levels_with_more_pulses_than_crossings_fail():
    table, _ = loop_run()
    ramp = channel.loop_events(table, VDD, 800e-9, SCHEDULE)
    ramp = dataclasses.replace(ramp, crossings=ramp.crossings[:-2])
    with pytest.raises(MeasureError, match="16 reset pulses but only 14 crossings"):
        channel.memory_levels(table, ramp, SCHEDULE)


# FOLLOWER TRANSFERS

def test_sweep_transfer_keeps_the_rising_part():
    vin = np.linspace(3.35, 0.9, 5000)  # PD falls in time
    vout = np.clip(0.85 * (vin - 0.75), 0.3, 2.1)
    grid, out = channel.sweep_transfer(vin, vout)
    assert np.all(np.diff(grid) > 0) and np.all(np.diff(out) > 0)
    assert grid[0] == pytest.approx(0.3 / 0.85 + 0.75, abs=0.03)
    assert grid[-1] == pytest.approx(2.1 / 0.85 + 0.75, abs=0.03)
    assert out == pytest.approx(np.clip(0.85 * (grid - 0.75), 0.3, 2.1), abs=1e-6)


@pytest.mark.parametrize(
    "vin, vout, message",
    [
        (np.r_[np.linspace(3.3, 2.0, 50), np.linspace(2.1, 0.9, 50)], None, "one way"),
        (np.linspace(3.3, 0.9, 100), np.full(100, 1.0), "never rises"),
        (np.linspace(3.3, 0.9, 100), np.clip(np.linspace(2.0, 0.0, 100), 1.0, 1.05), "only"),
        (np.r_[np.linspace(3.3, 0.9, 99), np.nan], None, "non-finite"),
        (np.linspace(3.3, 0.9, 100), np.linspace(2.0, 0.0, 99), "matching"),
    ],
)
def test_sweep_transfer_garbled(vin, vout, message):
    if vout is None:
        vout = follower(vin)
    with pytest.raises(MeasureError, match=message):
        channel.sweep_transfer(vin, vout)


def test_memory_transfer_from_a_staircase():
    schedule = channel.Schedule(exposure=20e-6, columns_always=True, read=False)
    table, truth = loop_run(schedule=schedule)
    ramp = channel.loop_events(table, VDD, 800e-9, schedule)
    vin, vout = channel.memory_transfer(table, ramp, schedule)
    assert list(vin) == pytest.approx(truth.levels, abs=1e-9)
    assert list(vout) == pytest.approx(list(follower(truth.levels)), abs=1e-9)


def test_memory_transfer_stops_where_the_column_stops_rising():
    schedule = channel.Schedule(exposure=20e-6, columns_always=True, read=False)
    table, truth = loop_run(schedule=schedule)
    clipped = np.minimum(table.columns["col_mem"], follower(truth.levels[10]))
    table = Table(x=table.x, columns={**table.columns, "col_mem": clipped})
    ramp = channel.loop_events(table, VDD, 800e-9, schedule)
    vin, _ = channel.memory_transfer(table, ramp, schedule)
    assert list(vin) == pytest.approx(truth.levels[:11], abs=1e-9)


def test_memory_transfer_with_a_dead_pump_fails():
    schedule = channel.Schedule(exposure=20e-6, columns_always=True, read=False)
    table, _ = loop_run(schedule=schedule, first_step=0.0, step_fall=0.0)
    ramp = channel.loop_events(table, VDD, 800e-9, schedule)
    with pytest.raises(MeasureError, match="only 1 levels"):
        channel.memory_transfer(table, ramp, schedule)


def test_map_levels():
    transfer = (np.array([1.6, 1.7, 2.0, 2.6]), follower([1.6, 1.7, 2.0, 2.6]))
    levels = [1.6, 1.65, 2.3, 2.6, 1.595, 2.608]
    assert channel.map_levels(levels, transfer) == pytest.approx(follower(levels), abs=1e-12)
    for outside in (1.58, 2.62):
        with pytest.raises(MeasureError, match="outside the follower transfer"):
            channel.map_levels([2.0, outside], transfer)
    with pytest.raises(MeasureError, match="not finite"):
        channel.map_levels([2.0, np.nan], transfer)


# SETTLED PD FOLLOWER

def test_rising_transfer_sorts_a_downward_sweep():
    vin = np.linspace(3.5, 0.9, 27)
    vin_sorted, vout = channel.rising_transfer(vin, 0.85 * vin - 0.8)
    assert vin_sorted[0] == pytest.approx(0.9) and vin_sorted[-1] == pytest.approx(3.5)
    assert vout == pytest.approx(0.85 * vin_sorted - 0.8)


@pytest.mark.parametrize("vin, vout, message", [
    (np.linspace(0.9, 3.5, 27), np.full(27, 1.5), "does not rise"),
    (np.linspace(0.9, 3.5, 5), np.linspace(0.1, 2.7, 5), "does not rise"),
    (np.linspace(0.9, 3.5, 27), np.linspace(0.1, 2.7, 26), "matching"),
])
def test_rising_transfer_garbled(vin, vout, message):
    with pytest.raises(MeasureError, match=message):
        channel.rising_transfer(vin, vout)


def _read_at(schedule, pd, col_pd):
    t = np.linspace(0.0, schedule.stop, 4001)
    return Table(x=t, columns={"pd": pd(t), "col_pd": col_pd(t)})


@pytest.mark.parametrize("offset", [-0.004, 0.0015])
def test_column_settling_known_answer(offset):
    # PD ramps through the read, and COL_PD sits offset from the settled transfer (gain 0.85) at each instant
    schedule = channel.Schedule(exposure=20e-6)
    transfer = (np.linspace(0.9, 3.5, 53), 0.85 * np.linspace(0.9, 3.5, 53) - 0.8)
    pd = lambda t: 3.3 - 0.01e6 * t  # noqa: E731
    table = _read_at(schedule, pd, lambda t: 0.85 * pd(t) - 0.8 + offset)
    assert channel.column_settling(table, schedule.sample_signal, transfer) == pytest.approx(offset, abs=1e-9)


def test_column_settling_takes_pd_at_the_sample():
    # a read taken at the wrong instant of a moving PD shows up as a settling error
    schedule = channel.Schedule(exposure=20e-6)
    transfer = (np.linspace(0.9, 3.5, 53), 0.85 * np.linspace(0.9, 3.5, 53) - 0.8)
    pd = lambda t: 3.3 - 0.01e6 * t  # noqa: E731
    late = lambda t: 0.85 * pd(t + 0.5e-6) - 0.8  # noqa: E731
    table = _read_at(schedule, pd, late)
    assert channel.column_settling(table, schedule.sample_signal, transfer) == pytest.approx(-0.85 * 0.005, rel=1e-6)


def test_column_settling_outside_the_transfer_fails():
    schedule = channel.Schedule(exposure=20e-6)
    transfer = (np.linspace(2.0, 3.5, 31), np.linspace(1.0, 2.3, 31))
    table = _read_at(schedule, lambda t: np.full_like(t, 1.8), lambda t: np.full_like(t, 0.9))
    with pytest.raises(MeasureError, match="outside the settled transfer"):
        channel.column_settling(table, schedule.sample_signal, transfer)
    with pytest.raises(MeasureError, match="no vector 'col_pd'"):
        channel.column_settling(Table(x=table.x, columns={"pd": np.full_like(table.x, 3.0)}), schedule.sample_signal,
                                transfer)


# READS AND CALIBRATION

def test_reads_at_the_two_samples():
    schedule = channel.Schedule(exposure=20e-6)
    t = np.linspace(0.0, schedule.stop, 4001)

    def at_samples(signal, reference):
        return np.where(t < (schedule.sample_signal + schedule.sample_reference) / 2, signal, reference)

    table = Table(x=t, columns={"col_mem": at_samples(1.1, 0.7), "col_pd": at_samples(1.5, 2.0)})
    reads = channel.reads(table, schedule)
    assert reads == decode.Reads(mem_signal=1.1, mem_reference=0.7, pd_signal=1.5, pd_reference=2.0)


def test_release_kick():
    schedule = channel.Schedule(exposure=20e-6)
    t = np.linspace(0.0, schedule.stop, 1001)
    table = Table(x=t, columns={"pd": np.full_like(t, VDD - 0.015)})
    assert channel.release_kick(table, schedule, VDD) == pytest.approx(0.015, rel=1e-6, abs=0)


def _ramp(current, c_pd, q_th, t_d):
    return channel.Ramp(current, np.array([]), np.array([]), np.zeros((0, 2)), c_pd, q_th, t_d)


def test_calibration_record_known_answer(tmp_path):
    runs = {800e-9: _ramp(800e-9, 1.03e-12, 0.93e-12, 90e-9), 100e-9: _ramp(100e-9, 1.01e-12, 0.91e-12, 120e-9),
            400e-9: _ramp(400e-9, 1.02e-12, 0.92e-12, 100e-9)}
    follower_pd = (np.array([2.0, 2.5, 3.0, 3.4]), np.array([1.0, 1.5, 2.0, 2.4]))  # out = in - 1
    dark = decode.Reads(mem_signal=1.003, mem_reference=1.0, pd_signal=1.495, pd_reference=1.5)
    record = channel.calibration_record("typical", tmp_path, runs, follower_pd, [0.0, 0.05, 0.1], dark, 0.012)

    assert (record["c_pd_f"], record["q_th_c"]) == (1.02e-12, 0.92e-12)
    assert record["t_d"] == [[100e-9, 120e-9], [400e-9, 100e-9], [800e-9, 90e-9]]
    assert record["step_table_v"] == pytest.approx([0.003, 0.053, 0.103], rel=1e-6, abs=0)
    assert "dark_dv_v" not in record
    assert record["release_kick_v"] == 0.012
    calibration = decode.load_calibration(tmp_path / "calibration.json")
    assert calibration.follower_vin_v == (2.0, 2.5, 3.0, 3.4)
    assert json.loads((tmp_path / "calibration.json").read_text()) == record
    assert record["source"] == "schematic"
    extracted = channel.calibration_record("typical", tmp_path, runs, follower_pd, [0.0, 0.05, 0.1], dark, 0.012,
                                           "extracted pixel")
    assert extracted["source"] == "extracted pixel"
