import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from binwell import attribution, channel, sim
from binwell.measure import MeasureError

IPH = 800e-9
WORKERS = 6
KIT_MISMATCH = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
CELLS = ("comparator", "bias", "pulse_chain", "reset_counter")
DRAWN = ("comparator", "pulse_chain", "reset_counter")
# The trip lands within one time step, so the largest step is held to 1 ns: at 10 ns, t_d of runs that
# differ by a fraction of a mV moved by 12 ns.
STEP = "1n"

# Devices by the part of the delay they belong to
GROUPS = {
    "input pair": ["comparator.XM1", "comparator.XM2"],
    "mirror": ["comparator.XM3", "comparator.XM4"],
    "tail": ["comparator.XM5"],
    "tail reference (bias XM1)": ["bias.XM1"],
    "bias core pair": ["bias.XM2", "bias.XM3", "bias.XM4"],
    "second stage and inverter": ["comparator.XM6", "comparator.XM7", "comparator.XM9", "comparator.XM10",
                                  "comparator.XM15", "comparator.XM16"],
    "starving reference": ["bias.XM7", "bias.XM8"],
}


def group_of(key):
    for group, keys in GROUPS.items():
        if key in keys:
            return group
    return {"pulse_chain": "pulse chain", "reset_counter": "reset counter"}.get(key.split(".")[0], "other bias and comparator")


def dead_time(folder, name, schedule, vdd, netlist):
    table = channel.run_channel(folder, name, schedule, IPH, title=f"dead time, {name}", netlist=netlist, step=STEP)
    return channel.loop_events(table, vdd, IPH, schedule).t_d


def main():
    _, netlist, folder = sim.signoff_inputs()
    vdd = sim.corner_value("vdd")
    try:
        text, _ = sim.unique_subcircuits(netlist.read_text())
        sigmas = attribution.kit_sigmas(KIT_MISMATCH)
        devices = [device for cell in CELLS for device in attribution.devices(text, cell)]
        drawn = {}
        if sim.pixel_is_flat(text):
            found = attribution.instances((sim.ROOT / "spice" / "pixel.spice").read_text(), "pixel", text)
            drawn = {cell: found[cell] for cell in DRAWN}
        places = attribution.placements(text, devices, drawn)
    except (MeasureError, sim.SimulationError) as error:
        sys.exit(f"td_attribution: {error}")
    base = folder / "cells_once.spice"
    base.write_text(text)
    print(f"pixel: {'extracted' if drawn else 'schematic'}")

    # The first reset at 800 nA, whole
    schedule = channel.Schedule(exposure=1.6e-6, read=False)
    schedule.stop_at = schedule.exposure_end + 0.1e-6

    def shifted_run(device, sign):
        name = f"{device.cell}_{device.name}_{'up' if sign > 0 else 'down'}"
        path = folder / f"{name}.spice"
        volts = sign * attribution.sigma_vt(device, sigmas)
        path.write_text(attribution.shifted(text, places[device.key], volts, f"{device.cell}_{device.name}"))
        return dead_time(folder, name, schedule, vdd, path)

    def outcome(future):
        try:
            return future.result(), None
        except (MeasureError, sim.SimulationError) as error:
            return None, str(error)

    with ThreadPoolExecutor(WORKERS) as pool:
        nominal = pool.submit(dead_time, folder, "nominal", schedule, vdd, base)
        runs = {(device.key, sign): pool.submit(shifted_run, device, sign) for device in devices for sign in (1, -1)}
        nominal, failed = outcome(nominal)
        if failed:
            sys.exit(f"td_attribution: the nominal run: {failed}")
        results = {key: outcome(future) for key, future in runs.items()}

    # Half the difference of the two shifts; where one run failed, the other against the nominal
    print(f"t_d_nominal_ns = {nominal * 1e9:.4g}")
    print("device  sigma_vt_mv  dt_d_ns_per_sigma")
    groups, missing = {}, []
    for device in devices:
        (up, up_error), (down, down_error) = results[(device.key, 1)], results[(device.key, -1)]
        note = ""
        if up is not None and down is not None:
            effect = (up - down) / 2
        elif up is not None or down is not None:
            effect = up - nominal if up is not None else nominal - down
            note = f"  one-sided: {(up_error or down_error)[:160]}"
        else:
            missing.append(f"{device.key}: {up_error}")
            continue
        groups.setdefault(group_of(device.key), []).append(effect)
        print(f"{device.key}  {attribution.sigma_vt(device, sigmas) * 1e3:.3g}  {effect * 1e9:+.3f}{note}")
    print("group  sigma_ns")
    for group, effects in sorted(groups.items(), key=lambda item: -attribution.root_sum_square(item[1])):
        print(f"{group}  {attribution.root_sum_square(effects) * 1e9:.3g}")
    print(f"sigma_t_d_ns = {attribution.root_sum_square([e for effects in groups.values() for e in effects]) * 1e9:.4g}")
    print(f"cpu_s = {sim.simulation_cpu_seconds():.4g}")
    if missing:
        sys.exit("td_attribution: no run of " + "; ".join(missing))


if __name__ == "__main__":
    main()
