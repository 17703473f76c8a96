# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, on the
# schematic, outside CI. The table goes to doc/crossings.md.

CROSSING_CORNERS := ss_high_cold,ff_low_hot,ff_passives_wcs,ss_passives_bcs
CROSSING_BENCHES := comparator_dc block_follower block_pulse_chain block_reset_counter count startup \
                    support_shifter support_sink support_sleep

.PHONY: crossings
crossings: setup sequencer
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--schematic --out build/crossings | tee build/crossings.log
	$(PYTHON) scripts/crossings_table.py build/crossings.log doc/crossings.md build/crossings/spec "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches signoff || echo " with local changes")"
