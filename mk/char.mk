# Block characterisation for the link model

# tables of one corner, outside signoff
.PHONY: characterise
characterise:
	python3 benches/characterise.py --out build/char/$(CORNER) --corner $(CORNER)
