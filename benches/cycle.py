"""Two sample cycles of the whole macro at 400 nA with 1 us of sleep between, decoded with the calibration of
block runs at the same corner. The sequencer is co-simulated (its gate-level netlist in Icarus); with
--sequencer transistor the same run simulates its transistors, for the comparison outside CI."""
from concurrent.futures import ThreadPoolExecutor

from binwell import channel, decode, figures, macro, measure, sim

IPH = 400e-9
WAKE_EDGES = [(1.5e-6, 1), (31.5e-6, 0), (32.5e-6, 1)]
STOP = 62.5e-6
PROBES = {
    "pd": "v(pd)", "col_pd": "v(col_pd)", "col_mem": "v(col_mem)", "sample": "v(sample)", "ready": "v(ready)",
    "pulse": "v(xdut.xchannel.xpixel.pulse)", "en_loop": "v(xdut.xchannel.en_loop)",
}


def main():
    view = macro.view_argument(__doc__)
    _, _, folder = sim.signoff_inputs()
    corner = sim.corner_name()
    vdd, vddl = sim.corner_value("vdd"), sim.corner_value("vddl")

    # The block runs go beside the two-cycle run, which is the longest single process of the bench.
    with ThreadPoolExecutor(1) as pool:
        whole = pool.submit(macro.run, "whole macro, two sample cycles", "macro", IPH, WAKE_EDGES, STOP, PROBES,
                            view, minutes=100)
        record, ramps, _ = channel.characterise(folder, corner, vdd)
        table = whole.result()
    calibration = decode.parse_calibration(record)
    print(f"c_pd_ff = {record['c_pd_f'] * 1e15:.4g}")
    print(f"q_th_fc = {record['q_th_c'] * 1e15:.4g}")
    for current, ramp in sorted(ramps.items()):
        print(f"t_d_ns_{current * 1e9:.0f}na = {ramp.t_d * 1e9:.4g}")

    t = table.x

    # SAMPLE rising edges are the sampling instants
    samples = measure.crossings(t, table["sample"], vddl / 2, "rising")
    for number, time in enumerate(samples, 1):
        print(f"sample_us_{number} = {time * 1e6:.5g}")
    errors = []
    for cycle, reads in enumerate(figures.cycle_reads(t, table, samples), 1):
        result = decode.decode(calibration, *reads)
        if result.flags:
            raise measure.MeasureError(f"cycle {cycle}: decode flagged {', '.join(result.flags)}")
        error = (result.i_ph - IPH) / IPH * 100
        errors.append(error)
        print(f"count_{cycle} = {result.m}")
        print(f"residual_mv_{cycle} = {result.dv * 1e3:.4g}")
        print(f"decoded_na_{cycle} = {result.i_ph * 1e9:.5g}")
        print(f"error_pct_{cycle} = {error:.4g}")

    # The co-simulated logic draws no clock charge from VDDL_SW, so the supply's droop is the droop bench's.

    # second cycle settling at its samples, and the pulse width
    signal = samples[2]
    print(f"col_mem_settle_mv = {abs(measure.settling_error(t, table['col_mem'], signal, signal + 0.45e-6)) * 1e3:.4g}")
    print(f"pulse_ns = {figures.pulse_width(measure.pulses(t, table['pulse'], vdd / 2)) * 1e9:.4g}")

    print(f"error_pct = {figures.worst_magnitude(errors):.4g}")


if __name__ == "__main__":
    main()
    print(f"cpu_s = {sim.simulation_cpu_seconds():.4g}")
