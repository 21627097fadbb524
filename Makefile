PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := path_1x path_2x adaptive_bias bias_gen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
FREQ ?= 28e9
PIN ?= -20:2:6

.PHONY: all setup netlists typ sweep test clean

all: typ

# SET-UP
setup: build/setup.done

build/setup.done: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# NETLISTS AND MODEL HEADERS
netlists: setup $(NETLISTS) build/models/tt.spice

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_subckt 1' -o build/xschem $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

build/models/tt.spice: signoff/harka.limits.toml harka/corners.py
	$(PYTHON) -m harka.corners

# TYPICAL RUN
typ: netlists
	$(PYTHON) -m harka.run sp --corner tt
	$(PYTHON) -m harka.sparams run/sp --s2p run/harka.s2p
	$(PYTHON) -m harka.run tran --corner tt
	$(PYTHON) -m harka.sweep run/tran --table

sweep: netlists
	$(PYTHON) -m harka.run tran --corner tt --folder run/sweep --param f0=$(FREQ) --pin $(PIN)
	$(PYTHON) -m harka.sweep run/sweep --table

# TESTS AND SIGN-OFF
test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run signoff/harka.toml

clean:
	rm -rf build run
