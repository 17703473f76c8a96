# RUNT
# The fine photocurrent sweep near 800 nA across EN_LOOP's fall (review finding R15), one corner a run, on the
# schematic and outside CI. Every corner run so far under build/runt goes into doc/runt.md.
# make runt RUNT_CORNER=slow_cold

RUNT_CORNER ?= typical

.PHONY: runt
runt: setup
	@mkdir -p build/runt
	set -o pipefail; status=0; \
	signoff sim signoff/runt/runt.toml runt --corner $(RUNT_CORNER) --schematic --out build/runt/$(RUNT_CORNER) \
		| tee build/runt/$(RUNT_CORNER).log || status=$$?; \
	$(PYTHON) benches/runt.py record build/runt doc/runt.md && exit $$status
