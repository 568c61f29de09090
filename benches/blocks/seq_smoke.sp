* ----------------------------------------------------------------------------
* seq_smoke.sp: transistor-level smoke check of the tcam_seq netlist
* ----------------------------------------------------------------------------
* Cycle 1 searches under reset, cycle 2 writes word 0, cycle 3 searches with
* FLAG_0 and DONE high, cycle 4 idles. Expected: SEN on cycles 1 and 3 only,
* WCLK and SEL_0 on cycle 2, MATCH_0 high and ERR low 2 ns after the third
* fall, MATCH_0 low 2 ns after the fourth. clk_to_match is the outputs' delay.
* KEY_1 moves while CLK is high in cycle 3, so KEYQ_1 follows at the fall.
* Build the netlist first (make seq).

* kit cells and netlist
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/synth/tcam_seq.sp

* supply and clock (200 MHz, first rise at 2.5 ns)
* ngspice takes a node named like a parameter (vdd) past about the 100th node
* of a subcircuit call for that parameter's value: the supply node is vdd_pin.
Vvdd vdd_pin 0 'vdd'
Vclk clk 0 pulse(0 'vdd' 2.5n 50p 50p 2.45n 5n)

* commands, set up 1.5 ns before each rise
Vrst rst_n 0 pwl(0 0 6n 0 6.05n 'vdd')
Vsearch cmd_search 0 pwl(0 'vdd' 6n 'vdd' 6.05n 0 11n 0 11.05n 'vdd' 16n 'vdd' 16.05n 0)
Vwrite cmd_write 0 pwl(0 0 6n 0 6.05n 'vdd' 11n 'vdd' 11.05n 0)
Vwdata wdata_0 0 'vdd'
Vwcare wcare_0 0 'vdd'
Vkey key_0 0 pwl(0 0 6n 0 6.05n 'vdd')
Vkey1 key_1 0 pwl(0 0 13n 0 13.05n 'vdd')

* core answer of the third cycle
Vflag flag_0 0 pwl(0 0 13.5n 0 13.55n 'vdd')
Vdone done 0 pwl(0 0 13.5n 0 13.55n 'vdd')

* sequencer, unused inputs grounded
Xseq clk rst_n cmd_search cmd_write 0 0 0 0 0 wdata_0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wcare_0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 key_0 key_1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 flag_0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 done sen wclk sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11
+ sel_12 sel_13 sel_14 sel_15 sel_16 wx_0 wx_1 wx_2 wx_3 wx_4 wx_5 wx_6 wx_7 wx_8 wx_9 wx_10
+ wx_11 wx_12 wx_13 wx_14 wx_15 wy_0 wy_1 wy_2 wy_3 wy_4 wy_5 wy_6 wy_7 wy_8 wy_9 wy_10 wy_11
+ wy_12 wy_13 wy_14 wy_15 keyq_0 keyq_1 keyq_2 keyq_3 keyq_4 keyq_5 keyq_6 keyq_7 keyq_8 keyq_9
+ keyq_10 keyq_11 keyq_12 keyq_13 keyq_14 keyq_15 match_0 match_1 match_2 match_3 match_4
+ match_5 match_6 match_7 match_8 match_9 match_10 match_11 match_12 match_13 match_14 match_15
+ match_rsv err vdd_pin 0 tcam_seq

* output loads: SEN to the sources, WCLK to 17 word-line drivers
Csen sen 0 150f
Cwclk wclk 0 100f

* checks
.meas tran clk_to_sen trig v(clk) val='vdd/2' rise=3 targ v(sen) val='vdd/2' rise=2
.meas tran sen_fall_after_clk trig v(clk) val='vdd/2' fall=3 targ v(sen) val='vdd/2' fall=2
.meas tran clk_to_wclk trig v(clk) val='vdd/2' rise=2 targ v(wclk) val='vdd/2' rise=1
.meas tran sen_in_write max v(sen) from=7n to=10n
.meas tran wclk_in_search max v(wclk) from=12n to=15n
.meas tran sel_0_written find v(sel_0) at=9n
.meas tran wx_0_written find v(wx_0) at=9n
.meas tran keyq_0_cycle_3 find v(keyq_0) at=13n
.meas tran match_0_after_3 find v(match_0) at=17n
.meas tran err_after_3 find v(err) at=17n
.meas tran match_0_under_reset find v(match_0) at=6n
.meas tran match_0_idle find v(match_0) at=22n
.meas tran clk_to_match trig v(clk) val='vdd/2' fall=3 targ v(match_0) val='vdd/2' rise=1
.meas tran clk_fall_to_clock_n trig v(clk) val='vdd/2' fall=3 targ v(xseq.clock_n) val='vdd/2' rise=3
.meas tran key_to_keyq trig v(key_0) val='vdd/2' rise=1 targ v(keyq_0) val='vdd/2' rise=1
.meas tran clk_fall_to_keyq trig v(clk) val='vdd/2' fall=3 targ v(keyq_1) val='vdd/2' rise=1
.meas tran sen_pulses_at_19n integ v(sen) from=0 to=19n

.option method=gear reltol=1e-4
.save v(clk) v(sen) v(wclk) v(sel_0) v(wx_0) v(key_0) v(keyq_0) v(keyq_1) v(match_0) v(err)
.save v(xseq.clock_n)
.tran 10p 22.5n

.control
set num_threads=1
run
.endc
.end
