from binwell import channel, figures, sim
from binwell.measure import MeasureError

IPH = 800e-9


def main():
    _, _, folder = sim.signoff_inputs()
    vdd = sim.corner_value("vdd")

    # One exposure, columns off, stopped just after EN_LOOP falls so that a pulse started before it ends
    schedule = channel.Schedule(exposure=20e-6, read=False)
    schedule.stop_at = schedule.exposure_end + 0.1e-6
    table = channel.run_channel(folder, "count_die", schedule, IPH, title=f"count of one die at {IPH * 1e9:g} nA")
    ramp = channel.loop_events(table, vdd, IPH, schedule)

    print(f"resets = {len(ramp.pulses)}")
    print(f"t_d_ns = {ramp.t_d * 1e9:.4g}")
    print(f"q_th_fc = {ramp.q_th * 1e15:.5g}")
    print(f"cpu_s = {sim.simulation_cpu_seconds():.4g}")
    # A die without its 15th crossing gives no t15_us, which fails its row; the run itself stands.
    try:
        print(f"t15_us = {figures.crossing_time(ramp, schedule, 15) * 1e6:.4g}")
    except MeasureError as error:
        print(f"t15_us not given: {error}")


if __name__ == "__main__":
    main()
