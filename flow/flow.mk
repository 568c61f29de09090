# ----------------------------------------------------------------------------
# flow.mk: stock OpenROAD flow of tcam_seq
# ----------------------------------------------------------------------------
# Included by the top Makefile; paths are relative to the project root.
PYTHON ?= python3

.PHONY: flow

# routed sequencer, slack at the slow and fast corners, router violations
flow:
	$(PYTHON) flow/run.py --work build/flow
