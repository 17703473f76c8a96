# COUNT MARGIN
# Fixed-seed mismatch dies of the channel, one 800 nA exposure each, and the dead time's attribution to each
# device's threshold mismatch. Both run outside CI; their records go into doc/count_margin.md with the commit.
# make dies DIES_CORNERS=slow_cold

DIES_SAMPLES ?= 30
DIES_CORNERS ?= slow_cold typical
RECORD_COMMIT = commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches signoff binwell layout || echo " with local changes")

.PHONY: dies attribution

dies: setup sequencer layout
	@mkdir -p build/dies
	status=0; for corner in $(DIES_CORNERS); do \
		signoff sim signoff/count/count.toml count_die --corner $$corner --samples $(DIES_SAMPLES) \
			--out build/dies/$$corner > build/dies/$$corner.log 2>&1 || status=$$?; \
		echo "$(RECORD_COMMIT)"; \
		$(PYTHON) -m binwell.dies build/dies/$$corner $$corner || status=1; \
	done; exit $$status

attribution: setup sequencer
	set -o pipefail; echo "$(RECORD_COMMIT)"; \
	signoff sim signoff/count/count.toml td_attribution --corner slow_cold --out build/attribution \
		| tee build/attribution.log
