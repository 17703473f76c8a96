import numpy as np

from binwell import channel, measure, sim

IPH = 800e-9


def main():
    _, _, folder = sim.signoff_inputs()
    vdd = sim.corner_value("vdd")

    # find the first reset pulse
    probe = channel.Schedule(exposure=20e-6, read=False, stop_at=6.5e-6)
    table = channel.run_channel(folder, "find", probe, IPH, title="wake drop, first pulse")
    pulses = measure.pulses(table.x, table["pulse"], vdd / 2)
    if not len(pulses) or not np.all(np.isfinite(pulses[0])):
        raise measure.MeasureError("no whole reset pulse before 6.5 us")
    start, end = pulses[0]
    middle = (start + end) / 2
    print(f"pulse_ns = {(end - start) * 1e9:.4g}")

    # WAKE_H falls in the middle of that pulse, then the channel sleeps
    schedule = channel.Schedule(exposure=20e-6, read=False, sleep=middle, stop_at=middle + 6.5e-6)
    deck = channel.channel_deck("wake drop in the middle of a pulse", schedule, IPH,
                                [*channel.PROBES.values(), "i(vddh)"], "drop")
    sim.run(deck, folder, "drop")
    table = sim.waves(folder, "drop", [*channel.PROBES.keys(), "supply"])
    t = table.x
    late = (middle + 3e-6, middle + 6e-6)
    print(f"current_na = {-measure.window_mean(t, table['supply'], *late) * 1e9:.4g}")
    print(f"reset_gate_v = {measure.value_at(t, table['reset_gate'], late[1]):.4g}")
    print(f"pulse_v = {measure.value_at(t, table['pulse'], late[1]):.4g}")
    print(f"mem_drift_mv = {(measure.value_at(t, table['mem'], late[1]) - measure.value_at(t, table['mem'], late[0])) * 1e3:.4g}")


if __name__ == "__main__":
    main()
    print(f"cpu_s = {sim.simulation_cpu_seconds():.4g}")
