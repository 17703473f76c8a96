# SEQUENCER

SG13G2_STDCELL    ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQUENCER_LIBERTY := $(SG13G2_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQUENCER_KIT     := $(SG13G2_STDCELL)/spice/sg13g2_stdcell.spice
SEQUENCER_CELLS_V := $(SG13G2_STDCELL)/verilog/sg13g2_stdcell.v $(SG13G2_STDCELL)/verilog/sg13g2_udp.v

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale
CHANNEL_MODEL  := model/channel_model.sv
CHANNEL_PARAMS ?= model/channel_typical.params

.PHONY: sequencer cosim logic-bench

sequencer: build/sequencer.spice

# One synthesis run writes both netlists: the JSON that becomes build/sequencer.spice (transistors) and
# the gate-level Verilog that the whole-macro runs co-simulate.
build/sequencer.json build/sequencer_gl.v &: rtl/sequencer.sv rtl/clock_gate.sv scripts/synth_sequencer.ys
	@mkdir -p build
	@test -f $(SEQUENCER_LIBERTY) || { echo "sequencer: no Liberty at $(SEQUENCER_LIBERTY) (is PDK_ROOT set?)" >&2; exit 1; }
	ln -sf $(SEQUENCER_LIBERTY) build/sg13g2_stdcell_typ.lib
	$(YOSYS) -q -l build/synth_sequencer.log -s scripts/synth_sequencer.ys

build/sequencer.spice: build/sequencer.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< $@ --kit $(SEQUENCER_KIT)

# CO-SIMULATED VIEW
# The gate-level netlist with the kit's Verilog cell models, compiled for d_cosim (spice/sequencer_cosim.spice).
# Icarus prints "sorry" lines for the cell models' conditional specify paths, which it does not time.
# compile_gates(top, log): the prerequisites with the cell models, top module $(1), the compiler's lines kept in $(2).
define compile_gates
	@mkdir -p build
	@for file in $(SEQUENCER_CELLS_V); do test -f $$file || { echo "$@: no $$file (is PDK_ROOT set?)" >&2; exit 1; }; done
	$(IVERILOG) -g2012 -Wno-timescale -s $(1) -o $@ $^ $(SEQUENCER_CELLS_V) > $(2) 2>&1 || { cat $(2) >&2; exit 1; }
endef

cosim: build/sequencer_cosim.vvp

build/sequencer_cosim.vvp: rtl/sequencer_cosim.v build/sequencer_gl.v
	$(call compile_gates,sequencer_cosim,build/sequencer_cosim.log)

# LOGIC BENCHES
# The testbench goes first, so its timescale covers the RTL. The channel model goes after the RTL because
# its own finer timescale would otherwise carry over.

build/sequencer_tb.vvp: tb/sequencer_tb.sv rtl/sequencer.sv rtl/clock_gate.sv $(CHANNEL_MODEL)
	@mkdir -p build
	$(IVERILOG) $(IVERILOG_FLAGS) -s sequencer_tb -o $@ $^

build/sequencer_reset_tb.vvp: tb/sequencer_reset_tb.sv rtl/sequencer.sv rtl/clock_gate.sv
	@mkdir -p build
	$(IVERILOG) $(IVERILOG_FLAGS) -s sequencer_reset_tb -o $@ $^

# The same self-checking bench on the gate-level netlist that the whole-macro runs co-simulate.
build/sequencer_gl_tb.vvp: tb/sequencer_tb.sv build/sequencer_gl.v $(CHANNEL_MODEL)
	$(call compile_gates,sequencer_tb,build/sequencer_gl_tb.compile.log)

# Only the figure line reaches stdout, printed under the name given (the third argument). FAIL lines go to
# stderr and the whole log stays in build/. A run that ends early or prints no figure fails. The fourth
# argument holds extra plusargs.
define run_logic_bench
	@$(VVP) -n $(1) $(4) > $(1:.vvp=.log) 2>&1 || { cat $(1:.vvp=.log) >&2; echo "logic-bench: $(1) failed to run" >&2; exit 1; }
	@grep '^FAIL' $(1:.vvp=.log) >&2 || true
	@test "$$(grep -cE '^$(2) = [0-9]+$$' $(1:.vvp=.log))" = 1 || { echo "logic-bench: $(1) printed no single '$(2) = N' line" >&2; exit 1; }
	@grep -E '^$(2) = [0-9]+$$' $(1:.vvp=.log) | sed 's/^$(2) /$(3) /'
endef

logic-bench: build/sequencer_tb.vvp build/sequencer_reset_tb.vvp build/sequencer_gl_tb.vvp
	@test -f $(CHANNEL_PARAMS) || { echo "logic-bench: no channel parameters at $(CHANNEL_PARAMS)" >&2; exit 1; }
	$(call run_logic_bench,build/sequencer_tb.vvp,failures,failures,+channel_params=$(CHANNEL_PARAMS))
	$(call run_logic_bench,build/sequencer_reset_tb.vvp,reset_unknowns,reset_unknowns)
	$(call run_logic_bench,build/sequencer_gl_tb.vvp,failures,gate_failures,+channel_params=$(CHANNEL_PARAMS))
