# drawn core, GDS under build/layout
.PHONY: layout layout-png

layout:
	@for script in layout/*.py; do $(PYTHON) $$script || exit 1; done

# redraw the committed pictures of the layouts
layout-png:
	@for script in layout/*.py; do $(PYTHON) $$script --png || exit 1; done
