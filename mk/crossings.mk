# Crossing corners, outside CI
.PHONY: crossings
crossings: rtl layout
	bash crossings/run.sh
