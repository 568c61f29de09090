tcam power: charge per search by supply branch, random-key mix
* ----------------------------------------------------------------------------
* power_ref.sp: charge per search by supply branch
* ----------------------------------------------------------------------------
.include $ROOT/circuit/tcam_cell.sp
.include $ROOT/circuit/tcam_src.sp
.include $ROOT/circuit/tcam_sa.sp
.include $ROOT/circuit/tcam_bias.sp
.include $ROOT/circuit/tcam_segen.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* tester's code at 1.08 V (ss, sf) and at 1.2 V and up (typ, ff)
.param code={vdd < 1.1 ? 6 : 7}
.param vrefv=0.40
.param tcyc=5n
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* supplies by branch
* ----------------------------------------------------------------------------
* vdd feeds the kit cells and the array; each measured branch has its own.
vdd   vdd  0 {vdd}
vsrc  vsrc 0 {vdd}
vsa   vsa  0 {vdd}
vseg  vseg 0 {vdd}
vbs   vbs  0 {vdd}

* bias pin, reference pin
ibias ibpad 0 dc 10u
cibp  ibpad 0 1p
ribp  ibpad ibias 50
vrefs vrefpad 0 {vrefv}
crfp  vrefpad 0 1p
rrfp  vrefpad vref 500
xbias ibias vbp vbc vref vbs 0 tcam_bias

* ----------------------------------------------------------------------------
* clock, sense enable from a kit buffer, capture clock
* ----------------------------------------------------------------------------
* Searches start at 1 ns and 6 ns; the second one is measured.
vclk  clkpad 0 pulse(0 {vdd} 1n 50p 50p {tcyc/2-50p} {tcyc})
rclk  clkpad clk 50
xsenb sen clk vdd 0 sg13g2_buf_8
csen  sen 0 60f
xcapk clkn clk vdd 0 sg13g2_inv_4

* trim bits
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}

* ----------------------------------------------------------------------------
* search lines: key 0101..., kit inverters, other rows' gates
* ----------------------------------------------------------------------------
vk1 k1 0 {vdd}
vk0 k0 0 0
xsl0  sl0  k1 vdd 0 sg13g2_inv_2
xslb0  slb0  k0 vdd 0 sg13g2_inv_2
xsl1  sl1  k0 vdd 0 sg13g2_inv_2
xslb1  slb1  k1 vdd 0 sg13g2_inv_2
xsl2  sl2  k1 vdd 0 sg13g2_inv_2
xslb2  slb2  k0 vdd 0 sg13g2_inv_2
xsl3  sl3  k0 vdd 0 sg13g2_inv_2
xslb3  slb3  k1 vdd 0 sg13g2_inv_2
xsl4  sl4  k1 vdd 0 sg13g2_inv_2
xslb4  slb4  k0 vdd 0 sg13g2_inv_2
xsl5  sl5  k0 vdd 0 sg13g2_inv_2
xslb5  slb5  k1 vdd 0 sg13g2_inv_2
xsl6  sl6  k1 vdd 0 sg13g2_inv_2
xslb6  slb6  k0 vdd 0 sg13g2_inv_2
xsl7  sl7  k0 vdd 0 sg13g2_inv_2
xslb7  slb7  k1 vdd 0 sg13g2_inv_2
xsl8  sl8  k1 vdd 0 sg13g2_inv_2
xslb8  slb8  k0 vdd 0 sg13g2_inv_2
xsl9  sl9  k0 vdd 0 sg13g2_inv_2
xslb9  slb9  k1 vdd 0 sg13g2_inv_2
xsl10 sl10 k1 vdd 0 sg13g2_inv_2
xslb10 slb10 k0 vdd 0 sg13g2_inv_2
xsl11 sl11 k0 vdd 0 sg13g2_inv_2
xslb11 slb11 k1 vdd 0 sg13g2_inv_2
xsl12 sl12 k1 vdd 0 sg13g2_inv_2
xslb12 slb12 k0 vdd 0 sg13g2_inv_2
xsl13 sl13 k0 vdd 0 sg13g2_inv_2
xslb13 slb13 k1 vdd 0 sg13g2_inv_2
xsl14 sl14 k1 vdd 0 sg13g2_inv_2
xslb14 slb14 k0 vdd 0 sg13g2_inv_2
xsl15 sl15 k0 vdd 0 sg13g2_inv_2
xslb15 slb15 k1 vdd 0 sg13g2_inv_2
* 15 more rows: one search device gate each
xgsl0  0 sl0  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgslb0  0 slb0  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgsl1  0 sl1  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgslb1  0 slb1  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgsl2  0 sl2  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgslb2  0 slb2  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgsl3  0 sl3  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgslb3  0 slb3  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgsl4  0 sl4  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgslb4  0 slb4  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgsl5  0 sl5  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgslb5  0 slb5  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgsl6  0 sl6  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgslb6  0 slb6  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgsl7  0 sl7  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgslb7  0 slb7  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgsl8  0 sl8  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgslb8  0 slb8  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgsl9  0 sl9  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgslb9  0 slb9  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgsl10 0 sl10 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgslb10 0 slb10 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgsl11 0 sl11 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgslb11 0 slb11 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgsl12 0 sl12 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgslb12 0 slb12 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgsl13 0 sl13 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgslb13 0 slb13 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgsl14 0 sl14 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgslb14 0 slb14 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgsl15 0 sl15 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgslb15 0 slb15 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u

* ----------------------------------------------------------------------------
* rows: 16 cells and an ML wire of 0.25 fF a micron
* ----------------------------------------------------------------------------
.subckt row16 ml sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5 slb5 sl6 slb6 sl7 slb7 sl8 slb8 sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12 sl13 slb13 sl14 slb14 sl15 slb15 vdd vss
xc0  vdd vdd vdd vdd vss sl0  slb0  ml vdd vss tcam_cell
xc1  vdd vdd vdd vdd vss sl1  slb1  ml vdd vss tcam_cell
xc2  vdd vdd vdd vdd vss sl2  slb2  ml vdd vss tcam_cell
xc3  vdd vdd vdd vdd vss sl3  slb3  ml vdd vss tcam_cell
xc4  vdd vdd vdd vdd vss sl4  slb4  ml vdd vss tcam_cell
xc5  vdd vdd vdd vdd vss sl5  slb5  ml vdd vss tcam_cell
xc6  vdd vdd vdd vdd vss sl6  slb6  ml vdd vss tcam_cell
xc7  vdd vdd vdd vdd vss sl7  slb7  ml vdd vss tcam_cell
xc8  vdd vdd vdd vdd vss sl8  slb8  ml vdd vss tcam_cell
xc9  vdd vdd vdd vdd vss sl9  slb9  ml vdd vss tcam_cell
xc10 vdd vdd vdd vdd vss sl10 slb10 ml vdd vss tcam_cell
xc11 vdd vdd vdd vdd vss sl11 slb11 ml vdd vss tcam_cell
xc12 vdd vdd vdd vdd vss sl12 slb12 ml vdd vss tcam_cell
xc13 vdd vdd vdd vdd vss sl13 slb13 ml vdd vss tcam_cell
xc14 vdd vdd vdd vdd vss sl14 slb14 ml vdd vss tcam_cell
xc15 vdd vdd vdd vdd vss sl15 slb15 ml vdd vss tcam_cell
cw ml vss 16f
.ends row16

* replica (row 17), matching word, word with bit 5 flipped
xrr mlr sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5 slb5 sl6 slb6 sl7 slb7 sl8 slb8 sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12 sl13 slb13 sl14 slb14 sl15 slb15 vdd 0 row16
xrm mlm sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5 slb5 sl6 slb6 sl7 slb7 sl8 slb8 sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12 sl13 slb13 sl14 slb14 sl15 slb15 vdd 0 row16
xrx mlx sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5 slb5 sl6 slb6 sl7 slb7 sl8 slb8 sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12 sl13 slb13 sl14 slb14 sl15 slb15 vdd 0 row16

* storage: '1' is x=1 y=0, '0' is x=0 y=1, don't-care is x=0 y=0
.ic v(xrr.xc0.x)=0 v(xrr.xc0.xb)={vdd} v(xrr.xc0.y)=0 v(xrr.xc0.yb)={vdd}
.ic v(xrr.xc1.x)=0 v(xrr.xc1.xb)={vdd} v(xrr.xc1.y)=0 v(xrr.xc1.yb)={vdd}
.ic v(xrr.xc2.x)=0 v(xrr.xc2.xb)={vdd} v(xrr.xc2.y)=0 v(xrr.xc2.yb)={vdd}
.ic v(xrr.xc3.x)=0 v(xrr.xc3.xb)={vdd} v(xrr.xc3.y)=0 v(xrr.xc3.yb)={vdd}
.ic v(xrr.xc4.x)=0 v(xrr.xc4.xb)={vdd} v(xrr.xc4.y)=0 v(xrr.xc4.yb)={vdd}
.ic v(xrr.xc5.x)=0 v(xrr.xc5.xb)={vdd} v(xrr.xc5.y)=0 v(xrr.xc5.yb)={vdd}
.ic v(xrr.xc6.x)=0 v(xrr.xc6.xb)={vdd} v(xrr.xc6.y)=0 v(xrr.xc6.yb)={vdd}
.ic v(xrr.xc7.x)=0 v(xrr.xc7.xb)={vdd} v(xrr.xc7.y)=0 v(xrr.xc7.yb)={vdd}
.ic v(xrr.xc8.x)=0 v(xrr.xc8.xb)={vdd} v(xrr.xc8.y)=0 v(xrr.xc8.yb)={vdd}
.ic v(xrr.xc9.x)=0 v(xrr.xc9.xb)={vdd} v(xrr.xc9.y)=0 v(xrr.xc9.yb)={vdd}
.ic v(xrr.xc10.x)=0 v(xrr.xc10.xb)={vdd} v(xrr.xc10.y)=0 v(xrr.xc10.yb)={vdd}
.ic v(xrr.xc11.x)=0 v(xrr.xc11.xb)={vdd} v(xrr.xc11.y)=0 v(xrr.xc11.yb)={vdd}
.ic v(xrr.xc12.x)=0 v(xrr.xc12.xb)={vdd} v(xrr.xc12.y)=0 v(xrr.xc12.yb)={vdd}
.ic v(xrr.xc13.x)=0 v(xrr.xc13.xb)={vdd} v(xrr.xc13.y)=0 v(xrr.xc13.yb)={vdd}
.ic v(xrr.xc14.x)=0 v(xrr.xc14.xb)={vdd} v(xrr.xc14.y)=0 v(xrr.xc14.yb)={vdd}
.ic v(xrr.xc15.x)=0 v(xrr.xc15.xb)={vdd} v(xrr.xc15.y)=0 v(xrr.xc15.yb)={vdd}
.ic v(xrm.xc0.x)=0 v(xrm.xc0.xb)={vdd} v(xrm.xc0.y)={vdd} v(xrm.xc0.yb)=0
.ic v(xrm.xc1.x)={vdd} v(xrm.xc1.xb)=0 v(xrm.xc1.y)=0 v(xrm.xc1.yb)={vdd}
.ic v(xrm.xc2.x)=0 v(xrm.xc2.xb)={vdd} v(xrm.xc2.y)={vdd} v(xrm.xc2.yb)=0
.ic v(xrm.xc3.x)={vdd} v(xrm.xc3.xb)=0 v(xrm.xc3.y)=0 v(xrm.xc3.yb)={vdd}
.ic v(xrm.xc4.x)=0 v(xrm.xc4.xb)={vdd} v(xrm.xc4.y)={vdd} v(xrm.xc4.yb)=0
.ic v(xrm.xc5.x)={vdd} v(xrm.xc5.xb)=0 v(xrm.xc5.y)=0 v(xrm.xc5.yb)={vdd}
.ic v(xrm.xc6.x)=0 v(xrm.xc6.xb)={vdd} v(xrm.xc6.y)={vdd} v(xrm.xc6.yb)=0
.ic v(xrm.xc7.x)={vdd} v(xrm.xc7.xb)=0 v(xrm.xc7.y)=0 v(xrm.xc7.yb)={vdd}
.ic v(xrm.xc8.x)=0 v(xrm.xc8.xb)={vdd} v(xrm.xc8.y)={vdd} v(xrm.xc8.yb)=0
.ic v(xrm.xc9.x)={vdd} v(xrm.xc9.xb)=0 v(xrm.xc9.y)=0 v(xrm.xc9.yb)={vdd}
.ic v(xrm.xc10.x)=0 v(xrm.xc10.xb)={vdd} v(xrm.xc10.y)={vdd} v(xrm.xc10.yb)=0
.ic v(xrm.xc11.x)={vdd} v(xrm.xc11.xb)=0 v(xrm.xc11.y)=0 v(xrm.xc11.yb)={vdd}
.ic v(xrm.xc12.x)=0 v(xrm.xc12.xb)={vdd} v(xrm.xc12.y)={vdd} v(xrm.xc12.yb)=0
.ic v(xrm.xc13.x)={vdd} v(xrm.xc13.xb)=0 v(xrm.xc13.y)=0 v(xrm.xc13.yb)={vdd}
.ic v(xrm.xc14.x)=0 v(xrm.xc14.xb)={vdd} v(xrm.xc14.y)={vdd} v(xrm.xc14.yb)=0
.ic v(xrm.xc15.x)={vdd} v(xrm.xc15.xb)=0 v(xrm.xc15.y)=0 v(xrm.xc15.yb)={vdd}
.ic v(xrx.xc0.x)=0 v(xrx.xc0.xb)={vdd} v(xrx.xc0.y)={vdd} v(xrx.xc0.yb)=0
.ic v(xrx.xc1.x)={vdd} v(xrx.xc1.xb)=0 v(xrx.xc1.y)=0 v(xrx.xc1.yb)={vdd}
.ic v(xrx.xc2.x)=0 v(xrx.xc2.xb)={vdd} v(xrx.xc2.y)={vdd} v(xrx.xc2.yb)=0
.ic v(xrx.xc3.x)={vdd} v(xrx.xc3.xb)=0 v(xrx.xc3.y)=0 v(xrx.xc3.yb)={vdd}
.ic v(xrx.xc4.x)=0 v(xrx.xc4.xb)={vdd} v(xrx.xc4.y)={vdd} v(xrx.xc4.yb)=0
.ic v(xrx.xc5.x)=0 v(xrx.xc5.xb)={vdd} v(xrx.xc5.y)={vdd} v(xrx.xc5.yb)=0
.ic v(xrx.xc6.x)=0 v(xrx.xc6.xb)={vdd} v(xrx.xc6.y)={vdd} v(xrx.xc6.yb)=0
.ic v(xrx.xc7.x)={vdd} v(xrx.xc7.xb)=0 v(xrx.xc7.y)=0 v(xrx.xc7.yb)={vdd}
.ic v(xrx.xc8.x)=0 v(xrx.xc8.xb)={vdd} v(xrx.xc8.y)={vdd} v(xrx.xc8.yb)=0
.ic v(xrx.xc9.x)={vdd} v(xrx.xc9.xb)=0 v(xrx.xc9.y)=0 v(xrx.xc9.yb)={vdd}
.ic v(xrx.xc10.x)=0 v(xrx.xc10.xb)={vdd} v(xrx.xc10.y)={vdd} v(xrx.xc10.yb)=0
.ic v(xrx.xc11.x)={vdd} v(xrx.xc11.xb)=0 v(xrx.xc11.y)=0 v(xrx.xc11.yb)={vdd}
.ic v(xrx.xc12.x)=0 v(xrx.xc12.xb)={vdd} v(xrx.xc12.y)={vdd} v(xrx.xc12.yb)=0
.ic v(xrx.xc13.x)={vdd} v(xrx.xc13.xb)=0 v(xrx.xc13.y)=0 v(xrx.xc13.yb)={vdd}
.ic v(xrx.xc14.x)=0 v(xrx.xc14.xb)={vdd} v(xrx.xc14.y)={vdd} v(xrx.xc14.yb)=0
.ic v(xrx.xc15.x)={vdd} v(xrx.xc15.xb)=0 v(xrx.xc15.y)=0 v(xrx.xc15.yb)={vdd}

* ----------------------------------------------------------------------------
* sense enable generator, its outputs through meters
* ----------------------------------------------------------------------------
xseg  sen mlr vref done seo clro srcono preo vseg 0 tcam_segen
vmse  seo    se    0
vmclr clro   clr   0
vmsrc srcono srcon 0
vmpre preo   pre   0
cwse  se    0 15.55f
cwclr clr   0 15.55f
cwsrc srcon 0 15.55f
cwpre pre   0 15.55f
cwvbp vbp   0 15.55f
cwvbc vbc   0 15.55f

* ----------------------------------------------------------------------------
* 18 channels: sources and latches on their own supplies
* ----------------------------------------------------------------------------
xsr   mlr   vbp vbc srcon pre t0 t1 t2 t3 vsrc 0 tcam_src
xar   mlr   vref se clr done  vsa 0 tcam_sa
xfr   qr    clkn done  vdd vdd 0 sg13g2_dfrbpq_1
xsm   mlm   vbp vbc srcon pre t0 t1 t2 t3 vsrc 0 tcam_src
xam   mlm   vref se clr flagm vsa 0 tcam_sa
xfm   qm    clkn flagm vdd vdd 0 sg13g2_dfrbpq_1
xsx   mlx   vbp vbc srcon pre t0 t1 t2 t3 vsrc 0 tcam_src
xax   mlx   vref se clr flagx vsa 0 tcam_sa
xfx   qx    clkn flagx vdd vdd 0 sg13g2_dfrbpq_1

* 15 words missing by four bits: line cells as MIM, four stacks as one
xcl0  mlo0  0 cap_cmim w=6.4u l=6.4u
xma0  mlo0  vdd so0  0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmb0  so0   vdd 0    0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xso0  mlo0  vbp vbc srcon pre t0 t1 t2 t3 vsrc 0 tcam_src
xao0  mlo0  vref se clr fo0   vsa 0 tcam_sa
xfo0  qo0   clkn fo0   vdd vdd 0 sg13g2_dfrbpq_1
xcl1  mlo1  0 cap_cmim w=6.4u l=6.4u
xma1  mlo1  vdd so1  0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmb1  so1   vdd 0    0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xso1  mlo1  vbp vbc srcon pre t0 t1 t2 t3 vsrc 0 tcam_src
xao1  mlo1  vref se clr fo1   vsa 0 tcam_sa
xfo1  qo1   clkn fo1   vdd vdd 0 sg13g2_dfrbpq_1
xcl2  mlo2  0 cap_cmim w=6.4u l=6.4u
xma2  mlo2  vdd so2  0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmb2  so2   vdd 0    0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xso2  mlo2  vbp vbc srcon pre t0 t1 t2 t3 vsrc 0 tcam_src
xao2  mlo2  vref se clr fo2   vsa 0 tcam_sa
xfo2  qo2   clkn fo2   vdd vdd 0 sg13g2_dfrbpq_1
xcl3  mlo3  0 cap_cmim w=6.4u l=6.4u
xma3  mlo3  vdd so3  0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmb3  so3   vdd 0    0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xso3  mlo3  vbp vbc srcon pre t0 t1 t2 t3 vsrc 0 tcam_src
xao3  mlo3  vref se clr fo3   vsa 0 tcam_sa
xfo3  qo3   clkn fo3   vdd vdd 0 sg13g2_dfrbpq_1
xcl4  mlo4  0 cap_cmim w=6.4u l=6.4u
xma4  mlo4  vdd so4  0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmb4  so4   vdd 0    0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xso4  mlo4  vbp vbc srcon pre t0 t1 t2 t3 vsrc 0 tcam_src
xao4  mlo4  vref se clr fo4   vsa 0 tcam_sa
xfo4  qo4   clkn fo4   vdd vdd 0 sg13g2_dfrbpq_1
xcl5  mlo5  0 cap_cmim w=6.4u l=6.4u
xma5  mlo5  vdd so5  0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmb5  so5   vdd 0    0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xso5  mlo5  vbp vbc srcon pre t0 t1 t2 t3 vsrc 0 tcam_src
xao5  mlo5  vref se clr fo5   vsa 0 tcam_sa
xfo5  qo5   clkn fo5   vdd vdd 0 sg13g2_dfrbpq_1
xcl6  mlo6  0 cap_cmim w=6.4u l=6.4u
xma6  mlo6  vdd so6  0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmb6  so6   vdd 0    0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xso6  mlo6  vbp vbc srcon pre t0 t1 t2 t3 vsrc 0 tcam_src
xao6  mlo6  vref se clr fo6   vsa 0 tcam_sa
xfo6  qo6   clkn fo6   vdd vdd 0 sg13g2_dfrbpq_1
xcl7  mlo7  0 cap_cmim w=6.4u l=6.4u
xma7  mlo7  vdd so7  0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmb7  so7   vdd 0    0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xso7  mlo7  vbp vbc srcon pre t0 t1 t2 t3 vsrc 0 tcam_src
xao7  mlo7  vref se clr fo7   vsa 0 tcam_sa
xfo7  qo7   clkn fo7   vdd vdd 0 sg13g2_dfrbpq_1
xcl8  mlo8  0 cap_cmim w=6.4u l=6.4u
xma8  mlo8  vdd so8  0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmb8  so8   vdd 0    0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xso8  mlo8  vbp vbc srcon pre t0 t1 t2 t3 vsrc 0 tcam_src
xao8  mlo8  vref se clr fo8   vsa 0 tcam_sa
xfo8  qo8   clkn fo8   vdd vdd 0 sg13g2_dfrbpq_1
xcl9  mlo9  0 cap_cmim w=6.4u l=6.4u
xma9  mlo9  vdd so9  0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmb9  so9   vdd 0    0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xso9  mlo9  vbp vbc srcon pre t0 t1 t2 t3 vsrc 0 tcam_src
xao9  mlo9  vref se clr fo9   vsa 0 tcam_sa
xfo9  qo9   clkn fo9   vdd vdd 0 sg13g2_dfrbpq_1
xcl10 mlo10 0 cap_cmim w=6.4u l=6.4u
xma10 mlo10 vdd so10 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmb10 so10  vdd 0    0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xso10 mlo10 vbp vbc srcon pre t0 t1 t2 t3 vsrc 0 tcam_src
xao10 mlo10 vref se clr fo10  vsa 0 tcam_sa
xfo10 qo10  clkn fo10  vdd vdd 0 sg13g2_dfrbpq_1
xcl11 mlo11 0 cap_cmim w=6.4u l=6.4u
xma11 mlo11 vdd so11 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmb11 so11  vdd 0    0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xso11 mlo11 vbp vbc srcon pre t0 t1 t2 t3 vsrc 0 tcam_src
xao11 mlo11 vref se clr fo11  vsa 0 tcam_sa
xfo11 qo11  clkn fo11  vdd vdd 0 sg13g2_dfrbpq_1
xcl12 mlo12 0 cap_cmim w=6.4u l=6.4u
xma12 mlo12 vdd so12 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmb12 so12  vdd 0    0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xso12 mlo12 vbp vbc srcon pre t0 t1 t2 t3 vsrc 0 tcam_src
xao12 mlo12 vref se clr fo12  vsa 0 tcam_sa
xfo12 qo12  clkn fo12  vdd vdd 0 sg13g2_dfrbpq_1
xcl13 mlo13 0 cap_cmim w=6.4u l=6.4u
xma13 mlo13 vdd so13 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmb13 so13  vdd 0    0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xso13 mlo13 vbp vbc srcon pre t0 t1 t2 t3 vsrc 0 tcam_src
xao13 mlo13 vref se clr fo13  vsa 0 tcam_sa
xfo13 qo13  clkn fo13  vdd vdd 0 sg13g2_dfrbpq_1
xcl14 mlo14 0 cap_cmim w=6.4u l=6.4u
xma14 mlo14 vdd so14 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmb14 so14  vdd 0    0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
xso14 mlo14 vbp vbc srcon pre t0 t1 t2 t3 vsrc 0 tcam_src
xao14 mlo14 vref se clr fo14  vsa 0 tcam_sa
xfo14 qo14  clkn fo14  vdd vdd 0 sg13g2_dfrbpq_1

* ----------------------------------------------------------------------------
* measurements: the second search, clk rise less 0.1 ns for one cycle
* ----------------------------------------------------------------------------
.tran 10p 11n
.control
set noaskquit
set num_threads=1
save v(vdd) v(clk) v(sen) v(se) v(clr) v(srcon) v(pre) v(vref) v(vbp)
+ v(mlr) v(mlm) v(mlx) v(mlo0) v(done) v(flagm) v(flagx) v(xax.xb) v(xam.mb)
+ i(vsrc) i(vsa) i(vseg) i(vbs) i(vmse) i(vmclr) i(vmsrc) i(vmpre)
run
let hv = v(vdd)[1]/2
let vsup = v(vdd)[1]
let period = 5e-9

* edges of the second search
meas tran tclk  when v(clk)=$&hv rise=2
meas tran tsen  when v(sen)=$&hv rise=2
meas tran tsrc  when v(srcon)=$&hv rise=2
meas tran tsrcf when v(srcon)=$&hv fall=2
meas tran tse   when v(se)=$&hv rise=2
meas tran tflm  when v(flagm)=$&hv rise=2
meas tran tdone when v(done)=$&hv rise=2
meas tran tmiss when v(xax.xb)=$&hv fall=2
let tend = tflm
if tdone > tend
  let tend = tdone
end
if tmiss > tend
  let tend = tmiss
end
let clk_to_se_ns = (tse - tclk)*1e9
let se_to_flag_ns = (tflm - tse)*1e9
let se_to_done_ns = (tdone - tse)*1e9
let se_to_miss_ns = (tmiss - tse)*1e9
let clk_to_flag_ns = (tflm - tclk)*1e9
let clk_to_last_decision_ns = (tend - tclk)*1e9
let srcon_on_ns = (tsrcf - tsrc)*1e9
let se_to_srcon_off_ns = (tsrcf - tse)*1e9
echo "clk_to_se_ns = $&clk_to_se_ns"
echo "se_to_flag_ns = $&se_to_flag_ns"
echo "se_to_done_ns = $&se_to_done_ns"
echo "se_to_miss_ns = $&se_to_miss_ns"
echo "clk_to_flag_ns = $&clk_to_flag_ns"
echo "clk_to_last_decision_ns = $&clk_to_last_decision_ns"
echo "srcon_on_ns = $&srcon_on_ns"
echo "se_to_srcon_off_ns = $&se_to_srcon_off_ns"

* lines: matched and replica at se, peaks, the one-mismatch margin
meas tran vrsen find v(vref) at=$&tsen
meas tran vmse  find v(mlm) at=$&tse
meas tran vrse  find v(mlr) at=$&tse
meas tran vxpk  max v(mlx) from=$&tsen to=$&tmiss
let tc1 = tclk + period
meas tran vmpkc max v(mlm) from=$&tsen to=$&tc1
meas tran vopk  max v(mlo0) from=$&tsen to=$&tc1
let match_minus_vref_mv = (vmse - vrsen)*1000
let replica_minus_vref_mv = (vrse - vrsen)*1000
let match_peak_v = vmpkc
let miss_margin_mv = (vrsen - vxpk)*1000
let four_miss_peak_mv = vopk*1000
echo "match_minus_vref_mv = $&match_minus_vref_mv"
echo "replica_minus_vref_mv = $&replica_minus_vref_mv"
echo "match_peak_v = $&match_peak_v"
echo "miss_margin_mv = $&miss_margin_mv"
echo "four_miss_peak_mv = $&four_miss_peak_mv"

* flags right at the capture edge
let tcap = tclk + period/2 - 0.2e-9
meas tran fmcap find v(flagm) at=$&tcap
meas tran fxcap find v(flagx) at=$&tcap
meas tran frcap find v(done) at=$&tcap
let ok = 1
if fmcap < hv
  let ok = 0
end
if frcap < hv
  let ok = 0
end
if fxcap > hv
  let ok = 0
end
echo "ok = $&ok"

* charge per search by branch, and what segen drives into each net
let t0 = tclk - 0.1e-9
let t1 = t0 + period
let isrc = -i(vsrc)
let isa  = -i(vsa)
let iseg = -i(vseg)
let ibs  = -i(vbs)
let ise  = 0.5*(i(vmse) + abs(i(vmse)))
let iclr = 0.5*(i(vmclr) + abs(i(vmclr)))
let isrcon = 0.5*(i(vmsrc) + abs(i(vmsrc)))
let ipre = 0.5*(i(vmpre) + abs(i(vmpre)))
meas tran qsrc  integ isrc from=$&t0 to=$&t1
meas tran qsa   integ isa  from=$&t0 to=$&t1
meas tran qseg  integ iseg from=$&t0 to=$&t1
meas tran qbs   integ ibs  from=$&t0 to=$&t1
meas tran qse   integ ise  from=$&t0 to=$&t1
meas tran qclr  integ iclr from=$&t0 to=$&t1
meas tran qsrcon integ isrcon from=$&t0 to=$&t1
meas tran qpre  integ ipre from=$&t0 to=$&t1
let q_sources_pc = qsrc*1e12
let q_latches_pc = qsa*1e12
let q_channels_pc = (qsrc + qsa)*1e12
let q_channel_fc = (qsrc + qsa)*1e15/18
let q_segen_pc = qseg*1e12
let q_bias_pc = qbs*1e12
let q_ref_pc = (qseg + qbs)*1e12
let q_se_drive_pc = qse*1e12
let q_clr_drive_pc = qclr*1e12
let q_srcon_drive_pc = qsrcon*1e12
let q_pre_drive_pc = qpre*1e12
let q_segen_own_pc = (qseg - qse - qclr - qsrcon - qpre)*1e12
let p_channels_mw = (qsrc + qsa)*vsup/period*1e3
let p_ref_mw = (qseg + qbs)*vsup/period*1e3
echo "q_sources_pc = $&q_sources_pc"
echo "q_latches_pc = $&q_latches_pc"
echo "q_channels_pc = $&q_channels_pc"
echo "q_channel_fc = $&q_channel_fc"
echo "q_segen_pc = $&q_segen_pc"
echo "q_bias_pc = $&q_bias_pc"
echo "q_ref_pc = $&q_ref_pc"
echo "q_se_drive_pc = $&q_se_drive_pc"
echo "q_clr_drive_pc = $&q_clr_drive_pc"
echo "q_srcon_drive_pc = $&q_srcon_drive_pc"
echo "q_pre_drive_pc = $&q_pre_drive_pc"
echo "q_segen_own_pc = $&q_segen_own_pc"
echo "p_channels_mw = $&p_channels_mw"
echo "p_ref_mw = $&p_ref_mw"
.endc
.end
