import sys
from concurrent.futures import ThreadPoolExecutor

from binwell import channel, figures, measure, sim
from binwell.measure import MeasureError

IPH = 800e-9


def report(name, pick, unit=1.0, digits=4):
    """Print one figure, or note why it cannot be given and return the reason."""
    try:
        value = pick()
    except MeasureError as error:
        print(f"{name}: {error}")
        return [f"{name}: {error}"]
    print(f"{name} = {value * unit:.{digits}g}")
    return []


def main():
    _, _, folder = sim.signoff_inputs()
    vdd = sim.corner_value("vdd")

    # The columns stay off while the pixel integrates, as in the product. Their follower's transfer comes
    # from a second run with the columns on.
    schedule = channel.Schedule(exposure=20e-6, read=False)
    schedule.stop_at = schedule.sample_signal + 0.1e-6
    with ThreadPoolExecutor(2) as pool:
        transfer = pool.submit(channel.memory_transfer_run, folder, vdd)
        table = pool.submit(channel.run_channel, folder, "count", schedule, IPH, title=f"count at {IPH * 1e9:g} nA")
        table, transfer = table.result(), transfer.result()
    ramp = channel.loop_events(table, vdd, IPH, schedule)

    resets = len(ramp.pulses)
    print(f"resets = {resets}")
    missing = report("t15_us", lambda: figures.crossing_time(ramp, schedule, 15), 1e6)
    print(f"c_pd_ff = {ramp.c_pd * 1e15:.4g}")
    print(f"t_d_ns = {ramp.t_d * 1e9:.4g}")

    # memory steps at MEM, and mapped onto COL_MEM
    mem = channel.memory_levels(table, ramp, schedule)
    col_mem = channel.map_levels(mem, transfer)
    for name, levels in (("mem", mem), ("col_mem", col_mem)):
        print(f"{name}_steps_mv = " + " ".join(f"{step * 1e3:.1f}" for step in figures.steps(levels, resets)))
    col_steps = figures.steps(col_mem, resets)
    print(f"min_step_mv = {figures.smallest_step(col_steps) * 1e3:.4g}")
    missing += report("step_spread_pct", lambda: figures.step_spread_pct(col_steps, 15))

    # top level, mapped, against the column read at SAMPLE
    read = measure.value_at(table.x, table["col_mem"], schedule.sample_signal)
    print(f"mem_top_v = {mem[-1]:.4g}")
    print(f"col_mem_top_v = {col_mem[-1]:.4g}")
    print(f"col_mem_sample_v = {read:.4g}")
    print(f"top_difference_mv = {(col_mem[-1] - read) * 1e3:.4g}")
    print(f"pulse_ns = {figures.pulse_width(ramp.pulses) * 1e9:.4g}")

    print(f"cpu_s = {sim.simulation_cpu_seconds():.4g}")
    if missing:
        sys.exit("count: " + "; ".join(missing))


if __name__ == "__main__":
    main()
