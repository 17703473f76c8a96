# LAYOUT
# The pixel core drawn from the kit's PCells, into build/gds/.

KLAYOUT      ?= klayout
KLAYOUT_KIT  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_CELLS := follower comparator pulse_chain reset_counter pixel

.PHONY: layout layout-png

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

# The kit's PCell library writes its preprocessed modules under fixed names in TMPDIR, so two layout runs at
# once (the planted faults build side by side) remove each other's files. Each run gets its own, and an ERROR
# line from klayout fails the build, since klayout itself still exits 0.
$(LAYOUT_CELLS:%=build/gds/%.gds) &: layout/pixel_layout.py $(LAYOUT_CELLS:%=spice/%.spice)
	@test -d $(KLAYOUT_KIT) || { echo "layout: no kit at $(KLAYOUT_KIT) (is PDK_ROOT set?)" >&2; exit 1; }
	@mkdir -p build
	set -o pipefail; tmp=$$(mktemp -d); \
	TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_KIT) $(KLAYOUT) -zz -rd out=build/gds -r layout/pixel_layout.py 2>&1 \
		| tee build/layout.log; status=$$?; rm -rf $$tmp; \
	if [ $$status -ne 0 ] || grep -q '^ERROR' build/layout.log; then rm -f $(LAYOUT_CELLS:%=build/gds/%.gds); exit 1; fi

layout-png: build/gds/pixel.gds
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(KLAYOUT) -zz -rd gds=$< -rd png=doc/pixel_layout.png -r layout/layout_png.py
