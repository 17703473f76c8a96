"""Wake-up of the whole macro at 800 nA: from WAKE's rise to the pixel's first self-reset after the sequencer
released its reset. The sequencer is co-simulated (its gate-level netlist in Icarus); with --sequencer
transistor the same run simulates its transistors, for the comparison outside CI."""
from binwell import figures, macro, sim

IPH = 800e-9
WAKE_EDGES = [(1.5e-6, 1)]
STOP = 12e-6
PROBES = {
    "wake": "v(wake)", "rst_pix": "v(xdut.xchannel.rst_pix)", "pulse": "v(xdut.xchannel.xpixel.pulse)",
}


def main():
    view = macro.view_argument(__doc__)
    vdd, vddl = sim.corner_value("vdd"), sim.corner_value("vddl")
    table = macro.run("wake-up of the whole macro at 800 nA", "wake", IPH, WAKE_EDGES, STOP, PROBES, view,
                      minutes=30)
    time, release = figures.wake_up(table.x, table["wake"], table["rst_pix"], table["pulse"], vddl, vdd)
    print(f"release_us = {release * 1e6:.4g}")
    print(f"time_us = {time * 1e6:.4g}")


if __name__ == "__main__":
    main()
    print(f"cpu_s = {sim.simulation_cpu_seconds():.4g}")
