PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= typical

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all netlists bench clock test clean

all: netlists build/channel.spice

# NETLISTS
# xschem keeps its state under HOME, so each build gets a private one.
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) | build/cells build/xhome/.xschem
	cd cells && HOME=$(CURDIR)/build/xhome xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/cells -N $*.spice $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

build/cells build/xhome/.xschem:
	mkdir -p $@

netlists: $(NETLISTS)

# CHANNEL
build/channel.spice: nowdq/channel.py build/deps.stamp
	$(PYTHON) -m nowdq.channel $@

# BENCHES
bench: netlists
	$(PYTHON) -m nowdq.spice benches/blocks/$(B).sp --corner $(CORNER) $(if $(SEED),--seed $(SEED))

clock: build/deps.stamp netlists
	$(PYTHON) -m nowdq.clock

# TESTS
build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

test: build/deps.stamp netlists build/channel.spice
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# Block targets of their own (the lane, logic, model data, recorded sweeps)
include $(wildcard mk/*.mk)
