# ----------------------------------------------------------------------------
# logic.mk: logic bench and reset test on the model
# ----------------------------------------------------------------------------
# Included by the top Makefile; paths are relative to the project root. Both
# run in build/ (or $SIGNOFF_DIR) on the round model parameters.

PYTHON ?= python3
LOGIC_PARAMS := tests/cases/model_params_round.txt

.PHONY: seqbench seqreset

# self-checking bench, RTL sequencer on the model
seqbench:
	$(PYTHON) benches/seqbench.py --params $(LOGIC_PARAMS)

# reset from power-up, RTL and gate netlist
seqreset: build/synth/tcam_seq.v
	$(PYTHON) benches/seqreset.py --params $(LOGIC_PARAMS)
