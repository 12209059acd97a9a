# Sequencer testbench and reset test, outside signoff
SEQ_OUT := build/seq

.PHONY: seq

seq:
	@mkdir -p $(SEQ_OUT)
	SIGNOFF_DIR=$(SEQ_OUT) $(PYTHON) -m dualgain.seqtb
