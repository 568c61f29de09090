sldrv: search-line settle with 18 compare stacks and wire
* ----------------------------------------------------------------------------
* sldrv.sp: search-line driver settle at full load
* ----------------------------------------------------------------------------
.include $ROOT/circuit/tcam_cell.sp
.include $ROOT/circuit/tcam_sldrv.sp
.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* supplies, idle word and bit lines
vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 0
vbl0 bl0 0 0
vbl1 bl1 0 {vdd}

* key from a kit cell, as from the key latch
vkey keys 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
xkb  key keys vdd vss sg13g2_buf_1
xsd  key sl slb vdd vss tcam_sldrv

* search-line wire, 18 rows at 0.86 fF
csl  sl  0 15.5f
cslb slb 0 15.5f

* 18 cells on the search lines, each ML held low by its precharge device
xc0 bl0 bl1 bl0 bl1 wl sl slb ml0 vdd vss tcam_cell
xc1 bl0 bl1 bl0 bl1 wl sl slb ml1 vdd vss tcam_cell
xc2 bl0 bl1 bl0 bl1 wl sl slb ml2 vdd vss tcam_cell
xc3 bl0 bl1 bl0 bl1 wl sl slb ml3 vdd vss tcam_cell
xc4 bl0 bl1 bl0 bl1 wl sl slb ml4 vdd vss tcam_cell
xc5 bl0 bl1 bl0 bl1 wl sl slb ml5 vdd vss tcam_cell
xc6 bl0 bl1 bl0 bl1 wl sl slb ml6 vdd vss tcam_cell
xc7 bl0 bl1 bl0 bl1 wl sl slb ml7 vdd vss tcam_cell
xc8 bl0 bl1 bl0 bl1 wl sl slb ml8 vdd vss tcam_cell
xc9 bl0 bl1 bl0 bl1 wl sl slb ml9 vdd vss tcam_cell
xc10 bl0 bl1 bl0 bl1 wl sl slb ml10 vdd vss tcam_cell
xc11 bl0 bl1 bl0 bl1 wl sl slb ml11 vdd vss tcam_cell
xc12 bl0 bl1 bl0 bl1 wl sl slb ml12 vdd vss tcam_cell
xc13 bl0 bl1 bl0 bl1 wl sl slb ml13 vdd vss tcam_cell
xc14 bl0 bl1 bl0 bl1 wl sl slb ml14 vdd vss tcam_cell
xc15 bl0 bl1 bl0 bl1 wl sl slb ml15 vdd vss tcam_cell
xc16 bl0 bl1 bl0 bl1 wl sl slb ml16 vdd vss tcam_cell
xc17 bl0 bl1 bl0 bl1 wl sl slb ml17 vdd vss tcam_cell
rml0 ml0 0 2k
cml0 ml0 0 70f
rml1 ml1 0 2k
cml1 ml1 0 70f
rml2 ml2 0 2k
cml2 ml2 0 70f
rml3 ml3 0 2k
cml3 ml3 0 70f
rml4 ml4 0 2k
cml4 ml4 0 70f
rml5 ml5 0 2k
cml5 ml5 0 70f
rml6 ml6 0 2k
cml6 ml6 0 70f
rml7 ml7 0 2k
cml7 ml7 0 70f
rml8 ml8 0 2k
cml8 ml8 0 70f
rml9 ml9 0 2k
cml9 ml9 0 70f
rml10 ml10 0 2k
cml10 ml10 0 70f
rml11 ml11 0 2k
cml11 ml11 0 70f
rml12 ml12 0 2k
cml12 ml12 0 70f
rml13 ml13 0 2k
cml13 ml13 0 70f
rml14 ml14 0 2k
cml14 ml14 0 70f
rml15 ml15 0 2k
cml15 ml15 0 70f
rml16 ml16 0 2k
cml16 ml16 0 70f
rml17 ml17 0 2k
cml17 ml17 0 70f

* storage: 1, 0 and don't-care in turn
.ic v(xc0.x)={vdd} v(xc0.xb)=0 v(xc0.y)=0 v(xc0.yb)={vdd}
.ic v(xc1.x)=0 v(xc1.xb)={vdd} v(xc1.y)={vdd} v(xc1.yb)=0
.ic v(xc2.x)=0 v(xc2.xb)={vdd} v(xc2.y)=0 v(xc2.yb)={vdd}
.ic v(xc3.x)={vdd} v(xc3.xb)=0 v(xc3.y)=0 v(xc3.yb)={vdd}
.ic v(xc4.x)=0 v(xc4.xb)={vdd} v(xc4.y)={vdd} v(xc4.yb)=0
.ic v(xc5.x)=0 v(xc5.xb)={vdd} v(xc5.y)=0 v(xc5.yb)={vdd}
.ic v(xc6.x)={vdd} v(xc6.xb)=0 v(xc6.y)=0 v(xc6.yb)={vdd}
.ic v(xc7.x)=0 v(xc7.xb)={vdd} v(xc7.y)={vdd} v(xc7.yb)=0
.ic v(xc8.x)=0 v(xc8.xb)={vdd} v(xc8.y)=0 v(xc8.yb)={vdd}
.ic v(xc9.x)={vdd} v(xc9.xb)=0 v(xc9.y)=0 v(xc9.yb)={vdd}
.ic v(xc10.x)=0 v(xc10.xb)={vdd} v(xc10.y)={vdd} v(xc10.yb)=0
.ic v(xc11.x)=0 v(xc11.xb)={vdd} v(xc11.y)=0 v(xc11.yb)={vdd}
.ic v(xc12.x)={vdd} v(xc12.xb)=0 v(xc12.y)=0 v(xc12.yb)={vdd}
.ic v(xc13.x)=0 v(xc13.xb)={vdd} v(xc13.y)={vdd} v(xc13.yb)=0
.ic v(xc14.x)=0 v(xc14.xb)={vdd} v(xc14.y)=0 v(xc14.yb)={vdd}
.ic v(xc15.x)={vdd} v(xc15.xb)=0 v(xc15.y)=0 v(xc15.yb)={vdd}
.ic v(xc16.x)=0 v(xc16.xb)={vdd} v(xc16.y)={vdd} v(xc16.yb)=0
.ic v(xc17.x)=0 v(xc17.xb)={vdd} v(xc17.y)=0 v(xc17.yb)={vdd}

.tran 2p 5n
.save v(vdd) v(key) v(sl) v(slb)
.control
run

* key 50% to the line within 10% of its final level
meas tran vsup find v(vdd) at=0.5n
let half = vsup/2
let hi = 0.9*vsup
let lo = 0.1*vsup
meas tran sl_rise  trig v(key) val=$&half rise=1 targ v(sl)  val=$&hi rise=1
meas tran slb_fall trig v(key) val=$&half rise=1 targ v(slb) val=$&lo fall=1
meas tran sl_fall  trig v(key) val=$&half fall=1 targ v(sl)  val=$&lo fall=1
meas tran slb_rise trig v(key) val=$&half fall=1 targ v(slb) val=$&hi rise=1
meas tran sl_d50   trig v(key) val=$&half rise=1 targ v(sl)  val=$&half rise=1
meas tran slb_d50  trig v(key) val=$&half rise=1 targ v(slb) val=$&half fall=1
let sl_settle_ps = 1e12*max(sl_rise, sl_fall)
let slb_settle_ps = 1e12*max(slb_rise, slb_fall)
let settle_ps = max(sl_settle_ps, slb_settle_ps)
let skew_ps = 1e12*(slb_d50 - sl_d50)
let settle_ok = settle_ps lt 500
print sl_settle_ps slb_settle_ps settle_ps skew_ps settle_ok
.endc
.end
