# Records on the channel model, outside the main job
MODEL_RUN ?= build/signoff/dualgain.sim.model/spec/model/tt
MODEL_OUT := build/model

.PHONY: model-records model-lg model-hg model-ratio model-random

model-records: model-lg model-hg model-ratio model-random

# one run of the model testbench at tt gives the parameters
$(MODEL_RUN)/dg_channel_parameters.svh:
	signoff sim signoff/dualgain.toml model --corner tt

model-lg model-hg model-ratio model-random: model-%: $(MODEL_RUN)/dg_channel_parameters.svh
	$(PYTHON) -m dualgain.records $(MODEL_RUN) $(MODEL_OUT) $*
