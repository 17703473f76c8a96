# DATASHEET
# The rows of doc/datasheet.md and its plots, from the signoff run under build/signoff/binwell and the model's
# records under build/model. Every input must be there: a missing one stops the target.

.PHONY: datasheet
datasheet: setup
	$(PYTHON) scripts/datasheet.py --run build/signoff/binwell --model build/model \
		--commit $$(git rev-parse --short HEAD) --out doc
