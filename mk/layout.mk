# Hodtherm layout targets

LAYOUT_BUILD := build/layout
LAYOUT_BLOCKS := hod_ring2 hod_ring8 hod_trim hod_gen
LAYOUT_MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout: $(LAYOUT_BLOCKS:%=$(LAYOUT_BUILD)/%.gds)

$(LAYOUT_BUILD)/hod_ring2.gds $(LAYOUT_BUILD)/hod_ring8.gds: layout/hod_ring_stage.tcl

# Draw a block in Magic; a script error or a Magic DRC error fails the target
# (each script prints its progress as lines 'hod_...: ')
$(LAYOUT_BUILD)/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	$(LAYOUT_MAGIC) $< < /dev/null > $(LAYOUT_BUILD)/$*.log 2>&1 || true
	grep '^hod_[a-z0-9_]*:' $(LAYOUT_BUILD)/$*.log
	@if ! grep -q '^hod_[a-z0-9_]*: wrote .*/$*\.gds$$' $(LAYOUT_BUILD)/$*.log; then \
		echo "layout: $* failed, see $(LAYOUT_BUILD)/$*.log"; rm -f $@; exit 1; fi

# Render the drawn blocks into doc/layout.png, which is committed with its
# generator scripts/layout_png.py
layout-png: layout
	@test -n "$(PYTHON_EXE)" || { echo "layout-png: PYTHON_EXE (a Python with the klayout module) is not set"; exit 1; }
	$(PYTHON_EXE) scripts/layout_png.py doc/layout.png $(LAYOUT_BLOCKS)
