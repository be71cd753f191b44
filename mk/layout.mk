# drawn blocks, from Magic Tcl scripts

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := $(BUILD)/layout
LAYOUT_GDS := $(patsubst layout/%.tcl,$(LAYOUT_DIR)/%.gds,$(wildcard layout/ph_*.tcl))

ALL += $(LAYOUT_GDS)

.PHONY: layout
layout: $(LAYOUT_GDS)

# draw one block in batch, writing its GDS beside the log; the script takes its sizes from the
# schematics, so a changed circuit redraws it
$(LAYOUT_DIR)/%.gds: layout/%.tcl $(wildcard circuits/*.sp)
	@mkdir -p $(LAYOUT_DIR)
	@echo "magic: drawing $*"
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1 \
	    || { tail -n 40 $*.log; exit 1; }
	@test -s $@ || { tail -n 40 $(LAYOUT_DIR)/$*.log; echo "magic: $* wrote no GDS" >&2; exit 1; }
