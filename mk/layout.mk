# ------------------------------------------------------------------------------
# layout.mk    GDS of the drawn core
# ------------------------------------------------------------------------------

LAYOUT_GDS := build/gds/sustz_core.gds

.PHONY: layout

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/sustz_core.py
	@mkdir -p $(@D)
	$(PYTHON) layout/sustz_core.py $@
