import dataclasses
import math

import numpy as np
import pytest

from binwell import channel, decode, runt, sim
from binwell.measure import MeasureError, Table
from synthetic import VDD, loop_run

SCHEDULE = channel.Schedule(exposure=20e-6)
HELD = channel.Schedule(exposure=26e-6, read=False)  # the characterisation's loop, still on past 20 us


def replaced(table, **columns):
    return Table(x=table.x, columns={**table.columns, **columns})


# LOOP END

def test_last_pulse_before_the_fall():
    # crossing 16 comes 0.5 us before EN_LOOP falls, crossing 17 after it with no pulse
    table, truth = loop_run(schedule=SCHEDULE)
    point = runt.loop_end(table, SCHEDULE, VDD, 800e-9, 16)
    assert point.count == 16
    assert point.trip_to_fall == pytest.approx(truth.crossings[15] - SCHEDULE.exposure_end, abs=1e-12)
    assert point.trip_to_fall == pytest.approx(-0.5e-6, abs=1e-12)
    assert point.pulse_to_fall == pytest.approx(-0.44e-6, abs=1e-12)
    assert (point.last_width, point.nominal_width) == pytest.approx((40e-9, 40e-9), abs=1e-12)
    assert (point.glitches, point.runt) == (0, False)
    assert point.reads == channel.reads(table, SCHEDULE)

    after = runt.loop_end(table, SCHEDULE, VDD, 800e-9, 17)
    assert after.count == 16
    assert after.trip_to_fall == pytest.approx(0.725e-6, abs=1e-12)


def test_crossing_just_after_the_fall_has_no_pulse():
    # crossing 17 comes 20 ns after EN_LOOP falls
    current = 0.9e-12 / ((SCHEDULE.exposure + 20e-9 - 16 * 100e-9) / 17)
    table, _ = loop_run(current=current, schedule=SCHEDULE)
    point = runt.loop_end(table, SCHEDULE, VDD, current, 17)
    assert point.count == 16
    assert point.trip_to_fall == pytest.approx(20e-9, abs=1e-11)
    assert point.pulse_to_fall < -1e-6


def test_short_last_pulse_is_a_runt():
    table, truth = loop_run(schedule=SCHEDULE)
    start, end = truth.pulses[-1]
    pulse = table["pulse"].copy()
    pulse[(table.x > start + 12e-9) & (table.x < end + 1e-9)] = 0.0
    point = runt.loop_end(replaced(table, pulse=pulse), SCHEDULE, VDD, 800e-9, 16)
    assert point.last_width == pytest.approx(12e-9, abs=1e-9)
    assert point.nominal_width == pytest.approx(40e-9, abs=1e-12)
    assert point.runt

    # 0.9 of the nominal width is whole
    pulse = table["pulse"].copy()
    pulse[(table.x > start + 36e-9) & (table.x < end + 1e-9)] = 0.0
    assert not runt.loop_end(replaced(table, pulse=pulse), SCHEDULE, VDD, 800e-9, 16).runt


def test_glitch_below_half_is_a_runt():
    table, _ = loop_run(schedule=SCHEDULE)
    glitch = 0.3 * VDD * np.clip(1.0 - np.abs(table.x - SCHEDULE.exposure_end) / 2e-9, 0.0, None)
    point = runt.loop_end(replaced(table, pulse=table["pulse"] + glitch), SCHEDULE, VDD, 800e-9, 16)
    assert (point.count, point.glitches, point.runt) == (16, 1, True)


def test_loop_end_garbled():
    table, _ = loop_run(schedule=SCHEDULE)
    with pytest.raises(MeasureError, match="EN_LOOP does not fall"):
        runt.loop_end(replaced(table, en_loop=np.full_like(table.x, VDD)), SCHEDULE, VDD, 800e-9, 16)
    with pytest.raises(MeasureError, match="no crossing 18"):
        runt.loop_end(table, SCHEDULE, VDD, 800e-9, 18)
    stuck = table["pulse"].copy()
    stuck[table.x > SCHEDULE.exposure_end - 0.3e-6] = VDD
    with pytest.raises(MeasureError, match="cut by the window"):
        runt.loop_end(replaced(table, pulse=stuck), SCHEDULE, VDD, 800e-9, 16)
    with pytest.raises(MeasureError, match="no vector 'col_mem'"):
        runt.loop_end(Table(x=table.x, columns={k: v for k, v in table.columns.items() if k != "col_mem"}),
                      SCHEDULE, VDD, 800e-9, 16)


# THE READ AGAINST THE TABLE

LEVELS = [0.0, 0.068, 0.134, 0.198]  # steps 68, 66, 64 mV


@pytest.mark.parametrize("read, level, distance, quarters", [
    (0.134, 2, 0.0, 0.0),
    (0.150, 2, 0.016, 0.016 / 0.016),  # above, against the 64 mV step
    (0.118, 2, -0.016, 0.016 / 0.0165),  # below, against the 66 mV step
    (0.071, 1, 0.003, 0.003 / 0.0165),
    (0.210, 3, 0.012, 0.012 / 0.016),  # over the top, the last step
    (-0.010, 0, -0.010, 0.010 / 0.017),
])
def test_table_distance_known_answer(read, level, distance, quarters):
    found = runt.table_distance(LEVELS, read)
    assert found[0] == level
    assert found[1:] == pytest.approx((distance, quarters), rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("read", np.linspace(-0.012, 0.21, 223))
def test_table_distance_agrees_with_the_decode(read):
    level, _, quarters = runt.table_distance(LEVELS, read)
    m, flags = decode.match_count(LEVELS, read)
    assert level == m
    assert (quarters > 1.0) == bool(flags)


@pytest.mark.parametrize("levels, read, message", [
    ([0.0], 0.0, "two or more"), ([0.0, 0.068, 0.068], 0.0, "increasing"), ([0.068, 0.0], 0.0, "increasing"),
    (LEVELS, math.nan, "not finite"),
])
def test_table_distance_garbled(levels, read, message):
    with pytest.raises(MeasureError, match=message):
        runt.table_distance(levels, read)


# BRACKETING

def _point(current, count, trip_to_fall):
    return runt.Point(current=current, count=count, trip_to_fall=trip_to_fall, pulse_to_fall=math.nan,
                      last_width=30e-9, nominal_width=30e-9, glitches=0,
                      reads=decode.Reads(0.0, 0.0, 0.0, 0.0))


# 23 ns a nanoampere, the flip between 797.0 and 797.2 nA
POINTS = [_point(current, 16 if current > 797.1e-9 else 15, -23e-9 / 1e-9 * (current - 797.1e-9) - 50e-9)
          for current in (796.0e-9, 797.0e-9, 797.2e-9, 799.0e-9)]


@pytest.mark.parametrize("points", [POINTS, POINTS[::-1]])
def test_trip_line_and_flip_either_order(points):
    line = runt.trip_line(points)
    assert line.slope == pytest.approx(-23e-9 / 1e-9, rel=1e-9, abs=0)
    assert line.current_at(-50e-9) == pytest.approx(797.1e-9, rel=1e-12, abs=0)
    assert line.rms == pytest.approx(0.0, abs=1e-15)
    [(low, high)] = runt.flips(points)
    assert (low.current, high.current) == (797.0e-9, 797.2e-9)
    assert np.ravel(runt.count_changes(points)) == pytest.approx([-47.7e-9, -52.3e-9], abs=1e-15)


def test_jump_of_two_is_no_flip():
    points = [_point(790e-9, 14, 0.0), _point(800e-9, 16, -230e-9)]
    assert runt.flips(points) == []


def test_count_falling_with_current():
    # the crossing, not the current, orders the counts: 15 at -50.0 and -50.9 ns, 16 at -51.0 ns
    points = POINTS + [_point(797.1e-9, 15, -50.0e-9), _point(797.12e-9, 16, -51.0e-9),
                       _point(797.14e-9, 15, -50.9e-9)]
    assert len(runt.flips(points)) == 2
    assert np.ravel(runt.count_changes(points)) == pytest.approx([-50.9e-9, -51.0e-9], abs=1e-15)
    assert np.ravel(runt.count_changes(points[::-1])) == pytest.approx([-50.9e-9, -51.0e-9], abs=1e-15)


def test_trip_line_garbled():
    with pytest.raises(MeasureError, match="two or more currents"):
        runt.trip_line([_point(800e-9, 16, 0.0), _point(800e-9, 16, 1e-9)])
    with pytest.raises(MeasureError, match="does not come earlier"):
        runt.trip_line([_point(800e-9, 16, 0.0), _point(801e-9, 16, 23e-9)])


# PREDICTION FROM A BLOCK RUN

def test_chain_delay():
    table, _ = loop_run(schedule=HELD, delay=55e-9, width=30e-9)
    ramp = channel.loop_events(table, VDD, 800e-9, HELD)
    assert runt.chain_delay(ramp) == pytest.approx(55e-9, abs=1e-12)
    with pytest.raises(MeasureError, match="no reset pulse"):
        runt.chain_delay(dataclasses.replace(ramp, pulses=np.zeros((0, 2))))


@pytest.mark.parametrize("target", [-55e-9, 300e-9, -400e-9])
def test_predicted_current_puts_the_crossing_at_the_target(target):
    table, _ = loop_run(schedule=HELD, delay=55e-9, width=30e-9)
    ramp = channel.loop_events(table, VDD, 800e-9, HELD)
    trip, current, slope = runt.predict(ramp, SCHEDULE, target)
    assert 16 <= trip <= 17 and 770e-9 < current < 830e-9

    # the synthetic loop's dead time does not move with current, so the prediction is exact
    check, _ = loop_run(current=current, schedule=SCHEDULE, delay=55e-9, width=30e-9)
    point = runt.loop_end(check, SCHEDULE, VDD, current, trip)
    assert point.trip_to_fall == pytest.approx(target, abs=2e-12)
    assert slope == pytest.approx(-trip * 0.9e-12 / current ** 2, rel=1e-9, abs=0)
    nearby, _ = loop_run(current=current + 1e-12, schedule=SCHEDULE, delay=55e-9, width=30e-9)
    moved = runt.loop_end(nearby, SCHEDULE, VDD, current + 1e-12, trip).trip_to_fall - point.trip_to_fall
    assert moved == pytest.approx(slope * 1e-12, rel=0.01, abs=0)


def test_prediction_from_a_short_run_fails():
    table, _ = loop_run(schedule=SCHEDULE)
    ramp = channel.loop_events(table, VDD, 800e-9, SCHEDULE)
    with pytest.raises(MeasureError, match="ends before EN_LOOP would fall"):
        runt.predict(ramp, SCHEDULE, 400e-9)


# DECK

@pytest.fixture
def inputs(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text(".subckt pixel PD MEM\nXcounter PD MEM reset_counter\n.ends pixel\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_point_deck_keeps_nine_digits_and_the_copied_levels(inputs):
    levels = runt.pin_levels(inputs)
    assert sorted(path.name for path in levels.iterdir()) == ["channel.spice", "macro.spice"]
    deck = runt.point_deck("point", SCHEDULE, 797.123456e-9, "p1", levels)
    assert ".param iph=7.97123456e-07" in deck.splitlines()
    for level in sim.LEVELS:
        assert f'.include "{levels / (level + ".spice")}"' in deck
        assert str(sim.ROOT / "spice" / (level + ".spice")) not in deck


def test_point_deck_without_the_parameter_fails(inputs, monkeypatch):
    original = channel.channel_deck
    monkeypatch.setattr(channel, "channel_deck", lambda *a, **k: original(*a, **k).replace(".param iph", ".param i_ph"))
    with pytest.raises(sim.SimulationError, match="0 photocurrent parameters"):
        runt.point_deck("point", SCHEDULE, 797e-9, "p1", inputs)


def test_changed_levels(inputs):
    levels = runt.pin_levels(inputs)
    assert runt.changed_levels(levels) == []
    (levels / "channel.spice").write_text("* another channel\n")
    assert runt.changed_levels(levels) == ["spice/channel.spice"]


def test_source_state_names_only_what_the_runs_read(inputs):
    levels = runt.pin_levels(inputs)
    (inputs / "cells.spice").write_text(".subckt pulse_chain A B\n.ends\n")
    state = runt.source_state(inputs / "cells.spice", levels)
    allowed = {"spice/pulse_chain.spice", *(f"spice/{level}.spice" for level in sim.LEVELS)}
    assert set(state["spice_changed"]) <= allowed
    assert state["commit"] == runt.commit()
    (inputs / "cells.spice").write_text(".subckt pulse_chain A C\n.ends\n")
    assert runt.source_state(inputs / "cells.spice", levels)["netlist_sha256"] != state["netlist_sha256"]
