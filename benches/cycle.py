from concurrent.futures import ThreadPoolExecutor

from binwell import channel, decode, figures, measure, sim

IPH = 400e-9
WAKE_EDGES = [(1.5e-6, 1), (31.5e-6, 0), (32.5e-6, 1)]
STOP = 62.5e-6
PROBES = {
    "pd": "v(pd)", "col_pd": "v(col_pd)", "col_mem": "v(col_mem)", "sample": "v(sample)", "ready": "v(ready)",
    "wake": "v(wake)", "vddl_sw": "v(xdut.vddl_sw)", "reset_n": "v(xdut.reset_n)",
    "pulse": "v(xdut.xchannel.xpixel.pulse)", "en_loop": "v(xdut.xchannel.en_loop)",
}


def macro_deck(name, iph, wake_edges, stop):
    return "\n".join([
        sim.preamble("whole macro, two sample cycles"), f".param iph={iph:.6g}",
        "Vddh vddh 0 pwl(0 0 0.5u {vdd})", "Vddl vddl 0 pwl(0 0 0.5u {vddl})",
        f"Vwake wake_src 0 {channel.pwl(wake_edges, '{vddl}')}",
        f'.include "{sim.ROOT / "benches" / "macro_common.inc"}"',
        sim.control(name, PROBES.values(), f"tran 10n {stop:.9g} uic"),
    ]) + "\n.end\n"


def main():
    _, _, folder = sim.signoff_inputs()
    corner = sim.corner_name()
    vdd, vddl = sim.corner_value("vdd"), sim.corner_value("vddl")

    # The block runs go beside the two-cycle run, which is the longest single process of the bench.
    with ThreadPoolExecutor(1) as pool:
        macro = pool.submit(sim.run, macro_deck("macro", IPH, WAKE_EDGES, STOP), folder, "macro", minutes=100)
        record, ramps, _ = channel.characterise(folder, corner, vdd)
        macro.result()
    calibration = decode.parse_calibration(record)
    print(f"c_pd_ff = {record['c_pd_f'] * 1e15:.4g}")
    print(f"q_th_fc = {record['q_th_c'] * 1e15:.4g}")
    for current, ramp in sorted(ramps.items()):
        print(f"t_d_ns_{current * 1e9:.0f}na = {ramp.t_d * 1e9:.4g}")

    table = sim.waves(folder, "macro", PROBES.keys())
    t = table.x

    # SAMPLE rising edges are the sampling instants
    samples = measure.crossings(t, table["sample"], vddl / 2, "rising")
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

    # sequencer supply and reset, while awake
    awake = figures.awake_windows(t, table["wake"], vddl / 2)
    lowest = figures.lowest_while_awake(t, table["vddl_sw"], awake, 3e-6)
    print(f"vddl_sw_min_v = {lowest:.4g}")
    print(f"vddl_sw_min_ratio = {lowest / vddl:.4g}")
    print(f"reset_deassertions = {figures.reset_deassertions(t, table['reset_n'], vddl / 2, awake)}")

    # second cycle settling at its samples, and the pulse width
    signal = samples[2]
    print(f"col_mem_settle_mv = {abs(measure.settling_error(t, table['col_mem'], signal, signal + 0.45e-6)) * 1e3:.4g}")
    print(f"pulse_ns = {figures.pulse_width(measure.pulses(t, table['pulse'], vdd / 2)) * 1e9:.4g}")

    print(f"error_pct = {figures.worst_magnitude(errors):.4g}")


if __name__ == "__main__":
    main()
