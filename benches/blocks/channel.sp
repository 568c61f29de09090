tcam_channel: replica, matching and one-mismatch rows with sense enable
* ----------------------------------------------------------------------------
* channel.sp: three rows, sense channels and sense enable
* ----------------------------------------------------------------------------
.include $ROOT/circuit/tcam_cell.sp
.include $ROOT/circuit/tcam_src.sp
.include $ROOT/circuit/tcam_sa.sp
.include $ROOT/circuit/tcam_channel.sp
.include $ROOT/circuit/tcam_bias.sp
.include $ROOT/circuit/tcam_segen.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param code=8
.param sweep=0
.param vrefv=0.40
.param tcyc=5n
.param tsenb=0.65n
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* supply, bias pin, reference pin
* ----------------------------------------------------------------------------
vdd   vdd 0 {vdd}
ibias ibpad 0 dc 10u
cibp  ibpad 0 1p
ribp  ibpad ibias 50
vrefs vrefpad 0 {vrefv}
crfp  vrefpad 0 1p
rrfp  vrefpad vref 500
xbias ibias vbp vbc vref vdd 0 tcam_bias

* ----------------------------------------------------------------------------
* clock, sense enable from a kit buffer, capture clock
* ----------------------------------------------------------------------------
* Searches start at 1 ns and 6 ns; the second one is measured.
vclk  clkpad 0 pulse(0 {vdd} 1n 50p 50p {tcyc/2-50p} {tcyc})
rclk  clkpad clk 50
xsenb sen clk vdd 0 sg13g2_buf_8
csen  sen 0 100f
xcapk clkn clk vdd 0 sg13g2_inv_4

* ----------------------------------------------------------------------------
* trim bits: static at code, or stepped 0..15 in precharge when sweep=1
* ----------------------------------------------------------------------------
.func bitv(c, n) {vdd*(floor(c/pow(2,n)) - 2*floor(c/pow(2,n+1)))}
.func cyc(k) {sweep*k + (1-sweep)*code}
vt0 t0 0 pwl(0 {bitv(cyc(0),0)}
+ {1*tcyc} {bitv(cyc(0),0)} {1*tcyc+20p} {bitv(cyc(1),0)}
+ {2*tcyc} {bitv(cyc(1),0)} {2*tcyc+20p} {bitv(cyc(2),0)}
+ {3*tcyc} {bitv(cyc(2),0)} {3*tcyc+20p} {bitv(cyc(3),0)}
+ {4*tcyc} {bitv(cyc(3),0)} {4*tcyc+20p} {bitv(cyc(4),0)}
+ {5*tcyc} {bitv(cyc(4),0)} {5*tcyc+20p} {bitv(cyc(5),0)}
+ {6*tcyc} {bitv(cyc(5),0)} {6*tcyc+20p} {bitv(cyc(6),0)}
+ {7*tcyc} {bitv(cyc(6),0)} {7*tcyc+20p} {bitv(cyc(7),0)}
+ {8*tcyc} {bitv(cyc(7),0)} {8*tcyc+20p} {bitv(cyc(8),0)}
+ {9*tcyc} {bitv(cyc(8),0)} {9*tcyc+20p} {bitv(cyc(9),0)}
+ {10*tcyc} {bitv(cyc(9),0)} {10*tcyc+20p} {bitv(cyc(10),0)}
+ {11*tcyc} {bitv(cyc(10),0)} {11*tcyc+20p} {bitv(cyc(11),0)}
+ {12*tcyc} {bitv(cyc(11),0)} {12*tcyc+20p} {bitv(cyc(12),0)}
+ {13*tcyc} {bitv(cyc(12),0)} {13*tcyc+20p} {bitv(cyc(13),0)}
+ {14*tcyc} {bitv(cyc(13),0)} {14*tcyc+20p} {bitv(cyc(14),0)}
+ {15*tcyc} {bitv(cyc(14),0)} {15*tcyc+20p} {bitv(cyc(15),0)})
vt1 t1 0 pwl(0 {bitv(cyc(0),1)}
+ {1*tcyc} {bitv(cyc(0),1)} {1*tcyc+20p} {bitv(cyc(1),1)}
+ {2*tcyc} {bitv(cyc(1),1)} {2*tcyc+20p} {bitv(cyc(2),1)}
+ {3*tcyc} {bitv(cyc(2),1)} {3*tcyc+20p} {bitv(cyc(3),1)}
+ {4*tcyc} {bitv(cyc(3),1)} {4*tcyc+20p} {bitv(cyc(4),1)}
+ {5*tcyc} {bitv(cyc(4),1)} {5*tcyc+20p} {bitv(cyc(5),1)}
+ {6*tcyc} {bitv(cyc(5),1)} {6*tcyc+20p} {bitv(cyc(6),1)}
+ {7*tcyc} {bitv(cyc(6),1)} {7*tcyc+20p} {bitv(cyc(7),1)}
+ {8*tcyc} {bitv(cyc(7),1)} {8*tcyc+20p} {bitv(cyc(8),1)}
+ {9*tcyc} {bitv(cyc(8),1)} {9*tcyc+20p} {bitv(cyc(9),1)}
+ {10*tcyc} {bitv(cyc(9),1)} {10*tcyc+20p} {bitv(cyc(10),1)}
+ {11*tcyc} {bitv(cyc(10),1)} {11*tcyc+20p} {bitv(cyc(11),1)}
+ {12*tcyc} {bitv(cyc(11),1)} {12*tcyc+20p} {bitv(cyc(12),1)}
+ {13*tcyc} {bitv(cyc(12),1)} {13*tcyc+20p} {bitv(cyc(13),1)}
+ {14*tcyc} {bitv(cyc(13),1)} {14*tcyc+20p} {bitv(cyc(14),1)}
+ {15*tcyc} {bitv(cyc(14),1)} {15*tcyc+20p} {bitv(cyc(15),1)})
vt2 t2 0 pwl(0 {bitv(cyc(0),2)}
+ {1*tcyc} {bitv(cyc(0),2)} {1*tcyc+20p} {bitv(cyc(1),2)}
+ {2*tcyc} {bitv(cyc(1),2)} {2*tcyc+20p} {bitv(cyc(2),2)}
+ {3*tcyc} {bitv(cyc(2),2)} {3*tcyc+20p} {bitv(cyc(3),2)}
+ {4*tcyc} {bitv(cyc(3),2)} {4*tcyc+20p} {bitv(cyc(4),2)}
+ {5*tcyc} {bitv(cyc(4),2)} {5*tcyc+20p} {bitv(cyc(5),2)}
+ {6*tcyc} {bitv(cyc(5),2)} {6*tcyc+20p} {bitv(cyc(6),2)}
+ {7*tcyc} {bitv(cyc(6),2)} {7*tcyc+20p} {bitv(cyc(7),2)}
+ {8*tcyc} {bitv(cyc(7),2)} {8*tcyc+20p} {bitv(cyc(8),2)}
+ {9*tcyc} {bitv(cyc(8),2)} {9*tcyc+20p} {bitv(cyc(9),2)}
+ {10*tcyc} {bitv(cyc(9),2)} {10*tcyc+20p} {bitv(cyc(10),2)}
+ {11*tcyc} {bitv(cyc(10),2)} {11*tcyc+20p} {bitv(cyc(11),2)}
+ {12*tcyc} {bitv(cyc(11),2)} {12*tcyc+20p} {bitv(cyc(12),2)}
+ {13*tcyc} {bitv(cyc(12),2)} {13*tcyc+20p} {bitv(cyc(13),2)}
+ {14*tcyc} {bitv(cyc(13),2)} {14*tcyc+20p} {bitv(cyc(14),2)}
+ {15*tcyc} {bitv(cyc(14),2)} {15*tcyc+20p} {bitv(cyc(15),2)})
vt3 t3 0 pwl(0 {bitv(cyc(0),3)}
+ {1*tcyc} {bitv(cyc(0),3)} {1*tcyc+20p} {bitv(cyc(1),3)}
+ {2*tcyc} {bitv(cyc(1),3)} {2*tcyc+20p} {bitv(cyc(2),3)}
+ {3*tcyc} {bitv(cyc(2),3)} {3*tcyc+20p} {bitv(cyc(3),3)}
+ {4*tcyc} {bitv(cyc(3),3)} {4*tcyc+20p} {bitv(cyc(4),3)}
+ {5*tcyc} {bitv(cyc(4),3)} {5*tcyc+20p} {bitv(cyc(5),3)}
+ {6*tcyc} {bitv(cyc(5),3)} {6*tcyc+20p} {bitv(cyc(6),3)}
+ {7*tcyc} {bitv(cyc(6),3)} {7*tcyc+20p} {bitv(cyc(7),3)}
+ {8*tcyc} {bitv(cyc(7),3)} {8*tcyc+20p} {bitv(cyc(8),3)}
+ {9*tcyc} {bitv(cyc(8),3)} {9*tcyc+20p} {bitv(cyc(9),3)}
+ {10*tcyc} {bitv(cyc(9),3)} {10*tcyc+20p} {bitv(cyc(10),3)}
+ {11*tcyc} {bitv(cyc(10),3)} {11*tcyc+20p} {bitv(cyc(11),3)}
+ {12*tcyc} {bitv(cyc(11),3)} {12*tcyc+20p} {bitv(cyc(12),3)}
+ {13*tcyc} {bitv(cyc(12),3)} {13*tcyc+20p} {bitv(cyc(13),3)}
+ {14*tcyc} {bitv(cyc(13),3)} {14*tcyc+20p} {bitv(cyc(14),3)}
+ {15*tcyc} {bitv(cyc(14),3)} {15*tcyc+20p} {bitv(cyc(15),3)})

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
xgl0  0 sl0  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xglb0  0 slb0  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgl1  0 sl1  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xglb1  0 slb1  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgl2  0 sl2  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xglb2  0 slb2  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgl3  0 sl3  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xglb3  0 slb3  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgl4  0 sl4  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xglb4  0 slb4  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgl5  0 sl5  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xglb5  0 slb5  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgl6  0 sl6  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xglb6  0 slb6  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgl7  0 sl7  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xglb7  0 slb7  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgl8  0 sl8  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xglb8  0 slb8  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgl9  0 sl9  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xglb9  0 slb9  0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgl10 0 sl10 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xglb10 0 slb10 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgl11 0 sl11 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xglb11 0 slb11 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgl12 0 sl12 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xglb12 0 slb12 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgl13 0 sl13 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xglb13 0 slb13 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgl14 0 sl14 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xglb14 0 slb14 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xgl15 0 sl15 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xglb15 0 slb15 0 0 sg13_lv_nmos w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u

* ----------------------------------------------------------------------------
* rows: 16 cells and an ML wire of 0.2 fF per cell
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
cw ml vss 3.2f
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
* sense enable and the three measured channels
* ----------------------------------------------------------------------------
xseg sen mlr vref done se clr srcon pre vdd 0 tcam_segen
cse    se    0 60f
cclr   clr   0 50f
csrcon srcon 0 80f
cpre   pre   0 50f
xchr mlr vbp vbc srcon pre t0 t1 t2 t3 vref se clr done  vdd 0 tcam_channel
xchm mlm vbp vbc srcon pre t0 t1 t2 t3 vref se clr flagm vdd 0 tcam_channel
xchx mlx vbp vbc srcon pre t0 t1 t2 t3 vref se clr flagx vdd 0 tcam_channel
xffr qr clkn done  vdd vdd 0 sg13g2_dfrbpq_1
xffm qm clkn flagm vdd vdd 0 sg13g2_dfrbpq_1
xffx qx clkn flagx vdd vdd 0 sg13g2_dfrbpq_1

* ----------------------------------------------------------------------------
* 15 more channels on the shared nets
* ----------------------------------------------------------------------------
* Their lines: 50 fF of MIM for the cells; eight carry a one-mismatch stack.
xcho0  mlo0  vbp vbc srcon pre t0 t1 t2 t3 vref se clr fo0  vdd 0 tcam_channel
xclo0  mlo0  0 cap_cmim w=5.7u l=5.7u
xmo0a  mlo0  vdd so0  0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmo0b  so0  vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xffo0  qo0  clkn fo0  vdd vdd 0 sg13g2_dfrbpq_1
xcho1  mlo1  vbp vbc srcon pre t0 t1 t2 t3 vref se clr fo1  vdd 0 tcam_channel
xclo1  mlo1  0 cap_cmim w=5.7u l=5.7u
xmo1a  mlo1  vdd so1  0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmo1b  so1  vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xffo1  qo1  clkn fo1  vdd vdd 0 sg13g2_dfrbpq_1
xcho2  mlo2  vbp vbc srcon pre t0 t1 t2 t3 vref se clr fo2  vdd 0 tcam_channel
xclo2  mlo2  0 cap_cmim w=5.7u l=5.7u
xmo2a  mlo2  vdd so2  0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmo2b  so2  vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xffo2  qo2  clkn fo2  vdd vdd 0 sg13g2_dfrbpq_1
xcho3  mlo3  vbp vbc srcon pre t0 t1 t2 t3 vref se clr fo3  vdd 0 tcam_channel
xclo3  mlo3  0 cap_cmim w=5.7u l=5.7u
xmo3a  mlo3  vdd so3  0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmo3b  so3  vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xffo3  qo3  clkn fo3  vdd vdd 0 sg13g2_dfrbpq_1
xcho4  mlo4  vbp vbc srcon pre t0 t1 t2 t3 vref se clr fo4  vdd 0 tcam_channel
xclo4  mlo4  0 cap_cmim w=5.7u l=5.7u
xmo4a  mlo4  vdd so4  0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmo4b  so4  vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xffo4  qo4  clkn fo4  vdd vdd 0 sg13g2_dfrbpq_1
xcho5  mlo5  vbp vbc srcon pre t0 t1 t2 t3 vref se clr fo5  vdd 0 tcam_channel
xclo5  mlo5  0 cap_cmim w=5.7u l=5.7u
xmo5a  mlo5  vdd so5  0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmo5b  so5  vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xffo5  qo5  clkn fo5  vdd vdd 0 sg13g2_dfrbpq_1
xcho6  mlo6  vbp vbc srcon pre t0 t1 t2 t3 vref se clr fo6  vdd 0 tcam_channel
xclo6  mlo6  0 cap_cmim w=5.7u l=5.7u
xmo6a  mlo6  vdd so6  0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmo6b  so6  vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xffo6  qo6  clkn fo6  vdd vdd 0 sg13g2_dfrbpq_1
xcho7  mlo7  vbp vbc srcon pre t0 t1 t2 t3 vref se clr fo7  vdd 0 tcam_channel
xclo7  mlo7  0 cap_cmim w=5.7u l=5.7u
xmo7a  mlo7  vdd so7  0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmo7b  so7  vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xffo7  qo7  clkn fo7  vdd vdd 0 sg13g2_dfrbpq_1
xcho8  mlo8  vbp vbc srcon pre t0 t1 t2 t3 vref se clr fo8  vdd 0 tcam_channel
xclo8  mlo8  0 cap_cmim w=5.7u l=5.7u
xffo8  qo8  clkn fo8  vdd vdd 0 sg13g2_dfrbpq_1
xcho9  mlo9  vbp vbc srcon pre t0 t1 t2 t3 vref se clr fo9  vdd 0 tcam_channel
xclo9  mlo9  0 cap_cmim w=5.7u l=5.7u
xffo9  qo9  clkn fo9  vdd vdd 0 sg13g2_dfrbpq_1
xcho10 mlo10 vbp vbc srcon pre t0 t1 t2 t3 vref se clr fo10 vdd 0 tcam_channel
xclo10 mlo10 0 cap_cmim w=5.7u l=5.7u
xffo10 qo10 clkn fo10 vdd vdd 0 sg13g2_dfrbpq_1
xcho11 mlo11 vbp vbc srcon pre t0 t1 t2 t3 vref se clr fo11 vdd 0 tcam_channel
xclo11 mlo11 0 cap_cmim w=5.7u l=5.7u
xffo11 qo11 clkn fo11 vdd vdd 0 sg13g2_dfrbpq_1
xcho12 mlo12 vbp vbc srcon pre t0 t1 t2 t3 vref se clr fo12 vdd 0 tcam_channel
xclo12 mlo12 0 cap_cmim w=5.7u l=5.7u
xffo12 qo12 clkn fo12 vdd vdd 0 sg13g2_dfrbpq_1
xcho13 mlo13 vbp vbc srcon pre t0 t1 t2 t3 vref se clr fo13 vdd 0 tcam_channel
xclo13 mlo13 0 cap_cmim w=5.7u l=5.7u
xffo13 qo13 clkn fo13 vdd vdd 0 sg13g2_dfrbpq_1
xcho14 mlo14 vbp vbc srcon pre t0 t1 t2 t3 vref se clr fo14 vdd 0 tcam_channel
xclo14 mlo14 0 cap_cmim w=5.7u l=5.7u
xffo14 qo14 clkn fo14 vdd vdd 0 sg13g2_dfrbpq_1


* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
* One search after a search at code, then the trim procedure's two sweeps:
* codes 0..15 at vrefv (the matching word must be flagged by the deadline)
* and at vrefv - 0.2 V (the one-mismatch word must stay a miss).
.tran 10p 9n
.control
set noaskquit
set num_threads=1
save v(vdd) v(sen) v(se) v(clk) v(vref) v(vbp) v(vbc) v(mlr) v(mlm) v(mlx) v(done) v(flagm) v(flagx) v(xchx.xsa.xb) v(xchm.xsa.mb)
run
* constants kept in the const plot, which every later run can read
let hvrun = v(vdd)[1]/2
set hvs = "$&hvrun"
setplot const
let hv = $hvs
let ok = 1
let passm = vector(16)*0
let passx = vector(16)*0
setplot tran1

* timing of the second search
meas tran tclk  when v(clk)=$&hv rise=2
meas tran tsen  when v(sen)=$&hv rise=2
meas tran tse   when v(se)=$&hv rise=2
meas tran tflm  when v(flagm)=$&hv rise=2
meas tran tdone when v(done)=$&hv rise=2
meas tran tmiss when v(xchx.xsa.xb)=$&hv fall=2
let tend = tflm
if tdone > tend
  let tend = tdone
end
if tmiss > tend
  let tend = tmiss
end
let sen_to_se_ns = (tse - tsen)*1e9
let sen_to_flag_ns = (tflm - tsen)*1e9
let sen_to_done_ns = (tdone - tsen)*1e9
let sen_to_miss_ns = (tmiss - tsen)*1e9
let clk_to_flag_ns = (tend - tclk)*1e9
echo "sen_to_se_ns = $&sen_to_se_ns"
echo "sen_to_flag_ns = $&sen_to_flag_ns"
echo "sen_to_done_ns = $&sen_to_done_ns"
echo "sen_to_miss_ns = $&sen_to_miss_ns"
echo "clk_to_last_decision_ns = $&clk_to_flag_ns"

* matched line above vref at se, one-mismatch line through the window
meas tran vmse find v(mlm) at=$&tse
meas tran vrse find v(vref) at=$&tse
meas tran vrplse find v(mlr) at=$&tse
let match_minus_vref_mv = (vmse - vrse)*1000
let replica_minus_vref_mv = (vrplse - vrse)*1000
meas tran vxpk max v(mlx) from=$&tsen to=$&tmiss
meas tran vxpks max v(mlx) from=$&tse to=$&tmiss
meas tran vrsen find v(vref) at=$&tsen
let miss_peak_mv = vxpk*1000
let miss_peak_sense_mv = vxpks*1000
let miss_margin_mv = (vrsen - vxpk)*1000
echo "match_minus_vref_mv = $&match_minus_vref_mv"
echo "replica_minus_vref_mv = $&replica_minus_vref_mv"
echo "miss_peak_mv = $&miss_peak_mv"
echo "miss_peak_sense_mv = $&miss_peak_sense_mv"
echo "miss_margin_mv = $&miss_margin_mv"

* shared nets during the search: sen rise to the last decision
meas tran vrmax max v(vref) from=$&tsen to=$&tend
meas tran vrmin min v(vref) from=$&tsen to=$&tend
meas tran vbp0 find v(vbp) at=$&tsen
meas tran vbpmax max v(vbp) from=$&tsen to=$&tend
meas tran vbpmin min v(vbp) from=$&tsen to=$&tend
meas tran vbc0 find v(vbc) at=$&tsen
meas tran vbcmax max v(vbc) from=$&tsen to=$&tend
meas tran vbcmin min v(vbc) from=$&tsen to=$&tend
let vref_excursion_mv = 1000*max(abs(vrmax - vrsen), abs(vrmin - vrsen))
let vbp_excursion_mv = 1000*max(abs(vbpmax - vbp0), abs(vbpmin - vbp0))
let vbc_excursion_mv = 1000*max(abs(vbcmax - vbc0), abs(vbcmin - vbc0))
echo "vref_excursion_mv = $&vref_excursion_mv"
echo "vbp_excursion_mv = $&vbp_excursion_mv"
echo "vbc_excursion_mv = $&vbc_excursion_mv"

* flags: cleared before se, right at the capture edge
let tclr = tse - 20e-12
let tcap = tclk + 2.5e-9 - 20e-12
meas tran fmclr find v(flagm) at=$&tclr
meas tran frclr find v(done) at=$&tclr
meas tran fmcap find v(flagm) at=$&tcap
meas tran fxcap find v(flagx) at=$&tcap
meas tran frcap find v(done) at=$&tcap
if fmclr > hv
  let ok = 0
end
if frclr > hv
  let ok = 0
end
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

* trim procedure: step the code in precharge, two sweeps
* The deadline is 2.4 ns after the clock less the sequencer's clock-to-sen
* budget (0.65 ns), taken from sen so the bench's fast buffer does not help.
alterparam sweep = 1
reset
tran 10p 81n
let k = 0
while k < 16
  let kk = k + 1
  meas tran tsk when v(sen)=$&hv rise=$&kk
  let td = tsk + 1.75e-9
  let tc = k*5e-9 + 3.5e-9 - 20e-12
  meas tran fmd find v(flagm) at=$&td
  meas tran fmc find v(flagm) at=$&tc
  if fmd > hv
    if fmc > hv
      let passm[k] = 1
    end
  end
  let k = k + 1
end
alterparam vrefv = 0.20
reset
tran 10p 81n
let k = 0
while k < 16
  let tc = k*5e-9 + 3.5e-9 - 20e-12
  meas tran fxc find v(flagx) at=$&tc
  if fxc < hv
    let passx[k] = 1
  end
  let k = k + 1
end

* window: longest run of codes passing both sweeps
let lo = -1
let best = 0
let blo = -1
let k = 0
let nrun = 0
while k < 16
  if passm[k]*passx[k] > 0
    if nrun = 0
      let lo = k
    end
    let nrun = nrun + 1
    if nrun > best
      let best = nrun
      let blo = lo
    end
  else
    let nrun = 0
  end
  let k = k + 1
end
let codes_match = 0
let codes_miss = 0
let k = 0
while k < 16
  let codes_match = codes_match + passm[k]*2^k
  let codes_miss = codes_miss + passx[k]*2^k
  let k = k + 1
end
let k = 0
while k < 16
  if passm[k]*passx[k] > 0
    echo "trim code $&k passes"
  end
  let k = k + 1
end
echo "trim_match_mask = $&codes_match"
echo "trim_miss_mask = $&codes_miss"
echo "trim_window_codes = $&best"
if best > 0
  let whi = blo + best - 1
  let centre = floor((blo + whi)/2)
  echo "trim_window_lo = $&blo"
  echo "trim_window_hi = $&whi"
  echo "trim_centre_code = $&centre"
end
.endc
.end
