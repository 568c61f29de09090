# ----------------------------------------------------------------------------
# constraint.sdc: timing of tcam_seq at 200 MHz
# ----------------------------------------------------------------------------
current_design tcam_seq

# ---- clock ----
create_clock -name CLK -period 5.0 [get_ports CLK]
set_input_transition 0.06 [get_ports CLK]

# ---- derate ----
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---- command and data pins ----
# The macro bench changes them 0.3 ns after CLK rise. The host gets 1.5 ns to
# settle them, so that a write or reset command reaches load_enable before
# CLK falls and opens the address and data latches.
set commands [get_ports {RST_N CMD_SEARCH CMD_WRITE ADDR[*] WDATA[*] WCARE[*] KEY[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $commands
set_input_delay -max 1.5 -clock CLK $commands
set_input_delay -min 0.3 -clock CLK $commands

# ---- flags from the sense channels ----
# A decision lands by CLK fall at the latest (search delay limit 2.5 ns) and
# holds until the next search clears it after CLK rise. The SR latch pulls
# the flag up through 4 um of PMOS, stronger than inv_2.
set flags [get_ports {FLAG[*] DONE}]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y $flags
set_input_delay -max 2.5 -clock CLK $flags
set_input_delay -min 0.0 -clock CLK $flags

# ---- loads ----
# Gates load 2.05 fF per um of width at L = 0.13 um (a 1u/1u inverter takes
# 4.1 fF, tt 1.2 V), wires 0.24 fF per um on Metal2 across the 64 um array.
set_load 0.110 [get_ports SEN]                   ;# SE generator 24.5 um (50 fF), trunk 60 fF
set_load 0.130 [get_ports WCLK]                  ;# 17 word-line NANDs 1u+1u (70 fF), trunk 60 fF
set_load 0.018 [get_ports {KEYQ[*]}]             ;# search-line driver 0.5u+1u (3 fF), wire 15 fF
set_load 0.020 [get_ports {SEL[*]}]              ;# word-line NAND 1u+1u (4 fF), wire 16 fF
set_load 0.018 [get_ports {WX[*] WY[*]}]         ;# write driver 0.5u+1u (3 fF), wire 15 fF
set_load 0.010 [get_ports {MATCH[*] MATCH_RSV ERR}]

# ---- sense enable and write clock ----
# SEN must rise within 0.65 ns of CLK rise (CLK to SEN budget at the worst
# corner). WCLK must fall within 0.65 ns of CLK fall, because the address and
# data latches open only then. Both are held to 0.65 ns on both edges.
set_output_delay -max -rise 4.35 -clock CLK [get_ports {SEN WCLK}]
set_output_delay -max -fall 4.35 -clock CLK -clock_fall -add_delay [get_ports {SEN WCLK}]

# ---- search key ----
# The search lines settle 0.36 ns after KEYQ at ss 1.08 V 85 C, and must be
# settled by CLK rise. KEYQ holds while CLK is high.
set_output_delay -max 0.4 -clock CLK [get_ports {KEYQ[*]}]
set_output_delay -min 0.0 -clock CLK -clock_fall -add_delay [get_ports {KEYQ[*]}]

# ---- row select and write data ----
# They must settle before WCLK rises. The timer opens their latches at CLK
# fall (load_enable below), but in a write cycle they open only when WCLK
# falls, up to 0.65 ns later, so they are required that much before CLK rise.
set_output_delay -max 0.65 -clock CLK [get_ports {SEL[*] WX[*] WY[*]}]

# ---- flags to the host ----
# Valid 2.0 ns after CLK fall.
set_output_delay -max 3.0 -clock CLK -clock_fall [get_ports {MATCH[*] MATCH_RSV ERR}]
set_output_delay -min 0.0 -clock CLK -clock_fall [get_ports {MATCH[*] MATCH_RSV ERR}]

# ---- latch enable of the address and data latches ----
# load_enable closes the latches on CLK rise, before WCLK can rise, so the arc
# from WCLK is cut: through it the timer would close them at WCLK rise and
# ask the pins for a hold they need not give. SEL, WX and WY above cover
# their later opening. Their hold against WCLK fall is not timed here; the
# benches of tests/seq watch them under a high word line.
set_disable_timing -from B -to Y [get_cells load_enable]
