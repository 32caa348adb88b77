# LAYOUT
# The drawn core from layout/core.tcl, and our own check of two of the kit's rules on it.

MAGIC ?= magic
MAGIC_RC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
export PYTHON_EXE
LAYOUT_CELLS := lna_stack lna_buffer
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)

.PHONY: layout layout-rules layout-picture

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/core.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $(LAYOUT_GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| { tail -20 build/layout/magic.log; exit 1; }
	@for gds in $(LAYOUT_GDS); do test -s $$gds || { echo "Magic wrote no $$gds; see build/layout/magic.log"; exit 1; }; done
	$(PYTHON_EXE) layout/extblock.py $(LAYOUT_GDS)

# LU.b and the wide-line spaces; the figures stay in build/layout/rules.txt
layout-rules: layout
	$(PYTHON_EXE) layout/rules.py $(LAYOUT_GDS) > build/layout/rules.txt; \
		status=$$?; grep -v -e '= none' -e '_violations = 0' build/layout/rules.txt; exit $$status

# doc/core_layout.png is committed; this remakes it
layout-picture: layout
	$(PYTHON_EXE) layout/picture.py $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/core_layout.png $(LAYOUT_GDS)

TEST_TARGETS += layout-rules
