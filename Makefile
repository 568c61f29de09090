# ----------------------------------------------------------------------------
# Makefile: build, main job and tests of tcam16x16
# ----------------------------------------------------------------------------
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists sim trim-macro model-windows routed-sen cosim-check test unit signoff clean

all: netlists seq layout

include synth/seq.mk
include layout/layout.mk
include benches/logic/logic.mk
include flow/flow.mk
include benches/montecarlo.mk

# generated netlists
netlists: circuit/tcam_array.sp circuit/tcam16x16.sp circuit/tcam_slice.sp

circuit/tcam_array.sp circuit/tcam16x16.sp circuit/tcam_slice.sp &: circuit/gen_netlists.py \
    circuit/tcam_channel.sp circuit/tcam_src.sp circuit/tcam_sa.sp
	$(PYTHON) circuit/gen_netlists.py

# main job: the whole macro at the typical corner
sim: all
	signoff sim signoff/tcam16x16.toml macro --corner typ_1p20V_25C

# the tester's trim on the whole macro against the slice's, typical process (recorded)
trim-macro: all
	signoff sim signoff/tcam16x16.toml trim_macro --corner typ_1p20V_25C

# the model's trim window over supply and temperature at every process corner (recorded)
MODEL_WINDOWS := build/model_windows
model-windows: all
	signoff sim signoff/tcam16x16.toml model_windows --at vdd=1.08,1.20,1.32 --at temp=-40,25,85 \
	  --out $(MODEL_WINDOWS) -j $(or $(JOBS),4)
	$(PYTHON) doc/model_windows_table.py $(MODEL_WINDOWS)/spec/model_windows doc > doc/model-windows.md

# the mixed sequencer against the gate netlist in the whole macro, typical and cold (recorded)
cosim-check: all
	signoff sim signoff/tcam16x16.toml cosim_check --corner typ_1p20V_25C --out build/cosim_check/typ
	signoff sim signoff/tcam16x16.toml cosim_check --corner ss_1p08V_m40C --out build/cosim_check/ss_cold

# the routed sequencer against the synthesised one in the whole macro, ss 1.08 V 85 C (recorded)
ROUTED_FINAL := build/flow/results/ihp-sg13g2/tcam_seq/base/6_final.v
SEQ_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
routed-sen: all flow
	TMPDIR=/tmp yosys -q -p "read_liberty -lib $(SEQ_LIBERTY); read_verilog $(ROUTED_FINAL); \
	  hierarchy -top tcam_seq; write_json build/flow/tcam_seq_routed.json"
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) synth/json2spice.py --order $(SEQ_PORTS) build/flow/tcam_seq_routed.json \
	  tcam_seq build/flow/tcam_seq_routed.sp
	signoff sim signoff/tcam16x16.toml routed_sen --corner ss_1p08V_85C --out build/routed_sen

# unit tests, build from source, then sign-off of every configuration
test: all unit seq-test seq-test-gate layout-rules signoff

unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== pending (signoff/pending)"; cat signoff/pending; \
	echo "== ngspice CPU time"; \
	$(PYTHON) -m tcam.cpu $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS)) || status=1; \
	exit $$status

clean:
	rm -rf build
