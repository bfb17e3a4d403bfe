# Interpolator sweep outside signoff

PI_RUN := build/pi/$(CORNER)

.PHONY: pi

# the 64-code clock-path sweep at one corner
pi: setup .WAIT all
	python3 tools/at_corner.py $(CORNER) $(PI_RUN) bash benches/pi.sh
