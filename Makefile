PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := path_1x path_2x base_feed adaptive_bias bias_gen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
FREQ ?= 28e9
PIN ?= -20:2:6
CONFIG := signoff/harka.toml

.PHONY: all setup netlists typ sweep corners hot crossed layout test clean

all: typ

include layout/Makefile

# SET-UP
setup: build/setup.done

build/setup.done: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# NETLISTS
netlists: setup $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_subckt 1' -o build/xschem $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# The schematic cores with their estimated wire loads, and the device capacitance that the combiner takes up
# for them (path block bench, schematic)
SCHEMATIC := --schematic --at wires=1 --at cout_main=88.1f --at cout_aux1=79.2f --at cout_aux2=158.8f

# TYPICAL RUN, on the extracted cores, with the Main load of the schematic cores beside it
typ: netlists layout
	-signoff sim $(CONFIG) sp tran --corner tt --samples 0 --out build/typ
	-signoff sim $(CONFIG) tran --corner tt --samples 0 $(SCHEMATIC) --out build/typ_schematic
	@mkdir -p run
	$(PYTHON) -m harka.sparams build/typ/spec/sp/tt --s2p run/harka.s2p
	$(PYTHON) -m harka.sweep build/typ/spec/tran/tt --table
	@echo "schematic Main load:"
	$(PYTHON) -m harka.sweep build/typ_schematic/spec/tran/tt_* --table | grep -E "^netlist|main_load|main_reactance"

sweep: netlists layout
	signoff sim $(CONFIG) tran --corner tt --samples 0 --out build/sweep --at f0=$(FREQ) \
	  $$($(PYTHON) -m harka.sweep --levels=$(PIN))
	$(PYTHON) -m harka.sweep build/sweep/spec/tran/tt_* --table

# CORNER SWEEPS, recorded whether or not a row is missed
corners: netlists layout
	-signoff sim $(CONFIG) tran --corner tt,slow_cold,fast_hot --samples 0 --out build/corners \
	  $$($(PYTHON) -m harka.sweep --levels=-20:2:6)
	$(PYTHON) -m harka.record build/corners/spec/tran doc/corner_sweeps.md

# HOT CORNERS, outside CI and recorded whether or not a row is missed: OP1dB and PAE at back-off at 85 C with
# typical and slow devices at both rail ends (benches/hot.toml). The back-off step runs 12 ns: in 6 ns the Aux
# turn-on with slow devices and high rails still rang by 0.43 dB between the last two windows.
HOT_CORNERS := typical_hot,typical_hot_low,slow_hot_low,slow_hot_high

hot: netlists layout
	-signoff sim benches/hot.toml tran --corner $(HOT_CORNERS) --samples 0 --out build/hot --at t_dwell_bo=12n
	$(PYTHON) -m harka.record build/hot/spec/tran doc/hot_corners.md --title "Hot corners" --target "make hot" \
	  --rows build/hot/spec/table.md

# CROSSED CORNERS, outside CI
crossed: netlists layout
	signoff sim benches/crossed.toml path_block adaptive_block bias_block turn_on startup quiescent \
	  --corner fast_cold_low,slow_hot_high,fast_devices_slow_passives,slow_devices_fast_passives --out build/crossed

# TESTS AND SIGN-OFF; the last step fails when the wake-up bench ran more than 0.3 dB from the back-off inputs of
# the tran sweeps (benches/backoff_inputs.spice is then regenerated with `python3 -m harka.backoff write`)
test: netlists layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/path_1x.toml
	signoff run signoff/path_2x.toml
	signoff run signoff/harka.toml
	$(PYTHON) -m harka.backoff check build/signoff/harka

clean:
	rm -rf build run
