# datasheet tables and plots from signoff's runs and the model's records
RUNS ?= build/signoff
MODEL_RECORDS ?= build/model
LABEL ?=

.PHONY: datasheet
datasheet: deps
	$(PYTHON) -m dualgain.datasheet --runs $(RUNS) --model $(MODEL_RECORDS) $(if $(LABEL),--label "$(LABEL)")
