"""VDDL_SW droop: the sleep switch, the transistor sequencer and the five level shifters powered up from a cold
supply and clocked through one sample cycle with the host's 5 ns clock edges, as in the macro (review findings
R8 and E1). The flops' clock charge, which co-simulated logic does not draw, comes from the header and the
decoupling. Prints the lowest VDDL_SW after the logic's release, the supply-good detector's deassertions, and
the sequence at the shifters' outputs. support_sleep runs the same rig at slow_cold with 2 ns edges."""
from binwell import figures, sim

# VDDH ramps up over 0.5 us and VDDL over the next 0.5 us, and WAKE rises at 1.5 us, as in the whole-macro
# runs; the logic's release comes near 2.6 us and the sample cycle ends near 30 us. Every clock edge of the
# transistor sequencer costs simulation time, held or not, so the run starts its cycle early and stops soon after.
STOP = 31e-6
PROBES = {
    "wake": "v(wake)", "vddl_sw": "v(vddl_sw)", "reset_n": "v(reset_n)", "en_loop": "v(en_loop)",
    "sample": "v(sample)",
}


def deck():
    return "\n".join([
        sim.preamble("VDDL_SW droop with the transistor sequencer and the host's 5 ns clock edges", levels=()),
        "vdd vddh 0 pwl(0 0 0.5u {vdd})",
        "vddl vddl 0 pwl(0 0 0.5u 0 1u {vddl})",
        "vwake wake_src 0 pwl(0 0 1.5u 0 1.505u {vddl})",
        "* the host's clock, as in benches/macro_common.inc",
        "vclk clk_src 0 pulse(0 {vddl} 0.1u 5n 5n 245n 500n)",
        # Most time points resolve the clock edges. A truncation tolerance of 20 in place of 7, in a 36 us run of
        # this deck at typical, took a quarter of the CPU time away and moved the lowest VDDL_SW by 0.05 mV
        # (1.18239 to 1.18234 V). support_sleep keeps the default: with 20 it stopped at slow_cold.
        ".options trtol=20",
        f'.include "{sim.ROOT / "benches" / "sleep_rig.inc"}"',
        sim.control("droop", PROBES.values(), f"tran 10n {STOP:.9g} uic"),
    ]) + "\n.end\n"


def main():
    _, _, folder = sim.signoff_inputs()
    vdd, vddl = sim.corner_value("vdd"), sim.corner_value("vddl")
    sim.run(deck(), folder, "droop", minutes=30)
    table = sim.waves(folder, "droop", PROBES.keys())
    t = table.x

    lowest, at = figures.lowest_after_release(t, table["vddl_sw"], table["reset_n"], vddl / 2)
    print(f"vddl_sw_min_v = {lowest:.4g}")
    print(f"vddl_sw_min_us = {at * 1e6:.4g}")
    print(f"vddl_sw_min_ratio = {lowest / vddl:.4g}")
    awake = figures.awake_windows(t, table["wake"], vddl / 2)
    print(f"reset_deassertions = {figures.reset_deassertions(t, table['reset_n'], vddl / 2, awake)}")
    en_loop, samples = figures.sequence_at_shifters(t, table["en_loop"], table["sample"], vdd, vddl)
    print(f"en_loop_us = {en_loop * 1e6:.5g}")
    print(f"sample_pulses = {samples}")


if __name__ == "__main__":
    main()
    print(f"cpu_s = {sim.simulation_cpu_seconds():.4g}")
