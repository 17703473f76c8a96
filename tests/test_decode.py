import copy
import json
import math
from pathlib import Path

import pytest

from binwell.decode import (
    CalibrationError,
    Reads,
    calibrate_die,
    decode,
    error_pct,
    load_calibration,
    parse_calibration,
    photocurrent,
    reset_delay,
    residual,
    scale_step_table,
)

CASES = Path(__file__).parent / "cases"

VDDH = 3.3
C_PD = 1e-12
DROP = 0.9  # release level to comparator crossing
T_S = 20.5e-6
T_RR = 0.5e-6
STEP = 0.048
MEM_REF = 1.6
KICK = 0.02
FOLLOWER_VIN = [1.8 + 0.1 * k for k in range(18)]


def follower(vin):
    return 0.85 * (vin - 0.75)


def record(q_th=C_PD * DROP, delays=(110e-9, 110e-9, 110e-9), steps=None):
    return {
        "corner": "typical",
        "source": "schematic",
        "c_pd_f": C_PD,
        "q_th_c": q_th,
        "t_d": [[current, delay] for current, delay in zip((1e-7, 4e-7, 8e-7), delays)],
        "t_s_s": T_S,
        "t_rr_s": T_RR,
        "step_table_v": steps if steps is not None else [STEP * k for k in range(21)],
        "follower_pd": {"vin_v": list(FOLLOWER_VIN), "vout_v": [follower(v) for v in FOLLOWER_VIN]},
        "release_kick_v": KICK,
    }


def expose(i_ph, v_release, t_comparator, t_pulse=50e-9, drop=DROP, scale=1.0):
    """Step through the exposure one reset at a time and return the count and the four column reads. A die
    crosses drop below its release level and has every memory step scaled by scale."""
    time, count = 0.0, 0
    while time + C_PD * drop / i_ph < T_S:
        count += 1
        time += C_PD * drop / i_ph + t_comparator + t_pulse
    assert time < T_S, "sample taken during a reset"
    v_signal = v_release - i_ph * (T_S - time) / C_PD
    v_reference = v_release - i_ph * T_RR / C_PD
    reads = Reads(MEM_REF + STEP * count * scale, MEM_REF, follower(v_signal), follower(v_reference))
    return count, reads


def relative(value, true):
    return abs(value - true) / true


# DECODE

def test_threshold_charge_and_delay_not_double_counted():
    i_ph = 750e-9
    count, reads = expose(i_ph, VDDH - 0.015, t_comparator=60e-9)
    assert count == 15

    result = decode(parse_calibration(record()), *reads)
    assert result.m == 15 and result.flags == ()
    assert relative(result.i_ph, i_ph) < 1e-3

    # charge restored by the switch includes the overshoot during the comparator delay
    restored = C_PD * DROP + i_ph * 60e-9
    doubled = decode(parse_calibration(record(q_th=restored)), *reads)
    assert relative(doubled.i_ph, i_ph) > 0.01


def test_release_kick_cancels_in_the_reference_read():
    i_ph = 10e-9
    v_release = VDDH - 0.020
    count, reads = expose(i_ph, v_release, t_comparator=60e-9)
    assert count == 0

    calibration = parse_calibration(record())
    result = decode(calibration, *reads)
    assert result.m == 0
    assert relative(result.i_ph, i_ph) < 1e-3

    held = decode(calibration, reads[0], reads[1], reads[2], follower(VDDH))
    assert relative(held.i_ph, i_ph) > 0.02


def test_delay_refined_from_first_estimate():
    i_ph = 800e-9
    delays = (130e-9, 110e-9, 90e-9)
    count, reads = expose(i_ph, VDDH - 0.015, t_comparator=40e-9)
    calibration = parse_calibration(record(delays=delays))

    result = decode(calibration, *reads)
    assert relative(result.i_ph, i_ph) < 1e-3

    first = photocurrent(calibration, count, result.dv, delays[1])
    assert relative(first, i_ph) > 0.01


def test_delay_interpolated_in_log_current():
    calibration = parse_calibration(record(delays=(130e-9, 110e-9, 90e-9)))
    assert reset_delay(calibration, 2e-7) == pytest.approx(120e-9, rel=1e-9, abs=0)
    assert reset_delay(calibration, 1e-9) == pytest.approx(130e-9, rel=1e-6, abs=0)
    assert reset_delay(calibration, 5e-6) == pytest.approx(90e-9, rel=1e-6, abs=0)


@pytest.mark.parametrize("current", [-1e-9, 0.0, math.nan, math.inf])
def test_delay_of_a_garbled_current_fails(current):
    with pytest.raises(ValueError, match="no reset delay"):
        reset_delay(parse_calibration(record(delays=(130e-9, 110e-9, 90e-9))), current)


def test_residual_through_inverse_follower():
    calibration = parse_calibration(record())
    result = decode(calibration, MEM_REF, MEM_REF, follower(3.0), follower(3.2))
    assert result.dv == pytest.approx(0.2, rel=1e-9, abs=0)
    assert result.i_ph == pytest.approx(C_PD * 0.2 / (T_S - T_RR), rel=1e-9, abs=0)


# FLAGS

@pytest.mark.parametrize(
    "mem_read, m, flags",
    [
        (STEP * 20, 20, ()),
        (STEP * 20.2, 20, ()),
        (STEP * 20.3, 20, ("over_range",)),
        (STEP * 5, 5, ()),
        (STEP * 5.2, 5, ()),
        (STEP * 5.3, 5, ("off_table",)),
        (STEP * 4.7, 5, ("off_table",)),
        (-STEP * 0.3, 0, ("off_table",)),
    ],
)
def test_memory_read_flags(mem_read, m, flags):
    result = decode(parse_calibration(record()), mem_read, 0.0, follower(3.0), follower(3.2))
    assert (result.m, result.flags) == (m, flags)
    assert math.isnan(result.i_ph) == bool(flags)


def test_off_table_uses_local_step():
    calibration = parse_calibration(record(steps=[0.0, 0.05, 0.08, 0.11]))
    assert decode(calibration, 0.06, 0.0, follower(3.0), follower(3.2)).off_table
    assert decode(calibration, 0.038, 0.0, follower(3.0), follower(3.2)).flags == ()


def test_every_level_exactly_read_is_not_flagged():
    calibration = parse_calibration(record())
    for count, level in enumerate(calibration.step_table_v):
        result = decode(calibration, level, 0.0, follower(3.0), follower(3.2))
        assert (result.m, result.flags) == (count, ())


def test_residual_range_flag():
    calibration = parse_calibration(record())
    low, high = follower(FOLLOWER_VIN[0]), follower(FOLLOWER_VIN[-1])
    assert decode(calibration, 0.0, 0.0, low, high).flags == ()
    for sig, ref in ((low - 0.01, high), (low, high + 0.01)):
        result = decode(calibration, 0.0, 0.0, sig, ref)
        assert result.residual_range and math.isnan(result.i_ph)


def test_swapped_pd_reads_are_flagged():
    count, reads = expose(400e-9, VDDH - 0.015, 60e-9)
    calibration = parse_calibration(record())
    assert decode(calibration, *reads).flags == ()
    swapped = decode(calibration, reads.mem_signal, reads.mem_reference, reads.pd_reference, reads.pd_signal)
    assert swapped.negative_residual and math.isnan(swapped.i_ph)


def test_last_reset_just_before_the_sample_is_not_flagged():
    # the last release comes 0.13 us before the signal sample, so the reference read is the lower one
    count, reads = expose(800e-9, VDDH - 0.015, 68e-9, drop=DROP + 0.024)
    result = decode(parse_calibration(record(q_th=C_PD * (DROP + 0.024), delays=(118e-9,) * 3)), *reads)
    assert result.dv < -0.2
    assert (result.m, result.flags) == (count, ())
    assert relative(result.i_ph, 800e-9) < 1e-3


def test_negative_residual_within_the_kick_decodes():
    calibration = parse_calibration(record())
    inside = decode(calibration, MEM_REF, MEM_REF, follower(3.0), follower(3.0 - 0.9 * KICK))
    assert inside.flags == () and inside.i_ph == pytest.approx(-C_PD * 0.9 * KICK / (T_S - T_RR), rel=1e-6, abs=0)
    beyond = decode(calibration, MEM_REF, MEM_REF, follower(3.0), follower(3.0 - 1.1 * KICK))
    assert beyond.flags == ("negative_residual",)


def test_non_finite_read_fails():
    with pytest.raises(ValueError, match="col_pd_sig"):
        decode(parse_calibration(record()), 0.0, 0.0, math.nan, 2.0)


# SWEEPS

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_error_pct_worst(order):
    decoded = [[101.0, 97.0][k] for k in order]
    true = [100.0, 100.0]
    errors = error_pct(decoded, true)
    assert list(errors.signed_pct) == pytest.approx([[1.0, -3.0][k] for k in order], rel=1e-6, abs=0)
    assert errors.worst_pct == pytest.approx(3.0, rel=1e-6, abs=0)
    assert errors.worst_index == order.index(1)


def test_error_pct_positive_worst_and_flagged_point():
    assert error_pct([103.0, 99.0], [100.0, 100.0]).worst_pct == pytest.approx(3.0, rel=1e-6, abs=0)
    with pytest.raises(ValueError, match="index 1"):
        error_pct([100.0, math.nan], [100.0, 100.0])


def test_step_table_scaled_per_die_about_level_zero():
    calibration = parse_calibration(record(steps=[0.005 + STEP * k for k in range(21)]))
    scaled, factor = scale_step_table(calibration, 15, 0.005 + 15 * 0.0432)
    assert factor == pytest.approx(0.9, rel=1e-6, abs=0)
    assert scaled.step_table_v[0] == pytest.approx(0.005, rel=1e-6, abs=0)
    assert scaled.step_table_v[1] == pytest.approx(0.005 + 0.0432, rel=1e-6, abs=0)
    assert scaled.step_table_v[15] == pytest.approx(0.005 + 15 * 0.0432, rel=1e-6, abs=0)
    with pytest.raises(CalibrationError, match="count 0"):
        scale_step_table(calibration, 0, 0.0)
    with pytest.raises(CalibrationError, match="scales the steps"):
        scale_step_table(calibration, 15, 0.005)


# PER-DIE CALIBRATION

CALIBRATION_CURRENT = 500e-9


@pytest.mark.parametrize("scale, nominal_count", [(0.95, 15), (1.116, 18)])
def test_die_table_from_the_calibration_exposure(scale, nominal_count):
    nominal = parse_calibration(record(delays=(110e-9, 110e-9, 110e-9)))
    count, reads = expose(800e-9, VDDH - 0.015, 60e-9, scale=scale)
    assert count == 16

    # the nominal table miscounts without a flag
    wrong = decode(nominal, *reads)
    assert (wrong.m, wrong.flags) == (nominal_count, ())
    assert relative(wrong.i_ph, 800e-9) > 0.05

    calibration_count, exposure = expose(CALIBRATION_CURRENT, VDDH - 0.015, 60e-9, scale=scale)
    die, fit = calibrate_die(nominal, CALIBRATION_CURRENT, exposure)
    assert (fit.count, calibration_count) == (10, 10)
    assert fit.step_scale == pytest.approx(scale, rel=1e-6, abs=0)
    assert die.step_table_v[10] == pytest.approx(exposure.mem_signal - exposure.mem_reference, rel=1e-6, abs=0)
    result = decode(die, *reads)
    assert (result.m, result.flags) == (16, ())
    assert relative(result.i_ph, 800e-9) < 1e-3


def test_threshold_charge_fit_leaves_the_low_end_alone():
    # a die crossing 24 mV further below its release level, with t_d 8 ns longer
    die_exposure = dict(v_release=VDDH - 0.015, t_comparator=68e-9, drop=DROP + 0.024)
    nominal = parse_calibration(record())
    _, dim = expose(10e-9, **die_exposure)
    _, bright = expose(800e-9, **die_exposure)

    # the old way: one gain from a mid-sweep point
    _, middle = expose(400e-9, **die_exposure)
    gain = 400e-9 / decode(nominal, *middle).i_ph
    assert relative(gain * decode(nominal, *dim).i_ph, 10e-9) > 0.02

    die, fit = calibrate_die(nominal, CALIBRATION_CURRENT, expose(CALIBRATION_CURRENT, **die_exposure)[1])
    assert fit.q_th_c == pytest.approx(C_PD * (DROP + 0.024) + CALIBRATION_CURRENT * 8e-9, rel=1e-6, abs=0)
    assert relative(decode(die, *dim).i_ph, 10e-9) < 1e-3
    assert relative(decode(die, *bright).i_ph, 800e-9) < 5e-3


def test_memory_reads_two_millivolts_off_still_count():
    nominal = parse_calibration(record())
    die, _ = calibrate_die(nominal, CALIBRATION_CURRENT, expose(CALIBRATION_CURRENT, VDDH - 0.015, 60e-9, scale=0.95)[1])
    _, reads = expose(800e-9, VDDH - 0.015, 60e-9, scale=0.95)
    for offset in (-0.002, 0.002):
        result = decode(die, reads.mem_signal + offset, reads.mem_reference - offset, reads.pd_signal, reads.pd_reference)
        assert (result.m, result.flags) == (16, ())


def _calibration_exposure(change):
    _, reads = expose(CALIBRATION_CURRENT, VDDH - 0.015, 60e-9)
    return change(reads)


@pytest.mark.parametrize(
    "current, change, message",
    [
        (CALIBRATION_CURRENT, lambda r: r._replace(pd_signal=r.pd_reference, pd_reference=r.pd_signal), "negative_residual"),
        (CALIBRATION_CURRENT, lambda r: r._replace(pd_signal=0.0), "residual_range"),
        (CALIBRATION_CURRENT, lambda r: r._replace(mem_signal=r.mem_reference), "scales the steps"),
        (CALIBRATION_CURRENT, lambda r: r._replace(mem_signal=math.nan), "not finite"),
        (30e-9, lambda r: r, "count 0 is not a level"),
        (CALIBRATION_CURRENT * 1.05, lambda r: r, "too far from a whole count"),
        (-CALIBRATION_CURRENT, lambda r: r, "not positive"),
        (math.nan, lambda r: r, "not finite"),
    ],
)
def test_garbled_calibration_exposure_fails(current, change, message):
    with pytest.raises(ValueError, match=message):
        calibrate_die(parse_calibration(record()), current, _calibration_exposure(change))


def test_calibration_with_an_implausible_threshold_charge_fails():
    # one count and a residual that leaves 1.28 counts of charge
    reads = Reads(MEM_REF + STEP, MEM_REF, follower(3.0), follower(3.0396))
    with pytest.raises(CalibrationError, match="1.28 of nominal"):
        calibrate_die(parse_calibration(record()), 60e-9, reads)


def test_calibration_count_beyond_the_table_fails():
    nominal = parse_calibration(record(steps=[STEP * k for k in range(8)]))
    with pytest.raises(CalibrationError, match="count 10 is not a level"):
        calibrate_die(nominal, CALIBRATION_CURRENT, _calibration_exposure(lambda r: r))


# CALIBRATION RECORD

def test_typical_record_loads():
    calibration = load_calibration(CASES / "calibration_typical.json")
    assert calibration.corner == "typical"
    assert calibration.c_pd_f == pytest.approx(1.03e-12, rel=1e-6, abs=0)
    assert calibration.t_d[1] == (4e-7, 8e-8)
    assert len(calibration.step_table_v) == 21


@pytest.mark.parametrize(
    "name, message",
    [
        ("no_such_file.json", "cannot read"),
        ("calibration_garbled.json", "not valid JSON"),
        ("calibration_not_increasing.json", "'step_table_v' is not strictly increasing at index 5"),
        ("calibration_missing_field.json", "missing field 'q_th_c'"),
    ],
)
def test_bad_calibration_file(name, message):
    with pytest.raises(CalibrationError, match=message):
        load_calibration(CASES / name)


def _set(path, value):
    def change(data):
        target = data
        for key in path[:-1]:
            target = target[key]
        target[path[-1]] = value
    return change


@pytest.mark.parametrize(
    "change, message",
    [
        (_set(["c_pd_f"], 1.03), "'c_pd_f' .* units"),
        (_set(["t_s_s"], float("nan")), "'t_s_s' is not finite"),
        (_set(["q_th_c"], "9e-13"), "'q_th_c' must be a number"),
        (_set(["t_rr_s"], True), "'t_rr_s' must be a number"),
        (_set(["step_table_v"], []), "'step_table_v' needs at least 2"),
        (_set(["step_table_v", 3], 48.0), r"'step_table_v\[3\]'"),
        (_set(["t_d"], [[1e-7, 9e-8], [4e-7, 8e-8]]), "exactly three"),
        (_set(["t_d", 2, 0], 2e-7), "'t_d' currents are not strictly increasing"),
        (_set(["follower_pd", "vout_v"], [1.0, 2.0]), "differ in length"),
        (_set(["corner"], ""), "'corner'"),
        (_set(["notes"], "extra"), "unknown field 'notes'"),
    ],
)
def test_bad_calibration_field(change, message):
    data = copy.deepcopy(record())
    change(data)
    with pytest.raises(CalibrationError, match=message):
        parse_calibration(data)


def test_non_finite_in_file(tmp_path):
    data = record()
    data["follower_pd"]["vin_v"][4] = float("inf")
    path = tmp_path / "calibration.json"
    path.write_text(json.dumps(data))
    with pytest.raises(CalibrationError, match=r"follower_pd.vin_v\[4\]' is not finite"):
        load_calibration(path)


def test_residual_has_no_offset_term():
    # dV is the two PD reads through the inverse follower and nothing else; a record that carries an offset
    # term is refused
    calibration = parse_calibration(record())
    dv, flags = residual(calibration, follower(3.1), follower(3.3))
    assert flags == () and dv == pytest.approx(0.2, abs=1e-9)
    with_offset = record()
    with_offset["dark_dv_v"] = 0.005
    with pytest.raises(CalibrationError, match="unknown field 'dark_dv_v'"):
        parse_calibration(with_offset)
