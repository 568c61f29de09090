tcam_seq: valid bits against SEL on back-to-back writes
* ----------------------------------------------------------------------------
* seq_valid.sp: valid-bit clock against SEL on back-to-back writes
* ----------------------------------------------------------------------------
* Cycle 1 resets, cycle 2 writes word 0 and cycle 3 word 1, with the pins
* changed 0.3 ns after CLK rise as the macro bench does. After cycle 2's
* CLK fall the address latches reopen with ADDR already 1, so SEL moves
* while the valid bits' gated clock is on its way: sel_margin is the time
* from that clock's rise to SEL_1's rise, and valid_0 and valid_1 read the
* bits after it (expected 1 and 0). Build the netlist first (make seq).

* kit cells and netlist
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/synth/tcam_seq.sp

* supply and clock (200 MHz, first rise at 2.5 ns)
Vvdd vdd_pin 0 'vdd'
Vclk clk 0 pulse(0 'vdd' 2.5n 50p 50p 2.45n 5n)

* commands, 0.3 ns after each rise; reset 0.3 ns after its fall
Vrst rst_n 0 pwl(0 0 5.3n 0 5.35n 'vdd')
Vwrite cmd_write 0 pwl(0 0 2.8n 0 2.85n 'vdd' 12.8n 'vdd' 12.85n 0)
Vaddr addr_0 0 pwl(0 0 7.8n 0 7.85n 'vdd')
Vwdata wdata_0 0 'vdd'
Vwcare wcare_0 0 'vdd'

* sequencer, unused inputs grounded
Xseq clk rst_n 0 cmd_write addr_0 0 0 0 0 wdata_0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wcare_0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sen
+ wclk sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13
+ sel_14 sel_15 sel_16 wx_0 wx_1 wx_2 wx_3 wx_4 wx_5 wx_6 wx_7 wx_8 wx_9 wx_10 wx_11 wx_12
+ wx_13 wx_14 wx_15 wy_0 wy_1 wy_2 wy_3 wy_4 wy_5 wy_6 wy_7 wy_8 wy_9 wy_10 wy_11 wy_12 wy_13
+ wy_14 wy_15 keyq_0 keyq_1 keyq_2 keyq_3 keyq_4 keyq_5 keyq_6 keyq_7 keyq_8 keyq_9 keyq_10
+ keyq_11 keyq_12 keyq_13 keyq_14 keyq_15 match_0 match_1 match_2 match_3 match_4 match_5
+ match_6 match_7 match_8 match_9 match_10 match_11 match_12 match_13 match_14 match_15
+ match_rsv err vdd_pin 0 tcam_seq

* output loads: WCLK to 17 word-line drivers, SEL to one each
Csen sen 0 150f
Cwclk wclk 0 100f
Csel0 sel_0 0 10f
Csel1 sel_1 0 10f

* checks
.meas tran sel_margin trig v(xseq.valid_clock) val='vdd/2' rise=2 targ v(sel_1) val='vdd/2' rise=1
.meas tran valid_0 find v(xseq.valid_0) at=12n
.meas tran valid_1 find v(xseq.valid_1) at=12n

.option method=gear reltol=1e-4
.save v(clk) v(wclk) v(sel_0) v(sel_1) v(xseq.valid_clock) v(xseq.valid_0) v(xseq.valid_1)
.tran 10p 13n

.control
set num_threads=1
run
.endc
.end
