# 300-sample CDS offset run, outside the main job
OFFSET300_OUT := build/offset300
OFFSET300_SAMPLES := 300
OFFSET300_JOBS ?= 4

# mean and sigma (n - 1) of every figure that the samples print
OFFSET300_STATS := /^[a-z0-9_]+ += +[-+0-9.eE]+ *$$/ { n[$$1]++; sum[$$1] += $$3; square[$$1] += $$3 * $$3 } \
  END { for (name in n) { mean = sum[name] / n[name]; \
    var = n[name] > 1 ? (square[name] - n[name] * mean * mean) / (n[name] - 1) : 0; \
    printf "%-14s samples %4d  mean %12.6g  sigma %12.6g\n", name, n[name], mean, sqrt(var > 0 ? var : 0) } }

.PHONY: offset300

offset300: rtl layout
	@mkdir -p build
	@echo "signoff sim offset at tt, $(OFFSET300_SAMPLES) samples on $(OFFSET300_JOBS) cores, log in build/offset300.log"
	@signoff sim signoff/dualgain.toml offset --corner tt --samples $(OFFSET300_SAMPLES) \
	  -j $(OFFSET300_JOBS) --out $(OFFSET300_OUT) > build/offset300.log 2>&1; status=$$?; \
	  grep '^row ' build/offset300.log; \
	  awk '$(OFFSET300_STATS)' $(OFFSET300_OUT)/spec/offset/*/run.log | sort; \
	  count=$$(grep -l '^hg_offset_mv = ' $(OFFSET300_OUT)/spec/offset/*/run.log 2>/dev/null | wc -l); \
	  echo "$$count of $(OFFSET300_SAMPLES) samples finished"; \
	  [ $$status -eq 0 ] && [ $$count -eq $(OFFSET300_SAMPLES) ]
