"""Long records of the channel model, from the run folders of the model bench (`make model-sweep`, `model-ppg`,
`model-dies`). Each folder holds the parameter file and calibration record of its own block runs."""
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from binwell import decode, model  # noqa: E402

CALIBRATION_CURRENT = 500e-9  # as in the transistor sweep
SWEEP_POINTS = 60
DIE_POINTS = 24
EXPOSURE = 20e-6

# PPG: a 1 % heartbeat at 72 beats a minute on 600 nA of ambient light, sampled at 100 Hz for five seconds
AMBIENT = 600e-9
PULSE = 6e-9
RATE_HZ = 1.2
SAMPLE_HZ = 100.0
SECONDS = 5.0


def inputs(folder):
    folder = Path(folder)
    record = json.loads((folder / "calibration.json").read_text())
    parameters = folder / "channel_model.params"
    model.read_parameters(parameters)
    return record, parameters


def printed(folder, name):
    """A figure that the model bench printed in its command.log."""
    text = (Path(folder) / "command.log").read_text()
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    if len(found) != 1:
        raise model.ModelError(f"{folder}/command.log prints {name} {len(found)} times, not once")
    return float(found[0])


def run_sweep(folder, out, name, currents):
    record, parameters = inputs(folder)
    work = Path(out) / name
    cycles = model.run_model(work, parameters, [0.0, CALIBRATION_CURRENT, *currents])
    points, fit = model.calibrated_sweep(record, cycles[0], cycles[1], cycles[2:])
    return record, points, fit


def sweep(folders, out):
    for folder in folders:
        corner = model.read_parameters(Path(folder) / "channel_model.params").corner
        record, points, fit = run_sweep(folder, out, f"sweep_{corner}", model.sweep_currents(SWEEP_POINTS))
        model.write_csv(Path(out) / f"sweep_{corner}.csv", ("current_a", "resets", "decoded_a", "error_pct"),
                        [(point.current, point.resets, point.decoded, point.error_pct) for point in points])
        worst = max(points, key=lambda point: abs(point.error_pct))
        top = points[-1]
        print(f"{corner}: {len(points)} points from 10 to 800 nA, calibrated at {CALIBRATION_CURRENT * 1e9:g} nA "
              f"(count {fit.count}, step scale {fit.step_scale:.4f}, Q_th {fit.q_th_c * 1e15:.2f} fC)")
        print(f"  worst error {worst.error_pct:+.3f} % at {worst.current * 1e9:.3g} nA; "
              f"at 10 nA {points[0].error_pct:+.3f} %, at 800 nA {top.error_pct:+.3f} %")
        print(f"  count at 800 nA: model {top.resets}, transistors {printed(folder, 'resets_transistors'):.0f}; "
              f"20log10(m+1) {20 * math.log10(top.resets + 1):.2f} dB, "
              f"800 nA against one well ({record['q_th_c'] * 1e15:.1f} fC in {EXPOSURE * 1e6:g} us) "
              f"{20 * math.log10(top.current * EXPOSURE / record['q_th_c']):.2f} dB")


def ppg(folders, out):
    times, currents, noisy = model.ppg_currents(AMBIENT, PULSE, RATE_HZ, SAMPLE_HZ, SECONDS, EXPOSURE)
    for folder in folders:
        corner = model.read_parameters(Path(folder) / "channel_model.params").corner
        record, points, _ = run_sweep(folder, out, f"ppg_{corner}", noisy)
        decoded = np.array([point.decoded for point in points])
        model.write_csv(Path(out) / f"ppg_{corner}.csv", ("time_s", "current_a", "decoded_a"),
                        list(zip(times.tolist(), currents.tolist(), decoded.tolist())))
        true = model.pulse_amplitude(times, currents, RATE_HZ)
        light = model.pulse_amplitude(times, noisy, RATE_HZ)
        found = model.pulse_amplitude(times, decoded, RATE_HZ)
        well = record["q_th_c"] / (record["t_s_s"] - record["t_rr_s"])
        print(f"{corner}: {len(times)} samples at {SAMPLE_HZ:g} Hz, {PULSE * 1e9:g} nA heartbeat at {RATE_HZ:g} Hz "
              f"on {AMBIENT * 1e9:g} nA, with the light's shot noise (seed 1)")
        print(f"  pulse amplitude: set {true * 1e9:.4f} nA, in the noisy light {light * 1e9:.4f} nA, "
              f"decoded {found * 1e9:.4f} nA ({(found - true) / true * 100:+.2f} % of the set amplitude, "
              f"{(found - light) / light * 100:+.3f} % of the light's)")
        print(f"  decoded against the noisy light: rms {np.sqrt(np.mean((decoded - noisy) ** 2)) * 1e12:.1f} pA, "
              f"worst {np.max(np.abs(decoded - noisy) / noisy) * 100:.4f} %; counts "
              f"{min(point.resets for point in points)} to {max(point.resets for point in points)}")
        print(f"  a plain 3T pixel with the same well saturates at {well * 1e9:.1f} nA and reads no pulse")


def dies(nominal, folders, out):
    nominal_record, _ = inputs(nominal)
    rows = []
    for folder in sorted(folders, key=lambda path: int(re.search(r"(\d+)$", str(path).rstrip("/")).group(1))):
        seed = int(re.search(r"(\d+)$", str(folder).rstrip("/")).group(1))
        _, parameters = inputs(folder)
        currents = model.sweep_currents(DIE_POINTS)
        cycles = model.run_model(Path(out) / f"die{seed}", parameters, [0.0, CALIBRATION_CURRENT, *currents])
        try:
            points, fit = model.calibrated_sweep(nominal_record, cycles[0], cycles[1], cycles[2:])
        except (decode.CalibrationError, model.ModelError) as error:
            print(f"die {seed}: not decoded, {error}")
            rows.append((seed, math.nan, math.nan))
            continue
        rows += [(seed, point.current, point.error_pct) for point in points]
        worst = max(points, key=lambda point: abs(point.error_pct))
        print(f"die {seed}: worst {worst.error_pct:+.3f} % at {worst.current * 1e9:.3g} nA, count at 800 nA "
              f"{points[-1].resets}, step scale {fit.step_scale:.4f}, Q_th {fit.q_th_c * 1e15:.2f} fC, "
              f"trip offset {model.read_parameters(parameters).trip_offset_v * 1e3:+.2f} mV")
    model.write_csv(Path(out) / "dies.csv", ("seed", "current_a", "error_pct"), rows)
    errors = np.array([row[2] for row in rows], dtype=float)
    if np.any(~np.isfinite(errors)):
        print(f"{len({row[0] for row in rows if not math.isfinite(row[2])})} dies not decoded")
    print(f"{len(folders)} dies, {DIE_POINTS} points each: worst {np.nanmax(np.abs(errors)):.3f} %")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("sweep", "ppg", "dies"))
    parser.add_argument("folders", nargs="+", type=Path, help="model bench run folders (dies: nominal first)")
    parser.add_argument("--out", type=Path, default=Path("build/model"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    if arguments.record == "sweep":
        sweep(arguments.folders, arguments.out)
    elif arguments.record == "ppg":
        ppg(arguments.folders, arguments.out)
    else:
        dies(arguments.folders[0], arguments.folders[1:], arguments.out)


if __name__ == "__main__":
    main()
