"""Decks of the whole macro: supplies ramped from zero, the host of benches/macro_common.inc, and one of the
macro's two views, the sequencer co-simulated (cycle, wake) or as transistors (the comparison run)."""
import argparse

from binwell import channel, sim

# view: the macro's subcircuit and the levels that a deck includes for it. The co-simulated view needs no
# signoff cell for its logic, and its bench leaves `sequencer` out of its cells; the transistor view needs it.
VIEWS = {
    "cosim": ("macro_cosim", ("channel", "macro_cosim", "sequencer_cosim")),
    "transistor": ("macro", ("channel", "macro")),
}


def view_argument(description):
    """The bench's command line: --sequencer cosim (default) or transistor."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--sequencer", choices=sorted(VIEWS), default="cosim",
                        help="the sequencer as co-simulated logic (the product's runs) or as transistors")
    return parser.parse_args().sequencer


def deck(title, name, iph, wake_edges, stop, probes, view="cosim"):
    """A whole-macro deck that ramps both supplies from zero over 0.5 us and starts with uic, since the operating
    point of a macro whose sequencer supply is switched off has no unique solution."""
    if view not in VIEWS:
        raise sim.SimulationError(f"no macro view {view!r}; the views are {', '.join(sorted(VIEWS))}")
    top, levels = VIEWS[view]
    return "\n".join([
        sim.preamble(f"{title} (sequencer: {view})", levels), f".param iph={iph:.6g}",
        "Vddh vddh 0 pwl(0 0 0.5u {vdd})", "Vddl vddl 0 pwl(0 0 0.5u {vddl})",
        f"Vwake wake_src 0 {channel.pwl(wake_edges, '{vddl}')}",
        f'.include "{sim.ROOT / "benches" / "macro_common.inc"}"',
        f"Xdut vddh vddl 0 clk wake vref vrstm pd col_pd col_mem sample ready {top}",
        sim.control(name, probes, f"tran 10n {stop:.9g} uic"),
    ]) + "\n.end\n"


def run(title, name, iph, wake_edges, stop, probes, view, minutes):
    """Run the deck in signoff's run folder, the compiled sequencer linked beside it for the co-simulated view."""
    _, _, folder = sim.signoff_inputs()
    sim.run(deck(title, name, iph, wake_edges, stop, probes.values(), view), folder, name, minutes=minutes,
            cosim=view == "cosim")
    return sim.waves(folder, name, probes.keys())
