"""The channel model against the transistors at 400 nA. The model's parameters come from this bench's own block
runs at this corner, written to channel_model.params in the run folder, and the model runs from that file."""
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from binwell import channel, decode, measure, model, sim

IPH = 400e-9
BRIGHTEST = 800e-9
EXPOSURE = 20e-6


def main():
    _, netlist, folder = sim.signoff_inputs()
    corner = sim.corner_name()
    vdd = sim.corner_value("vdd")
    source = sim.pixel_source(netlist.read_text())

    # BLOCK RUNS AND THE TRANSISTOR EXPOSURE
    schedule = channel.Schedule(exposure=EXPOSURE)
    with ThreadPoolExecutor(2) as pool:
        exposure = pool.submit(channel.run_channel, folder, "transistors_400n", schedule, IPH,
                               title="channel at 400 nA, one sample cycle")
        trip = pool.submit(model.trip_run, folder)
        record, ramps, runs = channel.characterise(folder, corner, vdd)
        table, offset = exposure.result(), trip.result()

    brightest = max(runs.tables)
    bright_schedule = channel.Schedule(exposure=channel.CHARACTERISATION[brightest], read=False)
    levels = channel.memory_levels(runs.tables[brightest], ramps[brightest], bright_schedule)
    dark = sim.waves(folder, "dark", channel.PROBES.keys())
    release = model.reset_release(dark, schedule, record["c_pd_f"])
    leak = model.top_leak(dark, schedule, record["c_pd_f"], vdd)
    delays = {current: model.pulse_delay(ramp) for current, ramp in ramps.items()}
    parameters = model.from_block_runs(record, vdd, offset, release, levels, runs.memory_transfer, delays, leak)
    path = folder / "channel_model.params"
    model.write_parameters(path, parameters, f"Channel model parameters at {corner}, written by benches/model.py "
                                             f"from its block runs ({source}).")

    # MODEL: dark, 400 nA and 800 nA cycles
    dark_cycle, middle, bright = model.run_model(folder, path, [0.0, IPH, BRIGHTEST])

    transistors = decode.decode(decode.parse_calibration(record), *channel.reads(table, schedule))
    predicted = decode.decode(model.model_calibration(record, dark_cycle), *middle.reads)
    for name, result in (("transistors", transistors), ("model", predicted)):
        if result.flags:
            raise measure.MeasureError(f"{name} at {IPH * 1e9:g} nA: decode flagged {', '.join(result.flags)}")

    print(f"transistors: {source}")
    print(f"trip_offset_mv = {offset * 1e3:.4g}")
    print(f"top_leak_pa_per_mv = {leak * 1e9:.4g}")
    print(f"q_th_fc = {parameters.q_th_c * 1e15:.5g}")
    print(f"reset_release_v = {parameters.reset_release_v:.5g}")
    print(f"self_release_v = {parameters.vref_v + offset + parameters.q_th_c / parameters.c_pd_f:.5g}")
    print(f"m_transistors = {transistors.m}")
    print(f"m_model = {predicted.m}")
    print(f"decoded_na_transistors = {transistors.i_ph * 1e9:.6g}")
    print(f"decoded_na_model = {predicted.i_ph * 1e9:.6g}")
    print(f"error_pct_transistors = {(transistors.i_ph - IPH) / IPH * 100:.4g}")
    print(f"error_pct_model = {(predicted.i_ph - IPH) / IPH * 100:.4g}")

    # MODEL AT 800 nA: count, memory steps on COL_MEM and the dynamic-range gain
    mem = [model.follower_level(parameters.follower_mem, parameters.memory_level_v, level)
           for level in range(bright.resets + 1)]
    steps = np.diff(mem)
    resets_transistors = int(np.sum(ramps[brightest].pulses[:, 0] < ramps[brightest].releases[0] + EXPOSURE))
    print(f"resets = {bright.resets}")
    print(f"resets_transistors = {resets_transistors}")
    print(f"min_step_mv = {float(np.min(steps)) * 1e3:.4g}")
    print(f"max_step_mv = {float(np.max(steps)) * 1e3:.4g}")
    print(f"dr_gain_count_db = {20 * math.log10(bright.resets + 1):.4g}")
    print(f"dr_gain_db = {20 * math.log10(BRIGHTEST * EXPOSURE / parameters.q_th_c):.4g}")

    print(f"error_pct = {abs(predicted.i_ph - transistors.i_ph) / transistors.i_ph * 100:.4g}")


if __name__ == "__main__":
    main()
    print(f"cpu_s = {sim.simulation_cpu_seconds():.4g}")
