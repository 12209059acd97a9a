# LG slope through the HG clip at code 16, outside the main job
LG_SLOPE_OUT := build/lg_slope
LG_SLOPE_CORNERS ?= tt,ss,ff
LG_SLOPE_JOBS ?= 2

.PHONY: lg-slope

# run each corner, then gather their tables under one header
lg-slope: rtl layout
	@mkdir -p build
	@echo "signoff sim lgslope at $(LG_SLOPE_CORNERS) on $(LG_SLOPE_JOBS) cores, log in build/lg_slope.log"
	@signoff sim signoff/dualgain.toml lgslope --corner $(LG_SLOPE_CORNERS) -j $(LG_SLOPE_JOBS) \
	  --out $(LG_SLOPE_OUT) > build/lg_slope.log 2>&1; status=$$?; \
	  rm -f build/lg_slope.txt; missing=0; \
	  for corner in $$(echo $(LG_SLOPE_CORNERS) | tr , ' '); do \
	    table=$(LG_SLOPE_OUT)/spec/lgslope/$$corner/lg_slope.txt; \
	    if [ ! -f $$table ]; then echo "no table at $$corner"; missing=1; \
	    elif [ -f build/lg_slope.txt ]; then tail -n +2 $$table >> build/lg_slope.txt; \
	    else cat $$table > build/lg_slope.txt; fi; \
	  done; \
	  [ -f build/lg_slope.txt ] && cat build/lg_slope.txt; \
	  [ $$status -eq 0 ] && [ $$missing -eq 0 ]
