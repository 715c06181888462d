# LAYOUT
# The comparator core's drawn leaf cells. Magic writes the GDS, then the rppd cells get
# their EXTBlock; the GDS that signoff reads is the mended one.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := hipsar_comparator hipsar_trim_dac hipsar_ff_sense hipsar_ff_level hipsar_bias hipsar_wavegen
DRAWN_GDS := $(DRAWN:%=build/layout/%.gds)

.PHONY: layout check-layout layout-plot

layout: $(DRAWN_GDS)

build/layout/magic/.done: layout/core.tcl
	@mkdir -p build/layout/magic
	rm -f build/layout/magic/*.gds build/layout/magic/*.marks
	LAYOUT_DIR=build/layout/magic magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl \
		> build/layout/magic.log 2>&1 < /dev/null || { tail -20 build/layout/magic.log; exit 1; }
	@for cell in $(DRAWN); do \
		test -s build/layout/magic/$$cell.gds || { echo "magic wrote no $$cell.gds" >&2; exit 1; }; \
	done
	touch $@

build/layout/%.gds: build/layout/magic/.done layout/mend_rppd.py
	python3 layout/mend_rppd.py build/layout/magic/$*.gds $@

# A drawn cell is compared without its estimated wire loads (Cw*), because its extraction
# now gives the real ones. Every other element of the xschem netlist is kept.
build/layout/schematic/%.spice: build/cells/%.spice
	@mkdir -p build/layout/schematic
	sed -E '/^Cw[0-9]+ /d' $< > $@

layout: $(DRAWN:%=build/layout/schematic/%.spice)

# Own LU.b and wide-metal spacing measure on every drawn cell
check-layout: $(DRAWN_GDS)
	@status=0; for cell in $(DRAWN); do \
		echo "== rules $$cell"; \
		python3 layout/rules.py build/layout/$$cell.gds $$cell || status=1; \
	done; exit $$status

# Plot of the drawn cells with the input pair and the latch outlined, committed in doc/
layout-plot: $(DRAWN_GDS)
	python3 layout/plot.py --width 1400 doc/core_layout.png
