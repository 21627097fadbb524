MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_CELLS := path_1x path_2x
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
LAYOUT_PEX := $(LAYOUT_CELLS:%=build/layout/%.pex.spice)

.PHONY: layout

layout: $(LAYOUT_GDS) $(LAYOUT_PEX) $(LAYOUT_CELLS:%=doc/layout_%.png)

build/layout/npn13G2.gds: layout/finish.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/finish.py $@ --devices 1 2 10

build/layout/%.gds: layout/path.tcl layout/finish.py build/layout/npn13G2.gds
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && LAYOUT_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/path.tcl > magic.log 2>&1 < /dev/null
	mv build/layout/$*/$*.gds $@
	$(PYTHON_EXE) layout/finish.py $@

doc/layout_%.png: build/layout/%.gds layout/finish.py
	$(PYTHON_EXE) layout/finish.py $< --png $@

# The netlist that the models configuration simulates: signoff's capacitance extraction with its floating
# conductors eliminated
build/layout/%.pex.spice: build/layout/%.gds build/xschem/%.spice layout/reduce.py
	signoff extract signoff/$*.toml $*
	python3 layout/reduce.py build/extracted/$*.spice $@
