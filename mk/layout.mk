# LAYOUT
# The drawn core from layout/core.tcl, and our own check of two of the kit's rules on it.

MAGIC ?= magic
MAGIC_RC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
export PYTHON_EXE
LAYOUT_CELLS := lna_stack lna_buffer lna_bias
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
# lna_core places the three for the picture and the strap lengths; no check reads it
CORE_GDS := build/layout/lna_core.gds

.PHONY: layout pex layout-rules layout-picture

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) $(CORE_GDS) &: layout/core.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $(LAYOUT_GDS) $(CORE_GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| { tail -20 build/layout/magic.log; exit 1; }
	@for gds in $(LAYOUT_GDS) $(CORE_GDS); do test -s $$gds || { echo "Magic wrote no $$gds; see build/layout/magic.log"; exit 1; }; done
	$(PYTHON_EXE) layout/extblock.py $(LAYOUT_GDS)

# The netlists that signoff/dablna.toml simulates: Magic's extraction of each cell
# (signoff extract, capacitance only), with each transistor's fingers merged into one
# instance with m by dablna/fingers.py, which keeps their total junctions. Merged,
# the self-test bench runs in about half the time, with the same figures.
PEX_NETLISTS := $(LAYOUT_CELLS:%=build/pex/%.spice)

pex: $(PEX_NETLISTS)

$(PEX_NETLISTS) &: $(LAYOUT_GDS) $(LAYOUT_CELLS:%=cells/%.spice) dablna/fingers.py signoff/core.toml
	@mkdir -p build/pex
	signoff extract signoff/core.toml $(LAYOUT_CELLS)
	for cell in $(LAYOUT_CELLS); do \
	  python3 -m dablna.fingers build/extracted/$$cell.spice build/pex/$$cell.spice || exit 1; \
	done

# LU.b and the wide-line spaces; the figures stay in build/layout/rules.txt
layout-rules: layout
	$(PYTHON_EXE) layout/rules.py $(LAYOUT_GDS) > build/layout/rules.txt; \
		status=$$?; grep -v -e '= none' -e '_violations = 0' build/layout/rules.txt; exit $$status

# doc/core_layout.png is committed; this remakes it
layout-picture: $(CORE_GDS)
	$(PYTHON_EXE) layout/picture.py $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/core_layout.png $(CORE_GDS)

TEST_TARGETS += layout-rules
