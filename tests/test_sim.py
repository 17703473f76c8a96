import os
import stat

import pytest

from binwell import sim
from binwell.sim import SimulationError

CLEAN_LOG = """Circuit: * count at 800 nA
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Initial Transient Solution
No. of Data Rows : 24812
"""


# LOG FAULTS

def test_clean_log_has_no_faults():
    assert sim.log_faults(CLEAN_LOG) == []


@pytest.mark.parametrize(
    "line",
    [
        "doAnalyses: TRAN:  Timestep too small; time = 7.10233e-06, timestep = 1.25e-20: trouble with node \"vref\"",
        "Error on line 267 or its substitute:",
        "Error: incomplete or empty netlist",
        "simulation(s) aborted",
        "Unable to find definition of model xclamp:sg13g2_hv_nmos_psp",
        "could not find a valid modelname",
        "Warning: singular matrix:  check node xdut.mem",
        "no such vector v(xdut.xpixel.mem)",
        "Warning: redefinition of .subckt sequencer, ignored",
        "sequencer_cosim.vvp: Unable to open input file.",
        "Instance: a.xdut.xsequencer.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.",
    ],
)
def test_fatal_line_is_a_fault(line):
    faults = sim.log_faults(CLEAN_LOG + line + "\n")
    assert faults == [line[:200]]


def test_empty_log_is_a_fault():
    assert sim.log_faults(" \n") == ["the log is empty"]


def _fake_ngspice(tmp_path, monkeypatch, text, code=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_run_returns_a_clean_log(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, CLEAN_LOG)
    assert "Data Rows" in sim.run("* deck\n", tmp_path / "runs", "clean")
    assert (tmp_path / "runs" / "clean.sp").read_text().endswith(".end\n")


def test_run_raises_on_a_crashed_simulation(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, CLEAN_LOG + "doAnalyses: TRAN:  Timestep too small; time = 7.1e-06")
    with pytest.raises(SimulationError, match="Timestep too small"):
        sim.run("* deck\n", tmp_path / "runs", "crash")
    assert "Timestep too small" in (tmp_path / "runs" / "crash.log").read_text()


def test_run_raises_on_an_exit_code(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, CLEAN_LOG, code=1)
    with pytest.raises(SimulationError, match="exit code 1"):
        sim.run("* deck\n", tmp_path / "runs", "exit")


# CO-SIMULATION

COSIM_LOG = CLEAN_LOG + "Reducing trtol to 1 for xspice 'A' devices\n" + sim.COSIM_RAN + "\n"


def test_cosim_run_links_the_compiled_file_under_its_lower_case_name(tmp_path, monkeypatch):
    compiled = tmp_path / "Build" / "Sequencer_Cosim.vvp"
    compiled.parent.mkdir()
    compiled.write_text("compiled")
    monkeypatch.setattr(sim, "COSIM_FILE", compiled)
    _fake_ngspice(tmp_path, monkeypatch, COSIM_LOG)
    sim.run("* deck\n", tmp_path / "runs", "macro", cosim=True)
    place = tmp_path / "runs" / "sequencer_cosim.vvp"
    assert place.is_symlink() and place.read_text() == "compiled"


def test_cosim_run_without_the_compiled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "COSIM_FILE", tmp_path / "missing.vvp")
    _fake_ngspice(tmp_path, monkeypatch, COSIM_LOG)
    with pytest.raises(SimulationError, match="make cosim"):
        sim.run("* deck\n", tmp_path / "runs", "macro", cosim=True)


def test_cosim_run_whose_log_does_not_show_icarus_fails(tmp_path, monkeypatch):
    compiled = tmp_path / "sequencer_cosim.vvp"
    compiled.write_text("compiled")
    monkeypatch.setattr(sim, "COSIM_FILE", compiled)
    _fake_ngspice(tmp_path, monkeypatch, CLEAN_LOG)
    with pytest.raises(SimulationError, match="co-simulated sequencer"):
        sim.run("* deck\n", tmp_path / "runs", "macro", cosim=True)


# CORNER

def test_corner_name(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_cold")
    assert sim.corner_name() == "slow_cold"
    for value in (None, ""):
        if value is None:
            monkeypatch.delenv("SIGNOFF_CORNER")
        else:
            monkeypatch.setenv("SIGNOFF_CORNER", value)
        with pytest.raises(SimulationError, match="SIGNOFF_CORNER not set"):
            sim.corner_name()


@pytest.fixture
def signoff_folder(tmp_path, monkeypatch):
    """A run folder with an empty header and netlist, named as signoff names them to a command bench."""
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_preamble_takes_a_die_header(signoff_folder):
    tmp_path = signoff_folder
    (tmp_path / "die3.spice").write_text("")
    assert f'.include "{tmp_path / "header.spice"}"' in sim.preamble("nominal")
    lines = sim.preamble("die 3", header=tmp_path / "die3.spice").splitlines()
    assert lines[1] == f'.include "{tmp_path / "die3.spice"}"'
    assert "header.spice" not in "\n".join(lines)


# MISMATCH HEADERS

def _kit(tmp_path):
    (tmp_path / "cornerMOShv.lib").write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_tt_mismatch\n.ENDL mos_tt_mismatch\n")
    (tmp_path / "cornerRES.lib").write_text(".LIB res_typ\n.ENDL\n.LIB res_typ_mismatch\n.ENDL\n")
    (tmp_path / "cornerDIO.lib").write_text(".LIB dio_tt\n.ENDL\n")
    return (f"* typical\n.lib {tmp_path}/cornerMOShv.lib mos_tt\n.lib {tmp_path}/cornerRES.lib res_typ\n"
            f".lib {tmp_path}/cornerDIO.lib dio_tt\n.option seed=1 method=gear reltol=1e-4\n.temp 25\n")


def test_die_header(tmp_path):
    die = sim.die_header(_kit(tmp_path), 5)
    assert f"cornerMOShv.lib mos_tt_mismatch\n" in die
    assert f"cornerRES.lib res_typ_mismatch\n" in die
    assert f"cornerDIO.lib dio_tt\n" in die
    assert ".option seed=5 method=gear reltol=1e-4\n" in die
    assert sim.die_header(die, 6).count("_mismatch") == 2


def test_die_header_without_a_seed_gets_one(tmp_path):
    die = sim.die_header(_kit(tmp_path).replace("seed=1 ", ""), 2)
    assert die.endswith(".option seed=2\n")


@pytest.mark.parametrize(
    "change, seed, message",
    [
        (lambda text: text, 0, "seed must be"),
        (lambda text: text, True, "seed must be"),
        (lambda text: text.replace("mos_tt\n", "mos_tt_stat\n"), 1, "no section mos_tt_stat_mismatch"),
        (lambda text: text.replace("cornerRES", "cornerGONE"), 1, "cannot read"),
        (lambda text: "\n".join(line for line in text.splitlines() if "MOS" not in line), 1, "no MOS library"),
        (lambda text: text + ".option seed=9\n", 1, "more than once"),
    ],
)
def test_garbled_die_header_fails(tmp_path, change, seed, message):
    with pytest.raises(SimulationError, match=message):
        sim.die_header(change(_kit(tmp_path)), seed)


# PROBES INSIDE THE PIXEL

SCHEMATIC_PIXEL = """.subckt pixel PD MEM VDDH VSS
Xcomparator PD VREF OUT VDDH VSS comparator
Xcounter PD MEM VDDH VSS reset_counter
.ends pixel
"""
EXTRACTED_PIXEL = """.subckt pixel PD MEM VDDH VSS
X0 xcounter_reset_g PD VDDH VDDH sg13_hv_pmos w=1u l=0.45u
.ends pixel
"""


def test_pixel_is_flat_tells_the_two_netlists_apart():
    assert sim.pixel_is_flat(EXTRACTED_PIXEL)
    assert not sim.pixel_is_flat(SCHEMATIC_PIXEL)
    assert sim.pixel_source(EXTRACTED_PIXEL) == "extracted pixel"
    assert sim.pixel_source(SCHEMATIC_PIXEL) == "schematic"
    with pytest.raises(sim.SimulationError, match="no pixel"):
        sim.pixel_is_flat(".subckt comparator A B\n.ends\n")


def test_pixel_probe_renames_only_inner_nets_of_the_flat_pixel():
    probe = "v(xdut.xpixel.xcounter.reset_g)"
    assert sim.pixel_probe(probe, flat=True) == "v(xdut.xpixel.xcounter_reset_g)"
    assert sim.pixel_probe(probe, flat=False) == probe
    assert sim.pixel_probe("v(xdut.xpixel.mem)", flat=True) == "v(xdut.xpixel.mem)"
    assert sim.pixel_probe("v(pd)", flat=True) == "v(pd)"


def test_control_reads_the_pixel_from_the_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    vectors = ["v(pd)", "v(xdut.xpixel.xcounter.reset_g)"]
    netlist.write_text(EXTRACTED_PIXEL)
    assert "v(xdut.xpixel.xcounter_reset_g)" in sim.control("run", vectors, "tran 1n 1u")
    netlist.write_text(SCHEMATIC_PIXEL)
    assert "v(xdut.xpixel.xcounter.reset_g)" in sim.control("run", vectors, "tran 1n 1u")
    netlist.write_text("* no pixel here\n")
    with pytest.raises(sim.SimulationError):
        sim.control("run", vectors, "tran 1n 1u")


# CPU TIME

def test_simulation_cpu_seconds_counts_a_finished_child():
    import subprocess
    import sys
    before = sim.simulation_cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"],
                   check=True)
    spent = sim.simulation_cpu_seconds() - before
    # a factor of 2 either way fails
    assert 0.25 < spent < 0.6


# REPEATED SUBCIRCUITS

CELL_A = ".subckt a IN OUT\nR1 IN OUT 1k\n.ends a\n"
CELL_B = ".subckt b IN OUT\nR1 IN OUT 2k\n.ends b\n"


def test_exact_repeats_dropped_in_place():
    text = "* cells\n" + CELL_A + ".include kit.lib\n" + CELL_B + "* again\n" + CELL_A
    once, repeated = sim.unique_subcircuits(text)
    assert repeated and once == "* cells\n" + CELL_A + ".include kit.lib\n" + CELL_B + "* again\n"
    assert sim.unique_subcircuits(CELL_A + CELL_B) == (CELL_A + CELL_B, False)
    with pytest.raises(sim.SimulationError, match="subcircuit a is defined twice, differently"):
        sim.unique_subcircuits(CELL_A + CELL_A.replace("1k", "5k"))


def test_preamble_includes_the_netlist_once(signoff_folder):
    tmp_path = signoff_folder
    (tmp_path / "cells.spice").write_text(CELL_A + CELL_B + CELL_A)
    assert sim.preamble("once").splitlines()[2] == f'.include "{tmp_path / "cells_once.spice"}"'
    assert (tmp_path / "cells_once.spice").read_text() == CELL_A + CELL_B
    (tmp_path / "cells.spice").write_text(CELL_A + CELL_B)
    assert sim.preamble("plain").splitlines()[2] == f'.include "{tmp_path / "cells.spice"}"'


def test_preamble_takes_another_netlist(signoff_folder):
    tmp_path = signoff_folder
    (tmp_path / "shifted.spice").write_text("")
    lines = sim.preamble("shifted", netlist=tmp_path / "shifted.spice").splitlines()
    assert lines[2] == f'.include "{tmp_path / "shifted.spice"}"'
    assert "cells.spice" not in "\n".join(lines)
