# Cost of the lane transient, outside signoff

COST_RUN := build/transient_cost/$(CORNER)
PROFILE_RUN := build/transient_profile/$(CORNER)
WINDOW ?= 20e-9

.PHONY: transient-cost transient-profile

# one long-mode transient at the sweep's codes, pinned to one core, added to the record
transient-cost: setup .WAIT all
	python3 tools/transient_cost.py --corner $(CORNER) --out $(COST_RUN) --record doc/records/transient_cost.md \
	  --commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches tools || echo ' with local changes')" \
	  $(if $(CORE),--core $(CORE)) $(if $(BOOST),--boost $(BOOST)) $(if $(CODE),--code $(CODE))

# a window of the same transient with each block in turn replaced by its load, pinned to one core
transient-profile: setup .WAIT all
	python3 tools/lane_profile.py --corner $(CORNER) --out $(PROFILE_RUN) --window $(WINDOW) \
	  $(if $(CORE),--core $(CORE)) $(if $(BLOCKS),--blocks $(BLOCKS))
