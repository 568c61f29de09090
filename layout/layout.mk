# ----------------------------------------------------------------------------
# layout.mk: drawn sense channel, its own rule check and sign-off
# ----------------------------------------------------------------------------
# Included by the top Makefile; paths are relative to the project root.

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
LAYOUT_BUILD := build/layout
LAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-rules layout-signoff

# channel GDS from the kit's PCells
layout: $(LAYOUT_BUILD)/tcam_channel.gds

$(LAYOUT_BUILD)/tcam_channel.gds: layout/tcam_channel.py
	@mkdir -p $(LAYOUT_BUILD)
	KLAYOUT_PATH=$(LAYOUT_KIT) $(PYTHON_EXE) layout/tcam_channel.py $@

# LU.b and wide-metal spacing
layout-rules: $(LAYOUT_BUILD)/tcam_channel.gds
	$(PYTHON) layout/rules.py $<

# DRC, LVS and extraction of the channel alone
layout-signoff: $(LAYOUT_BUILD)/tcam_channel.gds
	signoff run signoff/tcam_channel.toml --only drc,lvs,pex
	signoff extract signoff/tcam_channel.toml tcam_channel
