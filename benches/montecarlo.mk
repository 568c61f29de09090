# ----------------------------------------------------------------------------
# montecarlo.mk: long Monte Carlo against the response surfaces
# ----------------------------------------------------------------------------
# Included by the top Makefile; paths are relative to the project root. 200
# samples (LONG_MC_SAMPLES) at three conditions take about 130 CPU-minutes,
# 65 minutes on two workers and about 35 on four (LONG_MC_WORKERS).
# LONG_MC_MINUTES stops starting samples after that many minutes.

PYTHON ?= python3
LONG_MC := build/long_mc
LONG_MC_LOG := $(LONG_MC)/spec/long_mc/typ_1p20V_25C/command.log

.PHONY: monte-carlo

monte-carlo: netlists
	signoff sim signoff/tcam16x16.toml long_mc --corner typ_1p20V_25C --out $(LONG_MC)
	$(PYTHON) doc/monte_carlo_table.py $(LONG_MC_LOG)
