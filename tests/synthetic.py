import dataclasses

import numpy as np

from binwell import channel
from binwell.measure import Table

VDD = 3.3
EDGE = 1e-9  # every synthetic edge, centred on its event


def follower(vin):
    return 0.83 * (np.asarray(vin, dtype=float) - 0.75)


@dataclasses.dataclass
class Truth:
    releases: list  # the exposure's release, then one after each reset
    crossings: list
    pulses: list  # (start, end)
    levels: list  # MEM at level 0 and after each reset


def _square(t, highs, low, high):
    """low, and high inside each (start, end), with edges of EDGE centred on the times."""
    points = [(0.0, low)]
    for start, end in highs:
        points += [(start - EDGE / 2, low), (start + EDGE / 2, high), (end - EDGE / 2, high), (end + EDGE / 2, low)]
    points.append((t[-1] + 1.0, low))
    return np.interp(t, *zip(*points))


def loop_run(current=800e-9, schedule=None, c_pd=1e-12, drop=0.9, delay=60e-9, width=40e-9, first_step=0.068,
             step_fall=0.001, mem_reset=1.6, columns=True, kick=0.0, step=1e-9):
    """The channel's waveforms in one exposure: PD falls at current/c_pd from VDD - kick after each release, the
    comparator fires delay after the crossing of VREF, and a pulse of width recharges PD and pumps one step."""
    schedule = schedule or channel.Schedule(exposure=20e-6, read=False)
    t = np.arange(0.0, schedule.stop + step / 2, step)
    top = VDD - kick
    ramp_time = (top - (VDD - drop)) * c_pd / current

    release, truth = schedule.release, Truth([schedule.release], [], [], [mem_reset])
    while release + ramp_time < schedule.exposure_end:
        crossing = release + ramp_time
        start = crossing + delay
        release = start + width
        truth.crossings.append(crossing)
        if start < schedule.exposure_end:
            truth.pulses.append((start, release))
            truth.releases.append(release)
            truth.levels.append(truth.levels[-1] + first_step - step_fall * (len(truth.levels) - 1))
        else:
            break

    # PD: held at VDD in a reset, falls from top after each release
    pd = np.full_like(t, VDD)
    for index, begin in enumerate(truth.releases):
        end = truth.pulses[index][0] if index < len(truth.pulses) else t[-1] + 1.0
        inside = (t >= begin) & (t < end)
        pd[inside] = top - current * (t[inside] - begin) / c_pd

    resets = [(schedule.reset, schedule.release)] + truth.pulses
    # MEM climbs one step inside each pulse
    points = [(0.0, mem_reset)]
    for (start, end), below, above in zip(truth.pulses, truth.levels, truth.levels[1:]):
        points += [(start, below), (end, above)]
    points.append((t[-1] + 1.0, truth.levels[-1]))
    mem = np.interp(t, *zip(*points))

    columns_on = t >= (schedule.reset - 0.2e-6 if columns else schedule.exposure_end)
    columns = {
        "pd": pd, "vref": np.full_like(t, VDD - drop),
        "col_pd": np.where(columns_on, follower(pd), 0.0), "col_mem": np.where(columns_on, follower(mem), 0.0),
        "mem": mem, "pulse": _square(t, truth.pulses, 0.0, VDD),
        "reset_gate": _square(t, resets, VDD, 0.0), "en_loop": _square(t, [(schedule.release, schedule.exposure_end)], 0.0, VDD),
    }
    return Table(x=t, columns=columns), truth
