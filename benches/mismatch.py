import math
from concurrent.futures import ThreadPoolExecutor

from binwell import channel, decode, figures, sim
from binwell.decode import CalibrationError

SEEDS = range(1, 9)
WORKERS = 6
CALIBRATION_CURRENT = 500e-9
ENDS = (10e-9, 800e-9)
BRIGHTEST = ENDS[-1]


def exposure(folder, header, seed, current):
    """One sample cycle of a die: its reads, and its waveforms at the brightest current."""
    schedule = channel.Schedule(exposure=20e-6)
    table = channel.run_channel(folder, f"die{seed}_{current * 1e9:.0f}n", schedule, current, header=header,
                                title=f"die {seed} at {current * 1e9:g} nA")
    return channel.reads(table, schedule), table if current == BRIGHTEST else None


def run_dies(folder, headers):
    currents = (CALIBRATION_CURRENT, *ENDS)
    pool = ThreadPoolExecutor(WORKERS)
    futures = {(seed, current): pool.submit(exposure, folder, headers[seed], seed, current)
               for seed in headers for current in currents}
    try:
        return {key: future.result() for key, future in futures.items()}
    finally:
        pool.shutdown(cancel_futures=True)


def main():
    header, _, folder = sim.signoff_inputs()
    corner = sim.corner_name()
    vdd = sim.corner_value("vdd")

    # nominal block runs, then every die from its own header
    record, _, nominal_runs = channel.characterise(folder, corner, vdd, workers=WORKERS)
    nominal = decode.parse_calibration(record)
    headers = {}
    for seed in SEEDS:
        headers[seed] = folder / f"die{seed}.spice"
        headers[seed].write_text(sim.die_header(header.read_text(), seed))
    found = run_dies(folder, headers)

    dies = []
    for seed in SEEDS:
        # staircase at the brightest current, mapped through the nominal MEM follower
        reads, table = found[(seed, BRIGHTEST)]
        schedule = channel.Schedule(exposure=20e-6)
        ramp = channel.loop_events(table, vdd, BRIGHTEST, schedule)
        mem = channel.memory_levels(table, ramp, schedule)
        steps = figures.steps(channel.map_levels(mem, nominal_runs.memory_transfer), len(ramp.pulses))
        print(f"count_s{seed} = {len(ramp.pulses)}")
        print(f"min_step_mv_s{seed} = {figures.smallest_step(steps) * 1e3:.4g}")
        print(f"mem_top_v_s{seed} = {mem[-1]:.4g}")
        raw, error = figures.point_error(nominal, BRIGHTEST, reads)
        outcome = f"flagged {', '.join(raw.flags)}" if raw.flags else f"{error:+.3g} %"
        print(f"die {seed}, nominal table at {BRIGHTEST * 1e9:g} nA: m {raw.m}, {outcome}")

        die = figures.Die(seed, {}, [])
        try:
            calibration, fit = decode.calibrate_die(nominal, CALIBRATION_CURRENT, found[(seed, CALIBRATION_CURRENT)][0])
        except CalibrationError as error:
            die.errors = {current: math.nan for current in ENDS}
            die.flags = [f"calibration at {CALIBRATION_CURRENT * 1e9:g} nA: {error}"]
            die.flags += [f"{current * 1e9:g} nA: not decoded, no calibration" for current in ENDS]
        else:
            print(f"step_scale_s{seed} = {fit.step_scale:.4g}")
            print(f"q_th_fc_s{seed} = {fit.q_th_c * 1e15:.5g}")
            for current in ENDS:
                result, error = figures.point_error(calibration, current, found[(seed, current)][0])
                die.errors[current] = error
                if result.flags:
                    die.flags.append(f"{current * 1e9:g} nA: {', '.join(result.flags)} (m {result.m})")
                else:
                    print(f"m_{current * 1e9:.0f}na_s{seed} = {result.m}")
                    print(f"error_pct_{current * 1e9:.0f}na_s{seed} = {error:.4g}")
        print(f"flags_s{seed} = {len(die.flags)}")
        for flag in die.flags:
            print(f"die {seed} flagged at {flag}")
        dies.append(die)

    worst, flagged = figures.mismatch_totals(dies)
    print(f"error_pct = {worst:.4g}")
    print(f"flagged = {flagged}")


if __name__ == "__main__":
    main()
    print(f"cpu_s = {sim.simulation_cpu_seconds():.4g}")
