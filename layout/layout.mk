# Drawn unit array

PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD := build/layout

.PHONY: layout layout-picture

layout: $(LAYOUT_BUILD)/dac_array.gds

# Sign-off reads the drawn array, and CI reaches it through make test
signoff: layout

# Magic prints every box it draws, so its log goes to a file and only the script's own lines are shown
$(LAYOUT_BUILD)/dac_array.gds: layout/dac_array.tcl
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/dac_array.tcl </dev/null >$(LAYOUT_BUILD)/magic.log 2>&1
	grep '^dac_array:' $(LAYOUT_BUILD)/magic.log
	test -s $@

# Picture for the documentation, committed as doc/dac_array_layout.png
layout-picture: $(LAYOUT_BUILD)/dac_array.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/dac_array_layout.png
