cell write: one column of 18 cells, write 1 over 0 and 0 over 1 in row 5
* ----------------------------------------------------------------------------
* cell_write.sp: 18-row column write and disturb check
* ----------------------------------------------------------------------------
.include $ROOT/circuit/tcam_cell.sp
.include $ROOT/circuit/tcam_wdrv.sp
.include $ROOT/circuit/tcam_wldrv.sp
.include $ROOT/circuit/tcam_sldrv.sp
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* write data from the sequencer, kit-cell edges through 2k
vwx  wxs  0 pwl(0 0 0.5n 0 0.6n {vdd} 4.5n {vdd} 4.6n 0)
vwy  wys  0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 4.5n 0 4.6n {vdd})
rwx  wxs  wx  2k
rwy  wys  wy  2k
xwd  wx wy blx blxb bly blyb vdd vss tcam_wdrv

* bit-line wire, 18 rows at 0.86 fF plus 2 fF feed
cblx  blx  0 17.5f
cblxb blxb 0 17.5f
cbly  bly  0 17.5f
cblyb blyb 0 17.5f

* word-line clock and row select, 2 ns pulses
vwclk wclks 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0)
rwclk wclks wclk 1k
vsel  sels 0 pwl(0 0 0.5n 0 0.6n {vdd})
rsel  sels sel 2k
vseln seln 0 0

* word-line drivers, row 5 selected
xwl0 wclk seln wl0 vdd vss tcam_wldrv
xwl1 wclk seln wl1 vdd vss tcam_wldrv
xwl2 wclk seln wl2 vdd vss tcam_wldrv
xwl3 wclk seln wl3 vdd vss tcam_wldrv
xwl4 wclk seln wl4 vdd vss tcam_wldrv
xwl5 wclk sel wl5 vdd vss tcam_wldrv
xwl6 wclk seln wl6 vdd vss tcam_wldrv
xwl7 wclk seln wl7 vdd vss tcam_wldrv
xwl8 wclk seln wl8 vdd vss tcam_wldrv
xwl9 wclk seln wl9 vdd vss tcam_wldrv
xwl10 wclk seln wl10 vdd vss tcam_wldrv
xwl11 wclk seln wl11 vdd vss tcam_wldrv
xwl12 wclk seln wl12 vdd vss tcam_wldrv
xwl13 wclk seln wl13 vdd vss tcam_wldrv
xwl14 wclk seln wl14 vdd vss tcam_wldrv
xwl15 wclk seln wl15 vdd vss tcam_wldrv
xwl16 wclk seln wl16 vdd vss tcam_wldrv
xwl17 wclk seln wl17 vdd vss tcam_wldrv

* word-line wire, 16 cells at 1.0 fF
cwl0 wl0 0 16f
cwl1 wl1 0 16f
cwl2 wl2 0 16f
cwl3 wl3 0 16f
cwl4 wl4 0 16f
cwl5 wl5 0 16f
cwl6 wl6 0 16f
cwl7 wl7 0 16f
cwl8 wl8 0 16f
cwl9 wl9 0 16f
cwl10 wl10 0 16f
cwl11 wl11 0 16f
cwl12 wl12 0 16f
cwl13 wl13 0 16f
cwl14 wl14 0 16f
cwl15 wl15 0 16f
cwl16 wl16 0 16f
cwl17 wl17 0 16f

* other 15 cells of row 5 as word-line load
vbo  blo  0 0
vbob blob 0 {vdd}
xo5a  blo blob blo blob wl5 kls kls mlo5 vdd vss tcam_cell
xo5b  blo blob blo blob wl5 kls kls mlo5 vdd vss tcam_cell
xo5c  blo blob blo blob wl5 kls kls mlo5 vdd vss tcam_cell
xo5d  blo blob blo blob wl5 kls kls mlo5 vdd vss tcam_cell
xo5e  blo blob blo blob wl5 kls kls mlo5 vdd vss tcam_cell
xo5f  blo blob blo blob wl5 kls kls mlo5 vdd vss tcam_cell
xo5g  blo blob blo blob wl5 kls kls mlo5 vdd vss tcam_cell
xo5h  blo blob blo blob wl5 kls kls mlo5 vdd vss tcam_cell
xo5i  blo blob blo blob wl5 kls kls mlo5 vdd vss tcam_cell
xo5j  blo blob blo blob wl5 kls kls mlo5 vdd vss tcam_cell
xo5k  blo blob blo blob wl5 kls kls mlo5 vdd vss tcam_cell
xo5l  blo blob blo blob wl5 kls kls mlo5 vdd vss tcam_cell
xo5m  blo blob blo blob wl5 kls kls mlo5 vdd vss tcam_cell
xo5n  blo blob blo blob wl5 kls kls mlo5 vdd vss tcam_cell
xo5o  blo blob blo blob wl5 kls kls mlo5 vdd vss tcam_cell
vkls kls 0 0
rmlo5 mlo5 0 2k

* search key toggles while the word lines are low
vkey keys 0 pwl(0 0 3.5n 0 3.6n {vdd} 8n {vdd} 8.1n 0)
rkey keys key 2k
xsd  key sl slb vdd vss tcam_sldrv
csl  sl  0 15.5f
cslb slb 0 15.5f

* column under test, each ML held low by its precharge device, with the line's load
xc0 blx blxb bly blyb wl0 sl slb ml0 vdd vss tcam_cell
xc1 blx blxb bly blyb wl1 sl slb ml1 vdd vss tcam_cell
xc2 blx blxb bly blyb wl2 sl slb ml2 vdd vss tcam_cell
xc3 blx blxb bly blyb wl3 sl slb ml3 vdd vss tcam_cell
xc4 blx blxb bly blyb wl4 sl slb ml4 vdd vss tcam_cell
xc5 blx blxb bly blyb wl5 sl slb ml5 vdd vss tcam_cell
xc6 blx blxb bly blyb wl6 sl slb ml6 vdd vss tcam_cell
xc7 blx blxb bly blyb wl7 sl slb ml7 vdd vss tcam_cell
xc8 blx blxb bly blyb wl8 sl slb ml8 vdd vss tcam_cell
xc9 blx blxb bly blyb wl9 sl slb ml9 vdd vss tcam_cell
xc10 blx blxb bly blyb wl10 sl slb ml10 vdd vss tcam_cell
xc11 blx blxb bly blyb wl11 sl slb ml11 vdd vss tcam_cell
xc12 blx blxb bly blyb wl12 sl slb ml12 vdd vss tcam_cell
xc13 blx blxb bly blyb wl13 sl slb ml13 vdd vss tcam_cell
xc14 blx blxb bly blyb wl14 sl slb ml14 vdd vss tcam_cell
xc15 blx blxb bly blyb wl15 sl slb ml15 vdd vss tcam_cell
xc16 blx blxb bly blyb wl16 sl slb ml16 vdd vss tcam_cell
xc17 blx blxb bly blyb wl17 sl slb ml17 vdd vss tcam_cell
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

* storage: row 5 holds 0 (X0 Y1), the others alternate 1 and 0
.ic v(xc0.x)={vdd} v(xc0.xb)=0 v(xc0.y)=0 v(xc0.yb)={vdd}
.ic v(xc1.x)=0 v(xc1.xb)={vdd} v(xc1.y)={vdd} v(xc1.yb)=0
.ic v(xc2.x)={vdd} v(xc2.xb)=0 v(xc2.y)=0 v(xc2.yb)={vdd}
.ic v(xc3.x)=0 v(xc3.xb)={vdd} v(xc3.y)={vdd} v(xc3.yb)=0
.ic v(xc4.x)={vdd} v(xc4.xb)=0 v(xc4.y)=0 v(xc4.yb)={vdd}
.ic v(xc5.x)=0 v(xc5.xb)={vdd} v(xc5.y)={vdd} v(xc5.yb)=0
.ic v(xc6.x)={vdd} v(xc6.xb)=0 v(xc6.y)=0 v(xc6.yb)={vdd}
.ic v(xc7.x)=0 v(xc7.xb)={vdd} v(xc7.y)={vdd} v(xc7.yb)=0
.ic v(xc8.x)={vdd} v(xc8.xb)=0 v(xc8.y)=0 v(xc8.yb)={vdd}
.ic v(xc9.x)=0 v(xc9.xb)={vdd} v(xc9.y)={vdd} v(xc9.yb)=0
.ic v(xc10.x)={vdd} v(xc10.xb)=0 v(xc10.y)=0 v(xc10.yb)={vdd}
.ic v(xc11.x)=0 v(xc11.xb)={vdd} v(xc11.y)={vdd} v(xc11.yb)=0
.ic v(xc12.x)={vdd} v(xc12.xb)=0 v(xc12.y)=0 v(xc12.yb)={vdd}
.ic v(xc13.x)=0 v(xc13.xb)={vdd} v(xc13.y)={vdd} v(xc13.yb)=0
.ic v(xc14.x)={vdd} v(xc14.xb)=0 v(xc14.y)=0 v(xc14.yb)={vdd}
.ic v(xc15.x)=0 v(xc15.xb)={vdd} v(xc15.y)={vdd} v(xc15.yb)=0
.ic v(xc16.x)={vdd} v(xc16.xb)=0 v(xc16.y)=0 v(xc16.yb)={vdd}
.ic v(xc17.x)=0 v(xc17.xb)={vdd} v(xc17.y)={vdd} v(xc17.yb)=0

.tran 2p 10n
.save v(vdd) v(wclk) v(wl5) v(blx) v(bly) v(sl) v(slb)
.save v(xc0.x) v(xc0.y) v(xc1.x) v(xc1.y) v(xc2.x) v(xc2.y) v(xc3.x) v(xc3.y) v(xc4.x) v(xc4.y) v(xc5.x) v(xc5.y) v(xc6.x) v(xc6.y) v(xc7.x) v(xc7.y) v(xc8.x) v(xc8.y) v(xc9.x) v(xc9.y) v(xc10.x) v(xc10.y) v(xc11.x) v(xc11.y) v(xc12.x) v(xc12.y) v(xc13.x) v(xc13.y) v(xc14.x) v(xc14.y) v(xc15.x) v(xc15.y) v(xc16.x) v(xc16.y) v(xc17.x) v(xc17.y)
.control
run

* write times, wl5 rise to storage crossing
meas tran vsup find v(vdd) at=0.5n
let half = vsup/2
meas tran wl_delay trig v(wclk) val=$&half rise=1 targ v(wl5) val=$&half rise=1
meas tran tw1x trig v(wl5) val=$&half rise=1 targ v(xc5.x) val=$&half rise=1
meas tran tw1y trig v(wl5) val=$&half rise=1 targ v(xc5.y) val=$&half fall=1
meas tran tw0x trig v(wl5) val=$&half rise=2 targ v(xc5.x) val=$&half fall=1
meas tran tw0y trig v(wl5) val=$&half rise=2 targ v(xc5.y) val=$&half rise=1
let write1_ps = 1e12*max(tw1x, tw1y)
let write0_ps = 1e12*max(tw0x, tw0y)
let write_ps = max(write1_ps, write0_ps)
let wl_delay_ps = 1e12*wl_delay
print wl_delay_ps write1_ps write0_ps write_ps

* written row holds after wl falls
meas tran x5a find v(xc5.x) at=4.5n
meas tran y5a find v(xc5.y) at=4.5n
meas tran x5b find v(xc5.x) at=9.8n
meas tran y5b find v(xc5.y) at=9.8n
let ok = (x5a gt 0.9*vsup) and (y5a lt 0.1*vsup) and (x5b lt 0.1*vsup) and (y5b gt 0.9*vsup)

* other rows, worst excursion of each storage node
let disturb = 0
foreach r 0 1 2 3 4 6 7 8 9 10 11 12 13 14 15 16 17
  let xs = v(xc{$r}.x)
  let ys = v(xc{$r}.y)
  let dx = min(vsup - vecmin(xs), vecmax(xs))
  let dy = min(vsup - vecmin(ys), vecmax(ys))
  let disturb = max(disturb, max(dx, dy))
end
let disturb_mv = 1000*disturb
let rows_ok = disturb lt 0.2*vsup
let write_ok = ok and rows_ok and (write_ps lt 1500)
print disturb_mv write_ok
.endc
.end
