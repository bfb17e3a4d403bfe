# Interpolator sweep outside signoff

PI_RUN := build/pi/$(CORNER)

.PHONY: pi

# the 64-code clock-path sweep at one corner
pi: setup .WAIT all
	python3 tools/at_corner.py $(CORNER) $(PI_RUN) bash benches/pi.sh

# the clock-path sweep over mismatch samples, recorded for the datasheet
PI_SAMPLES ?= 10
PI_JOBS ?= 2
.PHONY: pi-mismatch
pi-mismatch: setup .WAIT all
	python3 tools/pi_mismatch.py --corner $(CORNER) --samples $(PI_SAMPLES) --jobs $(PI_JOBS) \
	  --out build/pi_mismatch/$(CORNER) --record doc/records/pi_mismatch_$(CORNER).md \
	  --commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches tools || echo ' with local changes')"
