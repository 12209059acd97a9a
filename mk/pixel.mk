# Pixel layout and its picture
.PHONY: layout-pixel
layout-pixel:
	python3 layout/pixel.py --png
