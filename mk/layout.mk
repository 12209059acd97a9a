# drawn core, GDS under build/layout
.PHONY: layout layout-png

layout:
	$(PYTHON) layout/core.py

# redraw the committed pictures of the layouts
layout-png:
	$(PYTHON) layout/core.py --png
