from concurrent.futures import ThreadPoolExecutor

from binwell import channel, decode, figures, sim

CURRENTS = [10e-9, 20e-9, 50e-9, 100e-9, 200e-9, 400e-9, 600e-9, 800e-9]
CALIBRATION_CURRENT = 500e-9  # the worst die at the worst corner still counts eight
SETTLING_CURRENT = CURRENTS[0]  # PD all but still, and the residual is the whole signal
SCHEDULE = channel.Schedule(exposure=20e-6)


def point(folder, current, name):
    table = channel.run_channel(folder, name, SCHEDULE, current, title=f"sweep point {current * 1e9:g} nA")
    return channel.reads(table, SCHEDULE), table


def main():
    _, _, folder = sim.signoff_inputs()
    corner = sim.corner_name()
    vdd = sim.corner_value("vdd")
    record, _, _ = channel.characterise(folder, corner, vdd)
    nominal = decode.parse_calibration(record)

    with ThreadPoolExecutor(3) as pool:
        settled = pool.submit(channel.settled_transfer, folder, vdd)
        exposure = pool.submit(point, folder, CALIBRATION_CURRENT, "calibration")
        points = list(pool.map(lambda current: point(folder, current, f"point_{current * 1e9:.0f}n"), CURRENTS))
        exposure, settled = exposure.result()[0], settled.result()
    reads = [point_reads for point_reads, _ in points]

    # COL_PD at the signal sample against the settled follower
    lowest = points[CURRENTS.index(SETTLING_CURRENT)][1]
    settling = channel.column_settling(lowest, SCHEDULE.sample_signal, settled)
    print(f"col_pd_settle_signed_mv = {settling * 1e3:.4g}")
    print(f"col_pd_settle_mv = {abs(settling) * 1e3:.4g}")

    # this die's own table and threshold charge
    calibration, fit = decode.calibrate_die(nominal, CALIBRATION_CURRENT, exposure)
    print(f"calibration_count = {fit.count}")
    print(f"calibration_quotient = {fit.count_quotient:.4g}")
    print(f"step_scale = {fit.step_scale:.5g}")
    print(f"q_th_fc = {fit.q_th_c * 1e15:.5g}")
    print(f"q_th_nominal_fc = {nominal.q_th_c * 1e15:.5g}")

    # the nominal table, for comparison
    for current, point_reads in zip(CURRENTS, reads):
        raw, error = figures.point_error(nominal, current, point_reads)
        if raw.flags:
            print(f"nominal table at {current * 1e9:g} nA: flagged {', '.join(raw.flags)}")
        else:
            print(f"raw_error_pct_{current * 1e9:.0f}na = {error:.4g}")

    results = [decode.decode(calibration, *point_reads) for point_reads in reads]
    errors = figures.sweep_errors(CURRENTS, results)
    for current, result, error in zip(CURRENTS, results, errors.signed_pct):
        print(f"m_{current * 1e9:.0f}na = {result.m}")
        print(f"error_pct_{current * 1e9:.0f}na = {error:.4g}")
    print(f"error_pct = {errors.worst_pct:.4g}")


if __name__ == "__main__":
    main()
    print(f"cpu_s = {sim.simulation_cpu_seconds():.4g}")
