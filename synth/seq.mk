# ----------------------------------------------------------------------------
# seq.mk: synthesis, netlist and bench targets of tcam_seq
# ----------------------------------------------------------------------------
# Included by the top Makefile; paths are relative to the project root.

PDK_ROOT ?= /opt/pdk
SEQ_KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SEQ_KIT_MODELS := $(SEQ_KIT_VERILOG)/sg13g2_stdcell.v $(SEQ_KIT_VERILOG)/sg13g2_udp.v
SEQ_BUILD := build/synth
SEQ_TEST_BUILD := build/seq
SEQ_PORTS := CLK,RST_N,CMD_SEARCH,CMD_WRITE,ADDR,WDATA,WCARE,KEY,FLAG,DONE,SEN,WCLK,SEL,WX,WY,KEYQ,MATCH,MATCH_RSV,ERR
SEQ_PARAMS := tests/cases/model_params_round.txt
SEQ_BENCH := benches/logic/seqbench.sv model/tcam16x16_model.sv model/tcam_model.sv
SEQ_IVERILOG := iverilog -g2012 -gspecify -DSDF='"tests/seq/tcam_seq_delays.sdf"' -s seqbench
# compile, keeping the log; the kit models' timing-check and ifnone notes are expected
define seq_compile
	@mkdir -p $(SEQ_TEST_BUILD)
	$(SEQ_IVERILOG) -o $@ $(1) > $(basename $@).log 2>&1 || { cat $(basename $@).log; rm -f $@; exit 1; }
	@grep -v -e 'Timing checks are not supported' -e 'ifnone with an edge' $(basename $@).log || true
endef
# run on the round model parameters; passes on exactly `failures = 0`
define seq_run
	vvp -n $(1) +model_params=$(SEQ_PARAMS) > $(basename $(1)).out 2>&1; status=$$?; \
	cat $(basename $(1)).out; test $$status -eq 0 && grep -qx 'failures = 0' $(basename $(1)).out
endef

.PHONY: seq seq-mixed seq-test seq-test-gate seq-smoke

# gate netlist as kit subcircuits
seq: $(SEQ_BUILD)/tcam_seq.sp seq-mixed

$(SEQ_BUILD)/tcam_seq.json $(SEQ_BUILD)/tcam_seq.v &: rtl/tcam_seq.sv synth/tcam_seq.tcl
	@mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -l $(SEQ_BUILD)/yosys.log -c synth/tcam_seq.tcl

$(SEQ_BUILD)/tcam_seq.sp: $(SEQ_BUILD)/tcam_seq.json synth/json2spice.py
	PDK_ROOT=$(PDK_ROOT) python3 synth/json2spice.py --order $(SEQ_PORTS) $< tcam_seq $@

# inner logic as an Icarus core under d_cosim, pin and analog cells on transistors
SEQ_ANALOG := FLAG,DONE
SEQ_CORE_VVP := $(abspath $(SEQ_BUILD)/tcam_seq_core.vvp)
seq-mixed: $(SEQ_BUILD)/tcam_seq_mixed.sp $(SEQ_BUILD)/tcam_seq_core.vvp

$(SEQ_BUILD)/tcam_seq_core.v $(SEQ_BUILD)/tcam_seq_mixed.sp &: $(SEQ_BUILD)/tcam_seq.json synth/partition.py \
    synth/json2spice.py
	PDK_ROOT=$(PDK_ROOT) python3 synth/partition.py --order $(SEQ_PORTS) --analog $(SEQ_ANALOG) $< tcam_seq \
	  $(SEQ_BUILD)/tcam_seq_core.v $(SEQ_BUILD)/tcam_seq_mixed.sp $(SEQ_CORE_VVP)

$(SEQ_BUILD)/tcam_seq_core.vvp: $(SEQ_BUILD)/tcam_seq_core.v
	iverilog -g2012 -gspecify -s tcam_seq_core -o $@ $< $(SEQ_KIT_MODELS) > $(basename $@).log 2>&1 \
	  || { cat $(basename $@).log; rm -f $@; exit 1; }
	@grep -v -e 'Timing checks are not supported' -e 'ifnone with an edge' $(basename $@).log || true

# RTL bench on the model
seq-test: $(SEQ_TEST_BUILD)/rtl.vvp $(SEQ_PARAMS)
	$(call seq_run,$<)

$(SEQ_TEST_BUILD)/rtl.vvp: $(SEQ_BENCH) tests/seq/tcam_seq_delays.sdf rtl/tcam_seq.sv
	$(call seq_compile,$(SEQ_BENCH) rtl/tcam_seq.sv $(SEQ_KIT_MODELS))

# gate-level bench on the model
seq-test-gate: $(SEQ_TEST_BUILD)/gate.vvp $(SEQ_PARAMS)
	$(call seq_run,$<)

$(SEQ_TEST_BUILD)/gate.vvp: $(SEQ_BENCH) tests/seq/tcam_seq_delays.sdf $(SEQ_BUILD)/tcam_seq.v
	$(call seq_compile,$(SEQ_BENCH) $(SEQ_BUILD)/tcam_seq.v $(SEQ_KIT_MODELS))

# transistor netlist smoke check
seq-smoke: $(SEQ_BUILD)/tcam_seq.sp
	benches/blocks/run benches/blocks/seq_smoke.sp tt 1.2 25
