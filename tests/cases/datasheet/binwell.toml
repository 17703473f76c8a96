include = ["tests/cases/datasheet/limits.toml"]

[[cell]]
name = "pixel"
schematic = "spice/pixel.spice"
layout = "build/gds/pixel.gds"
parasitics = "c"

[[bench]]
name = "sweep"
command = "python3 benches/sweep.py"
cell = ["pixel"]

[[bench]]
name = "count_die"
command = "python3 benches/count_die.py"
cell = ["pixel"]

[[bench]]
name = "droop"
command = "python3 benches/droop.py"
cell = ["sleep_switch", "level_shifter", "sequencer"]

[[bench]]
name = "logic"
command = "make -s logic-bench"
no_corners = "RTL simulation"

[[spec]]
name = "count_dies"
figure = "count_die.resets"
min = 15
samples = 3
corners = ["slow_cold"]
reason = "the dies' dead time spreads most at slow_cold"
about = "Self-resets at 800 nA, fewest of three dies"

[[spec]]
name = "count_margin_dies"
figure = "count_die.t15_us"
max = 19.5
unit = "us"
samples = 3
corners = ["slow_cold"]
reason = "the dies' dead time spreads most at slow_cold"
about = "15th crossing at 800 nA, latest of three dies"

[[spec]]
name = "droop_en_loop"
figure = "droop.en_loop_us"
min = 19.9
max = 20.1
unit = "us"
stretch = true
about = "EN_LOOP at the shifter's output"

[[spec]]
name = "logic_bench_gates"
figure = "logic.gate_failures"
min = 0
max = 0
corners = ["typical"]
reason = "gate-level simulation in Icarus"
about = "Sequencer bench on the gate-level netlist, failed checks"
