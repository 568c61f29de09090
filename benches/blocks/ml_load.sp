ml load: C_ML of a matched word, care and don't-care, and R_stack of one miss
* ----------------------------------------------------------------------------
* ml_load.sp: match-line capacitance and one-miss stack resistance
* ----------------------------------------------------------------------------
.include $ROOT/circuit/tcam_cell.sp
.option method=gear reltol=1e-4

* supplies and idle word and bit lines
vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 0
vbl0 bl0 0 0
vbl1 bl1 0 {vdd}

* search key equal to the stored word, column 0 flipped on the miss word

vsl0  sl0  0 {vdd}
vslb0 slb0 0 0
vsl1  sl1  0 0
vslb1 slb1 0 {vdd}
vsl2  sl2  0 {vdd}
vslb2 slb2 0 0
vsl3  sl3  0 0
vslb3 slb3 0 {vdd}
vsl4  sl4  0 {vdd}
vslb4 slb4 0 0
vsl5  sl5  0 0
vslb5 slb5 0 {vdd}
vsl6  sl6  0 {vdd}
vslb6 slb6 0 0
vsl7  sl7  0 0
vslb7 slb7 0 {vdd}
vsl8  sl8  0 {vdd}
vslb8 slb8 0 0
vsl9  sl9  0 0
vslb9 slb9 0 {vdd}
vsl10  sl10  0 {vdd}
vslb10 slb10 0 0
vsl11  sl11  0 0
vslb11 slb11 0 {vdd}
vsl12  sl12  0 {vdd}
vslb12 slb12 0 0
vsl13  sl13  0 0
vslb13 slb13 0 {vdd}
vsl14  sl14  0 {vdd}
vslb14 slb14 0 0
vsl15  sl15  0 0
vslb15 slb15 0 {vdd}
vslm0  slm0  0 0
vslbm0 slbm0 0 {vdd}

* charge currents: 30u ramp for C_ML, then 20u, 40u, 60u steps into the miss
icare 0 mlc pwl(0 0 0.5n 0 0.51n 30u 2n 30u 2.01n 0)
idc   0 mld pwl(0 0 0.5n 0 0.51n 30u 2n 30u 2.01n 0)
imiss 0 mlm pwl(0 0 0.5n 0 0.51n 20u 4n 20u 4.01n 40u 7.5n 40u 7.51n 60u 11n 60u)

* line wire, 16 cells at 1.0 fF, and source plus latch input 5 fF
cwmlc mlc 0 16f
clmlc mlc 0 5f
cwmld mld 0 16f
clmld mld 0 5f
cwmlm mlm 0 16f
clmlm mlm 0 5f

* all-care word, matched
xmlc0 bl0 bl1 bl0 bl1 wl sl0 slb0 mlc vdd vss tcam_cell
xmlc1 bl0 bl1 bl0 bl1 wl sl1 slb1 mlc vdd vss tcam_cell
xmlc2 bl0 bl1 bl0 bl1 wl sl2 slb2 mlc vdd vss tcam_cell
xmlc3 bl0 bl1 bl0 bl1 wl sl3 slb3 mlc vdd vss tcam_cell
xmlc4 bl0 bl1 bl0 bl1 wl sl4 slb4 mlc vdd vss tcam_cell
xmlc5 bl0 bl1 bl0 bl1 wl sl5 slb5 mlc vdd vss tcam_cell
xmlc6 bl0 bl1 bl0 bl1 wl sl6 slb6 mlc vdd vss tcam_cell
xmlc7 bl0 bl1 bl0 bl1 wl sl7 slb7 mlc vdd vss tcam_cell
xmlc8 bl0 bl1 bl0 bl1 wl sl8 slb8 mlc vdd vss tcam_cell
xmlc9 bl0 bl1 bl0 bl1 wl sl9 slb9 mlc vdd vss tcam_cell
xmlc10 bl0 bl1 bl0 bl1 wl sl10 slb10 mlc vdd vss tcam_cell
xmlc11 bl0 bl1 bl0 bl1 wl sl11 slb11 mlc vdd vss tcam_cell
xmlc12 bl0 bl1 bl0 bl1 wl sl12 slb12 mlc vdd vss tcam_cell
xmlc13 bl0 bl1 bl0 bl1 wl sl13 slb13 mlc vdd vss tcam_cell
xmlc14 bl0 bl1 bl0 bl1 wl sl14 slb14 mlc vdd vss tcam_cell
xmlc15 bl0 bl1 bl0 bl1 wl sl15 slb15 mlc vdd vss tcam_cell

* all-don't-care word, matched
xmld0 bl0 bl1 bl0 bl1 wl sl0 slb0 mld vdd vss tcam_cell
xmld1 bl0 bl1 bl0 bl1 wl sl1 slb1 mld vdd vss tcam_cell
xmld2 bl0 bl1 bl0 bl1 wl sl2 slb2 mld vdd vss tcam_cell
xmld3 bl0 bl1 bl0 bl1 wl sl3 slb3 mld vdd vss tcam_cell
xmld4 bl0 bl1 bl0 bl1 wl sl4 slb4 mld vdd vss tcam_cell
xmld5 bl0 bl1 bl0 bl1 wl sl5 slb5 mld vdd vss tcam_cell
xmld6 bl0 bl1 bl0 bl1 wl sl6 slb6 mld vdd vss tcam_cell
xmld7 bl0 bl1 bl0 bl1 wl sl7 slb7 mld vdd vss tcam_cell
xmld8 bl0 bl1 bl0 bl1 wl sl8 slb8 mld vdd vss tcam_cell
xmld9 bl0 bl1 bl0 bl1 wl sl9 slb9 mld vdd vss tcam_cell
xmld10 bl0 bl1 bl0 bl1 wl sl10 slb10 mld vdd vss tcam_cell
xmld11 bl0 bl1 bl0 bl1 wl sl11 slb11 mld vdd vss tcam_cell
xmld12 bl0 bl1 bl0 bl1 wl sl12 slb12 mld vdd vss tcam_cell
xmld13 bl0 bl1 bl0 bl1 wl sl13 slb13 mld vdd vss tcam_cell
xmld14 bl0 bl1 bl0 bl1 wl sl14 slb14 mld vdd vss tcam_cell
xmld15 bl0 bl1 bl0 bl1 wl sl15 slb15 mld vdd vss tcam_cell

* all-care word, one miss in column 0
xmlm0 bl0 bl1 bl0 bl1 wl slm0 slbm0 mlm vdd vss tcam_cell
xmlm1 bl0 bl1 bl0 bl1 wl sl1 slb1 mlm vdd vss tcam_cell
xmlm2 bl0 bl1 bl0 bl1 wl sl2 slb2 mlm vdd vss tcam_cell
xmlm3 bl0 bl1 bl0 bl1 wl sl3 slb3 mlm vdd vss tcam_cell
xmlm4 bl0 bl1 bl0 bl1 wl sl4 slb4 mlm vdd vss tcam_cell
xmlm5 bl0 bl1 bl0 bl1 wl sl5 slb5 mlm vdd vss tcam_cell
xmlm6 bl0 bl1 bl0 bl1 wl sl6 slb6 mlm vdd vss tcam_cell
xmlm7 bl0 bl1 bl0 bl1 wl sl7 slb7 mlm vdd vss tcam_cell
xmlm8 bl0 bl1 bl0 bl1 wl sl8 slb8 mlm vdd vss tcam_cell
xmlm9 bl0 bl1 bl0 bl1 wl sl9 slb9 mlm vdd vss tcam_cell
xmlm10 bl0 bl1 bl0 bl1 wl sl10 slb10 mlm vdd vss tcam_cell
xmlm11 bl0 bl1 bl0 bl1 wl sl11 slb11 mlm vdd vss tcam_cell
xmlm12 bl0 bl1 bl0 bl1 wl sl12 slb12 mlm vdd vss tcam_cell
xmlm13 bl0 bl1 bl0 bl1 wl sl13 slb13 mlm vdd vss tcam_cell
xmlm14 bl0 bl1 bl0 bl1 wl sl14 slb14 mlm vdd vss tcam_cell
xmlm15 bl0 bl1 bl0 bl1 wl sl15 slb15 mlm vdd vss tcam_cell

* storage
.ic v(xmlc0.x)={vdd} v(xmlc0.xb)=0 v(xmlc0.y)=0 v(xmlc0.yb)={vdd}
.ic v(xmlc1.x)=0 v(xmlc1.xb)={vdd} v(xmlc1.y)={vdd} v(xmlc1.yb)=0
.ic v(xmlc2.x)={vdd} v(xmlc2.xb)=0 v(xmlc2.y)=0 v(xmlc2.yb)={vdd}
.ic v(xmlc3.x)=0 v(xmlc3.xb)={vdd} v(xmlc3.y)={vdd} v(xmlc3.yb)=0
.ic v(xmlc4.x)={vdd} v(xmlc4.xb)=0 v(xmlc4.y)=0 v(xmlc4.yb)={vdd}
.ic v(xmlc5.x)=0 v(xmlc5.xb)={vdd} v(xmlc5.y)={vdd} v(xmlc5.yb)=0
.ic v(xmlc6.x)={vdd} v(xmlc6.xb)=0 v(xmlc6.y)=0 v(xmlc6.yb)={vdd}
.ic v(xmlc7.x)=0 v(xmlc7.xb)={vdd} v(xmlc7.y)={vdd} v(xmlc7.yb)=0
.ic v(xmlc8.x)={vdd} v(xmlc8.xb)=0 v(xmlc8.y)=0 v(xmlc8.yb)={vdd}
.ic v(xmlc9.x)=0 v(xmlc9.xb)={vdd} v(xmlc9.y)={vdd} v(xmlc9.yb)=0
.ic v(xmlc10.x)={vdd} v(xmlc10.xb)=0 v(xmlc10.y)=0 v(xmlc10.yb)={vdd}
.ic v(xmlc11.x)=0 v(xmlc11.xb)={vdd} v(xmlc11.y)={vdd} v(xmlc11.yb)=0
.ic v(xmlc12.x)={vdd} v(xmlc12.xb)=0 v(xmlc12.y)=0 v(xmlc12.yb)={vdd}
.ic v(xmlc13.x)=0 v(xmlc13.xb)={vdd} v(xmlc13.y)={vdd} v(xmlc13.yb)=0
.ic v(xmlc14.x)={vdd} v(xmlc14.xb)=0 v(xmlc14.y)=0 v(xmlc14.yb)={vdd}
.ic v(xmlc15.x)=0 v(xmlc15.xb)={vdd} v(xmlc15.y)={vdd} v(xmlc15.yb)=0
.ic v(xmld0.x)=0 v(xmld0.xb)={vdd} v(xmld0.y)=0 v(xmld0.yb)={vdd}
.ic v(xmld1.x)=0 v(xmld1.xb)={vdd} v(xmld1.y)=0 v(xmld1.yb)={vdd}
.ic v(xmld2.x)=0 v(xmld2.xb)={vdd} v(xmld2.y)=0 v(xmld2.yb)={vdd}
.ic v(xmld3.x)=0 v(xmld3.xb)={vdd} v(xmld3.y)=0 v(xmld3.yb)={vdd}
.ic v(xmld4.x)=0 v(xmld4.xb)={vdd} v(xmld4.y)=0 v(xmld4.yb)={vdd}
.ic v(xmld5.x)=0 v(xmld5.xb)={vdd} v(xmld5.y)=0 v(xmld5.yb)={vdd}
.ic v(xmld6.x)=0 v(xmld6.xb)={vdd} v(xmld6.y)=0 v(xmld6.yb)={vdd}
.ic v(xmld7.x)=0 v(xmld7.xb)={vdd} v(xmld7.y)=0 v(xmld7.yb)={vdd}
.ic v(xmld8.x)=0 v(xmld8.xb)={vdd} v(xmld8.y)=0 v(xmld8.yb)={vdd}
.ic v(xmld9.x)=0 v(xmld9.xb)={vdd} v(xmld9.y)=0 v(xmld9.yb)={vdd}
.ic v(xmld10.x)=0 v(xmld10.xb)={vdd} v(xmld10.y)=0 v(xmld10.yb)={vdd}
.ic v(xmld11.x)=0 v(xmld11.xb)={vdd} v(xmld11.y)=0 v(xmld11.yb)={vdd}
.ic v(xmld12.x)=0 v(xmld12.xb)={vdd} v(xmld12.y)=0 v(xmld12.yb)={vdd}
.ic v(xmld13.x)=0 v(xmld13.xb)={vdd} v(xmld13.y)=0 v(xmld13.yb)={vdd}
.ic v(xmld14.x)=0 v(xmld14.xb)={vdd} v(xmld14.y)=0 v(xmld14.yb)={vdd}
.ic v(xmld15.x)=0 v(xmld15.xb)={vdd} v(xmld15.y)=0 v(xmld15.yb)={vdd}
.ic v(xmlm0.x)={vdd} v(xmlm0.xb)=0 v(xmlm0.y)=0 v(xmlm0.yb)={vdd}
.ic v(xmlm1.x)=0 v(xmlm1.xb)={vdd} v(xmlm1.y)={vdd} v(xmlm1.yb)=0
.ic v(xmlm2.x)={vdd} v(xmlm2.xb)=0 v(xmlm2.y)=0 v(xmlm2.yb)={vdd}
.ic v(xmlm3.x)=0 v(xmlm3.xb)={vdd} v(xmlm3.y)={vdd} v(xmlm3.yb)=0
.ic v(xmlm4.x)={vdd} v(xmlm4.xb)=0 v(xmlm4.y)=0 v(xmlm4.yb)={vdd}
.ic v(xmlm5.x)=0 v(xmlm5.xb)={vdd} v(xmlm5.y)={vdd} v(xmlm5.yb)=0
.ic v(xmlm6.x)={vdd} v(xmlm6.xb)=0 v(xmlm6.y)=0 v(xmlm6.yb)={vdd}
.ic v(xmlm7.x)=0 v(xmlm7.xb)={vdd} v(xmlm7.y)={vdd} v(xmlm7.yb)=0
.ic v(xmlm8.x)={vdd} v(xmlm8.xb)=0 v(xmlm8.y)=0 v(xmlm8.yb)={vdd}
.ic v(xmlm9.x)=0 v(xmlm9.xb)={vdd} v(xmlm9.y)={vdd} v(xmlm9.yb)=0
.ic v(xmlm10.x)={vdd} v(xmlm10.xb)=0 v(xmlm10.y)=0 v(xmlm10.yb)={vdd}
.ic v(xmlm11.x)=0 v(xmlm11.xb)={vdd} v(xmlm11.y)={vdd} v(xmlm11.yb)=0
.ic v(xmlm12.x)={vdd} v(xmlm12.xb)=0 v(xmlm12.y)=0 v(xmlm12.yb)={vdd}
.ic v(xmlm13.x)=0 v(xmlm13.xb)={vdd} v(xmlm13.y)={vdd} v(xmlm13.yb)=0
.ic v(xmlm14.x)={vdd} v(xmlm14.xb)=0 v(xmlm14.y)=0 v(xmlm14.yb)={vdd}
.ic v(xmlm15.x)=0 v(xmlm15.xb)={vdd} v(xmlm15.y)={vdd} v(xmlm15.yb)=0
.ic v(mlc)=0 v(mld)=0 v(mlm)=0

.tran 2p 11n
.save v(mlc) v(mld) v(mlm)
.control
run

* C_ML from the 30u ramp, 0.05 V to 0.45 V
meas tran tcare trig v(mlc) val=0.05 rise=1 targ v(mlc) val=0.45 rise=1
meas tran tdc   trig v(mld) val=0.05 rise=1 targ v(mld) val=0.45 rise=1
let c_ml_ff = 1e15*30u*tcare/0.4
let c_dc_ff = 1e15*30u*tdc/0.4
let c_word_ff = c_ml_ff - 5
let care_dc_pct = 100*(c_dc_ff - c_ml_ff)/c_ml_ff
print c_ml_ff c_dc_ff c_word_ff care_dc_pct

* R_stack, settled miss line
meas tran vm20 find v(mlm) at=3.9n
meas tran vm40 find v(mlm) at=7.4n
meas tran vm60 find v(mlm) at=10.9n
let r_stack20_ohm = vm20/20u
let r_stack_ohm = vm40/40u
let r_stack60_ohm = vm60/60u
let rc_ps = 1e-3*r_stack_ohm*c_ml_ff
print r_stack20_ohm r_stack_ohm r_stack60_ohm rc_ps
.endc
.end
