tcam_seq power: supply charge per search cycle
* ----------------------------------------------------------------------------
* seq_power.sp: supply charge of the tcam_seq gate netlist
* ----------------------------------------------------------------------------
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuit/tcam_sldrv.sp
.include $ROOT/build/synth/tcam_seq.sp

* stimulus switches
* keyon and flagon scale the random keys and flags, searchon the search
* commands and DONE; the control block reruns with them off to split the charge.
.param keyon=1 flagon=1 searchon=1
.option method=gear reltol=1e-3 pivtol=1e-18

* ----------------------------------------------------------------------------
* supplies and clock
* ----------------------------------------------------------------------------
* The sequencer's supply node is not named vdd: on a call of over about 100
* nodes ngspice reads such a node as the parameter of the same name.
vseq vdd_seq 0 {vdd}
vdrv vdd_drv 0 {vdd}
vclk clk     0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)

* ----------------------------------------------------------------------------
* pattern: reset, writes to words 11 and 14, eight searches
* ----------------------------------------------------------------------------
* Pins move 1.5 ns before each CLK rise (2.5 ns + 5 ns k). Keys, words and
* flags are drawn once from a fixed seed: keys f9f2 28fa a68b b498 d9e4 c728
* ce53 1c1a, words (data, care) 6e2b 4cb6 and cce1 8554.
vrst    rst_n      0 pwl(0 0 6n 0 6.05n {vdd})
vwrite  cmd_write  0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)
vsearch cmd_search 0 pwl(0 0 16n 0 16.05n {searchon*vdd})
vaddr0  addr_0     0 pwl(0 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0)
vaddr1  addr_1     0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)
vaddr2  addr_2     0 pwl(0 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0)
vaddr3  addr_3     0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)
vaddr4  addr_4     0 0

* write data and care
vwdata0  wdata_0  0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)
vwdata1  wdata_1  0 pwl(0 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0)
vwdata2  wdata_2  0 0
vwdata3  wdata_3  0 pwl(0 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0)
vwdata4  wdata_4  0 0
vwdata5  wdata_5  0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)
vwdata6  wdata_6  0 pwl(0 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0)
vwdata7  wdata_7  0 pwl(0 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0)
vwdata8  wdata_8  0 0
vwdata9  wdata_9  0 pwl(0 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0)
vwdata10 wdata_10 0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)
vwdata11 wdata_11 0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)
vwdata12 wdata_12 0 0
vwdata13 wdata_13 0 pwl(0 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0)
vwdata14 wdata_14 0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)
vwdata15 wdata_15 0 pwl(0 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0)
vwcare0  wcare_0  0 0
vwcare1  wcare_1  0 pwl(0 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0)
vwcare2  wcare_2  0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)
vwcare3  wcare_3  0 0
vwcare4  wcare_4  0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)
vwcare5  wcare_5  0 pwl(0 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0)
vwcare6  wcare_6  0 pwl(0 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0)
vwcare7  wcare_7  0 pwl(0 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0)
vwcare8  wcare_8  0 pwl(0 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0)
vwcare9  wcare_9  0 0
vwcare10 wcare_10 0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)
vwcare11 wcare_11 0 pwl(0 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0)
vwcare12 wcare_12 0 0
vwcare13 wcare_13 0 0
vwcare14 wcare_14 0 pwl(0 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0)
vwcare15 wcare_15 0 pwl(0 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0)

* search keys
vkey0  key_0  0 pwl(0 0 26n 0 26.05n {keyon*vdd} 31n {keyon*vdd} 31.05n 0 46n 0 46.05n {keyon*vdd} 51n {keyon*vdd} 51.05n 0)
vkey1  key_1  0 pwl(0 0 16n 0 16.05n {keyon*vdd} 31n {keyon*vdd} 31.05n 0 46n 0 46.05n {keyon*vdd})
vkey2  key_2  0 pwl(0 0 36n 0 36.05n {keyon*vdd} 41n {keyon*vdd} 41.05n 0)
vkey3  key_3  0 pwl(0 0 21n 0 21.05n {keyon*vdd} 36n {keyon*vdd} 36.05n 0 41n 0 41.05n {keyon*vdd} 46n {keyon*vdd} 46.05n 0 51n 0 51.05n {keyon*vdd})
vkey4  key_4  0 pwl(0 0 16n 0 16.05n {keyon*vdd} 26n {keyon*vdd} 26.05n 0 31n 0 31.05n {keyon*vdd} 36n {keyon*vdd} 36.05n 0 46n 0 46.05n {keyon*vdd})
vkey5  key_5  0 pwl(0 0 16n 0 16.05n {keyon*vdd} 26n {keyon*vdd} 26.05n 0 36n 0 36.05n {keyon*vdd} 46n {keyon*vdd} 46.05n 0)
vkey6  key_6  0 pwl(0 0 16n 0 16.05n {keyon*vdd} 26n {keyon*vdd} 26.05n 0 36n 0 36.05n {keyon*vdd} 41n {keyon*vdd} 41.05n 0 46n 0 46.05n {keyon*vdd} 51n {keyon*vdd} 51.05n 0)
vkey7  key_7  0 pwl(0 0 16n 0 16.05n {keyon*vdd} 41n {keyon*vdd} 41.05n 0)
vkey8  key_8  0 pwl(0 0 16n 0 16.05n {keyon*vdd} 21n {keyon*vdd} 21.05n 0 36n 0 36.05n {keyon*vdd} 46n {keyon*vdd} 46.05n 0)
vkey9  key_9  0 pwl(0 0 26n 0 26.05n {keyon*vdd} 31n {keyon*vdd} 31.05n 0 41n 0 41.05n {keyon*vdd} 51n {keyon*vdd} 51.05n 0)
vkey10 key_10 0 pwl(0 0 26n 0 26.05n {keyon*vdd} 36n {keyon*vdd} 36.05n 0 41n 0 41.05n {keyon*vdd})
vkey11 key_11 0 pwl(0 0 16n 0 16.05n {keyon*vdd} 26n {keyon*vdd} 26.05n 0 36n 0 36.05n {keyon*vdd} 41n {keyon*vdd} 41.05n 0 46n 0 46.05n {keyon*vdd})
vkey12 key_12 0 pwl(0 0 16n 0 16.05n {keyon*vdd} 21n {keyon*vdd} 21.05n 0 31n 0 31.05n {keyon*vdd} 41n {keyon*vdd} 41.05n 0 51n 0 51.05n {keyon*vdd})
vkey13 key_13 0 pwl(0 0 16n 0 16.05n {keyon*vdd} 36n {keyon*vdd} 36.05n 0)
vkey14 key_14 0 pwl(0 0 16n 0 16.05n {keyon*vdd} 21n {keyon*vdd} 21.05n 0 36n 0 36.05n {keyon*vdd} 51n {keyon*vdd} 51.05n 0)
vkey15 key_15 0 pwl(0 0 16n 0 16.05n {keyon*vdd} 21n {keyon*vdd} 21.05n 0 26n 0 26.05n {keyon*vdd} 51n {keyon*vdd} 51.05n 0)

* core answers
* DONE rises 1.9 ns after CLK rise, as the replica's flag does at typical,
* and every flag is cleared 0.2 ns after the next rise, when clr starts the
* next search. About one word in twelve matches.
vflag0  flag_0  0 0
vflag1  flag_1  0 pwl(0 0 54.4n 0 54.45n {flagon*vdd} 57.7n {flagon*vdd} 57.75n 0)
vflag2  flag_2  0 pwl(0 0 54.4n 0 54.45n {flagon*vdd} 57.7n {flagon*vdd} 57.75n 0)
vflag3  flag_3  0 0
vflag4  flag_4  0 0
vflag5  flag_5  0 0
vflag6  flag_6  0 0
vflag7  flag_7  0 pwl(0 0 49.4n 0 49.45n {flagon*vdd} 52.7n {flagon*vdd} 52.75n 0)
vflag8  flag_8  0 0
vflag9  flag_9  0 0
vflag10 flag_10 0 0
vflag11 flag_11 0 pwl(0 0 24.4n 0 24.45n {flagon*vdd} 27.7n {flagon*vdd} 27.75n 0 39.4n 0 39.45n {flagon*vdd} 42.7n {flagon*vdd} 42.75n 0)
vflag12 flag_12 0 pwl(0 0 19.4n 0 19.45n {flagon*vdd} 22.7n {flagon*vdd} 22.75n 0)
vflag13 flag_13 0 pwl(0 0 34.4n 0 34.45n {flagon*vdd} 37.7n {flagon*vdd} 37.75n 0)
vflag14 flag_14 0 pwl(0 0 24.4n 0 24.45n {flagon*vdd} 27.7n {flagon*vdd} 27.75n 0 44.4n 0 44.45n {flagon*vdd} 47.7n {flagon*vdd} 47.75n 0)
vflag15 flag_15 0 pwl(0 0 24.4n 0 24.45n {flagon*vdd} 27.7n {flagon*vdd} 27.75n 0)
vflag16 flag_16 0 0
vdone done 0 pwl(0 0 19.4n 0 19.45n {searchon*vdd} 22.7n {searchon*vdd} 22.75n 0 24.4n 0 24.45n {searchon*vdd} 27.7n {searchon*vdd} 27.75n 0 29.4n 0 29.45n {searchon*vdd} 32.7n {searchon*vdd} 32.75n 0 34.4n 0 34.45n {searchon*vdd} 37.7n {searchon*vdd} 37.75n 0 39.4n 0 39.45n {searchon*vdd} 42.7n {searchon*vdd} 42.75n 0 44.4n 0 44.45n {searchon*vdd} 47.7n {searchon*vdd} 47.75n 0 49.4n 0 49.45n {searchon*vdd} 52.7n {searchon*vdd} 52.75n 0 54.4n 0 54.45n {searchon*vdd} 57.7n {searchon*vdd} 57.75n 0)

* ----------------------------------------------------------------------------
* sequencer and its loads in the macro
* ----------------------------------------------------------------------------
xseq clk rst_n cmd_search cmd_write addr_0 addr_1 addr_2 addr_3 addr_4 wdata_0 wdata_1 wdata_2
+ wdata_3 wdata_4 wdata_5 wdata_6 wdata_7 wdata_8 wdata_9 wdata_10 wdata_11 wdata_12 wdata_13
+ wdata_14 wdata_15 wcare_0 wcare_1 wcare_2 wcare_3 wcare_4 wcare_5 wcare_6 wcare_7 wcare_8
+ wcare_9 wcare_10 wcare_11 wcare_12 wcare_13 wcare_14 wcare_15 key_0 key_1 key_2 key_3 key_4
+ key_5 key_6 key_7 key_8 key_9 key_10 key_11 key_12 key_13 key_14 key_15 flag_0 flag_1 flag_2
+ flag_3 flag_4 flag_5 flag_6 flag_7 flag_8 flag_9 flag_10 flag_11 flag_12 flag_13 flag_14 flag_15
+ flag_16 done sen wclk sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11
+ sel_12 sel_13 sel_14 sel_15 sel_16 wx_0 wx_1 wx_2 wx_3 wx_4 wx_5 wx_6 wx_7 wx_8 wx_9 wx_10 wx_11
+ wx_12 wx_13 wx_14 wx_15 wy_0 wy_1 wy_2 wy_3 wy_4 wy_5 wy_6 wy_7 wy_8 wy_9 wy_10 wy_11 wy_12
+ wy_13 wy_14 wy_15 keyq_0 keyq_1 keyq_2 keyq_3 keyq_4 keyq_5 keyq_6 keyq_7 keyq_8 keyq_9 keyq_10
+ keyq_11 keyq_12 keyq_13 keyq_14 keyq_15 match_0 match_1 match_2 match_3 match_4 match_5 match_6
+ match_7 match_8 match_9 match_10 match_11 match_12 match_13 match_14 match_15 match_rsv err
+ vdd_seq 0 tcam_seq

* search-line drivers on their own supply, 18 search gates and wire a line
xsl0  keyq_0  sl_0  slb_0  vdd_drv 0 tcam_sldrv
xsl1  keyq_1  sl_1  slb_1  vdd_drv 0 tcam_sldrv
xsl2  keyq_2  sl_2  slb_2  vdd_drv 0 tcam_sldrv
xsl3  keyq_3  sl_3  slb_3  vdd_drv 0 tcam_sldrv
xsl4  keyq_4  sl_4  slb_4  vdd_drv 0 tcam_sldrv
xsl5  keyq_5  sl_5  slb_5  vdd_drv 0 tcam_sldrv
xsl6  keyq_6  sl_6  slb_6  vdd_drv 0 tcam_sldrv
xsl7  keyq_7  sl_7  slb_7  vdd_drv 0 tcam_sldrv
xsl8  keyq_8  sl_8  slb_8  vdd_drv 0 tcam_sldrv
xsl9  keyq_9  sl_9  slb_9  vdd_drv 0 tcam_sldrv
xsl10 keyq_10 sl_10 slb_10 vdd_drv 0 tcam_sldrv
xsl11 keyq_11 sl_11 slb_11 vdd_drv 0 tcam_sldrv
xsl12 keyq_12 sl_12 slb_12 vdd_drv 0 tcam_sldrv
xsl13 keyq_13 sl_13 slb_13 vdd_drv 0 tcam_sldrv
xsl14 keyq_14 sl_14 slb_14 vdd_drv 0 tcam_sldrv
xsl15 keyq_15 sl_15 slb_15 vdd_drv 0 tcam_sldrv
csl0   sl_0   0 45f
cslb0  slb_0  0 45f
csl1   sl_1   0 45f
cslb1  slb_1  0 45f
csl2   sl_2   0 45f
cslb2  slb_2  0 45f
csl3   sl_3   0 45f
cslb3  slb_3  0 45f
csl4   sl_4   0 45f
cslb4  slb_4  0 45f
csl5   sl_5   0 45f
cslb5  slb_5  0 45f
csl6   sl_6   0 45f
cslb6  slb_6  0 45f
csl7   sl_7   0 45f
cslb7  slb_7  0 45f
csl8   sl_8   0 45f
cslb8  slb_8  0 45f
csl9   sl_9   0 45f
cslb9  slb_9  0 45f
csl10  sl_10  0 45f
cslb10 slb_10 0 45f
csl11  sl_11  0 45f
cslb11 slb_11 0 45f
csl12  sl_12  0 45f
cslb12 slb_12 0 45f
csl13  sl_13  0 45f
cslb13 slb_13 0 45f
csl14  sl_14  0 45f
cslb14 slb_14 0 45f
csl15  sl_15  0 45f
cslb15 slb_15 0 45f

* sense enable, word-line clock, row selects, write data, outputs
csen sen 0 100f
cwclk wclk 0 100f
csel0  sel_0  0 3f
csel1  sel_1  0 3f
csel2  sel_2  0 3f
csel3  sel_3  0 3f
csel4  sel_4  0 3f
csel5  sel_5  0 3f
csel6  sel_6  0 3f
csel7  sel_7  0 3f
csel8  sel_8  0 3f
csel9  sel_9  0 3f
csel10 sel_10 0 3f
csel11 sel_11 0 3f
csel12 sel_12 0 3f
csel13 sel_13 0 3f
csel14 sel_14 0 3f
csel15 sel_15 0 3f
csel16 sel_16 0 3f
cwx0  wx_0  0 3f
cwy0  wy_0  0 3f
cwx1  wx_1  0 3f
cwy1  wy_1  0 3f
cwx2  wx_2  0 3f
cwy2  wy_2  0 3f
cwx3  wx_3  0 3f
cwy3  wy_3  0 3f
cwx4  wx_4  0 3f
cwy4  wy_4  0 3f
cwx5  wx_5  0 3f
cwy5  wy_5  0 3f
cwx6  wx_6  0 3f
cwy6  wy_6  0 3f
cwx7  wx_7  0 3f
cwy7  wy_7  0 3f
cwx8  wx_8  0 3f
cwy8  wy_8  0 3f
cwx9  wx_9  0 3f
cwy9  wy_9  0 3f
cwx10 wx_10 0 3f
cwy10 wy_10 0 3f
cwx11 wx_11 0 3f
cwy11 wy_11 0 3f
cwx12 wx_12 0 3f
cwy12 wy_12 0 3f
cwx13 wx_13 0 3f
cwy13 wy_13 0 3f
cwx14 wx_14 0 3f
cwy14 wy_14 0 3f
cwx15 wx_15 0 3f
cwy15 wy_15 0 3f
cmatch0  match_0  0 10f
cmatch1  match_1  0 10f
cmatch2  match_2  0 10f
cmatch3  match_3  0 10f
cmatch4  match_4  0 10f
cmatch5  match_5  0 10f
cmatch6  match_6  0 10f
cmatch7  match_7  0 10f
cmatch8  match_8  0 10f
cmatch9  match_9  0 10f
cmatch10 match_10 0 10f
cmatch11 match_11 0 10f
cmatch12 match_12 0 10f
cmatch13 match_13 0 10f
cmatch14 match_14 0 10f
cmatch15 match_15 0 10f
cmatchr match_rsv 0 10f
cerr    err       0 10f

* ----------------------------------------------------------------------------
* reference cells
* ----------------------------------------------------------------------------
* One capture flop, one key latch and one closed clock gate, each on its own
* supply with its data held, behind a copy of the clock inverter: their charge
* a cycle is what each clocked cell of the sequencer spends on the clock alone.
vrefinv   vdd_refinv   0 {vdd}
vrefflop  vdd_refflop  0 {vdd}
vreflatch vdd_reflatch 0 {vdd}
vrefgate  vdd_refgate  0 {vdd}
xrefinv   clock_ref clk                         vdd_refinv   0 sg13g2_inv_4
xrefflop  ref_q     clock_ref 0 vdd_refflop     vdd_refflop  0 sg13g2_dfrbpq_1
xreflatch ref_lq    0 clock_ref                 vdd_reflatch 0 sg13g2_dlhq_1
xrefgate  ref_g     clock_ref 0                 vdd_refgate  0 sg13g2_lgcp_1

* ----------------------------------------------------------------------------
* runs
* ----------------------------------------------------------------------------
* Charge is counted from the first search's CLK rise to the last one's (seven
* cycles). The split reruns four searches with a fixed key and no flags, then
* four cycles of clock alone: clock is the charge of the clocked cells with
* no command, search adds SEN and the capture, data the keys and flags.
.control
set num_threads=1
save i(vseq) i(vrefflop) i(vreflatch) i(vrefgate) v(vdd_seq) v(clk) v(sen) v(done)

* results, created before the first run so that they outlive its plot
let charge_pc = 0
let power_mw = 0
let fixed_pc = 0
let clock_pc = 0
let search_pc = 0
let data_pc = 0
let flop_fc = 0
let latch_fc = 0
let gate_fc = 0

* random keys and flags
tran 10p 53n
meas tran q_all integ i(vseq) from=17.5n to=52.5n
meas tran q_flop integ i(vrefflop) from=17.5n to=52.5n
meas tran q_latch integ i(vreflatch) from=17.5n to=52.5n
meas tran q_gate integ i(vrefgate) from=17.5n to=52.5n
meas tran supply find v(vdd_seq) at=17.5n
let charge_pc = -q_all / 7 / 1p
let power_mw = charge_pc * 1p * supply * 200e6 * 1e3
let flop_fc = -q_flop / 7 / 1f
let latch_fc = -q_latch / 7 / 1f
let gate_fc = -q_gate / 7 / 1f

* fixed key, no flags
alterparam keyon=0
alterparam flagon=0
reset
tran 10p 38n
meas tran q_fixed integ i(vseq) from=17.5n to=37.5n
let fixed_pc = -q_fixed / 4 / 1p

* clock alone
alterparam searchon=0
reset
tran 10p 38n
meas tran q_idle integ i(vseq) from=17.5n to=37.5n
let clock_pc = -q_idle / 4 / 1p

let search_pc = fixed_pc - clock_pc
let data_pc = charge_pc - fixed_pc
print charge_pc power_mw clock_pc search_pc data_pc flop_fc latch_fc gate_fc
.endc
.end
