# LAYOUT
# The drawn core from layout/core.tcl; Magic runs without a display.

MAGIC ?= magic
MAGIC_RC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_CELLS := lna_stack lna_buffer
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)

.PHONY: layout

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/core.tcl layout/extblock.py
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl > build/layout/magic.log 2>&1 \
		|| { tail -20 build/layout/magic.log; exit 1; }
	@for gds in $(LAYOUT_GDS); do test -s $$gds || { echo "Magic wrote no $$gds; see build/layout/magic.log"; exit 1; }; done
	$(PYTHON_EXE) layout/extblock.py $(LAYOUT_GDS)
