# CHARACTERISATION
# Parameter sets of the logic bench, one a corner, with temperature ends and supply steps.
# Each takes about an hour of CPU (make -j2 runs two corners at once).
CHAR_CORNERS := typical slow fast
CHAR_CASES := $(foreach corner,$(CHAR_CORNERS),tests/cases/char_$(corner).json)
CHAR_DEPENDS := nowdq/characterise.py nowdq/decks.py nowdq/dram.py nowdq/channel.py nowdq/spice.py nowdq/measure.py \
	signoff/nowdq.limits.toml $(NETLISTS) $(wildcard spice/*.spice)

.PHONY: char-cases

char-cases: $(CHAR_CASES)

tests/cases/char_%.json: $(CHAR_DEPENDS) | build/deps.stamp
	$(PYTHON) -m nowdq.characterise --corner $* --full --out $@
