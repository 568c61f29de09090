tcam_bias: VBP and VBC steps with 18 sources switching together
* ----------------------------------------------------------------------------
* vbp.sp: bias steps under 18 switching sources
* ----------------------------------------------------------------------------
.include $ROOT/circuit/tcam_src.sp
.include $ROOT/circuit/tcam_bias.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param code=8
.param hold=0
.param tcyc=5n
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* supplies, bias pin, reference pin
* ----------------------------------------------------------------------------
* The drivers have their own supply, so vdd carries only the bias and sources.
vdd   vdd  0 {vdd}
vdrv  vdrv 0 {vdd}
ib    ibp  0 dc 10u
cpin  ibp  0 1p
rpin  ibp  ibias 50
vrefs vrefp 0 0.35
rrfp  vrefp vref 500
xbias ibias vbp vbc vref vdd 0 tcam_bias

* ----------------------------------------------------------------------------
* search rhythm from kit buffers
* ----------------------------------------------------------------------------
* Clock rises at 2 ns and every tcyc after: srcon on for 2 ns, pre low for
* the high half. hold=1 keeps every source on for the static reference.
vson  sonp 0 pulse({hold*vdd} {vdd} 2n 50p 50p 1.95n {tcyc})
rson  sonp son 50
xbson srcon son vdrv 0 sg13g2_buf_8
vpre  prep 0 pulse({(1-hold)*vdd} 0 2n 50p 50p 2.45n {tcyc})
rpre  prep prn 50
xbpre pre prn vdrv 0 sg13g2_buf_8

* trim bits
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}

* wire loads as in the macro
cw_srcon srcon 0 15.55f
cw_pre   pre   0 15.55f
cw_vbp   vbp   0 15.55f
cw_vbc   vbc   0 15.55f

* ----------------------------------------------------------------------------
* 18 sources
* ----------------------------------------------------------------------------
* Source 0 drives a meter held at 0.3 V. Sources 1 and 2 charge matched
* lines (75 fF). The other 15 settle on one-mismatch lines: 75 fF and the
* cell's compare stack (1.9 kOhm at typical), so their sources stay in
* saturation through the search, which is the largest step.
vml  mlm 0 0.3
xs0  mlm  vbp vbc srcon pre t0 t1 t2 t3 vdd 0 tcam_src
xs1  ml1  vbp vbc srcon pre t0 t1 t2 t3 vdd 0 tcam_src
xc1  ml1  0 cap_cmim w=7u l=7u
xs2  ml2  vbp vbc srcon pre t0 t1 t2 t3 vdd 0 tcam_src
xc2  ml2  0 cap_cmim w=7u l=7u

.subckt missline ml vdd vss
xc  ml vss cap_cmim w=7u l=7u
xma ml vdd s  vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmb s  vdd vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends missline

xs3  ml3  vbp vbc srcon pre t0 t1 t2 t3 vdd 0 tcam_src
xl3  ml3  vdd 0 missline
xs4  ml4  vbp vbc srcon pre t0 t1 t2 t3 vdd 0 tcam_src
xl4  ml4  vdd 0 missline
xs5  ml5  vbp vbc srcon pre t0 t1 t2 t3 vdd 0 tcam_src
xl5  ml5  vdd 0 missline
xs6  ml6  vbp vbc srcon pre t0 t1 t2 t3 vdd 0 tcam_src
xl6  ml6  vdd 0 missline
xs7  ml7  vbp vbc srcon pre t0 t1 t2 t3 vdd 0 tcam_src
xl7  ml7  vdd 0 missline
xs8  ml8  vbp vbc srcon pre t0 t1 t2 t3 vdd 0 tcam_src
xl8  ml8  vdd 0 missline
xs9  ml9  vbp vbc srcon pre t0 t1 t2 t3 vdd 0 tcam_src
xl9  ml9  vdd 0 missline
xs10 ml10 vbp vbc srcon pre t0 t1 t2 t3 vdd 0 tcam_src
xl10 ml10 vdd 0 missline
xs11 ml11 vbp vbc srcon pre t0 t1 t2 t3 vdd 0 tcam_src
xl11 ml11 vdd 0 missline
xs12 ml12 vbp vbc srcon pre t0 t1 t2 t3 vdd 0 tcam_src
xl12 ml12 vdd 0 missline
xs13 ml13 vbp vbc srcon pre t0 t1 t2 t3 vdd 0 tcam_src
xl13 ml13 vdd 0 missline
xs14 ml14 vbp vbc srcon pre t0 t1 t2 t3 vdd 0 tcam_src
xl14 ml14 vdd 0 missline
xs15 ml15 vbp vbc srcon pre t0 t1 t2 t3 vdd 0 tcam_src
xl15 ml15 vdd 0 missline
xs16 ml16 vbp vbc srcon pre t0 t1 t2 t3 vdd 0 tcam_src
xl16 ml16 vdd 0 missline
xs17 ml17 vbp vbc srcon pre t0 t1 t2 t3 vdd 0 tcam_src
xl17 ml17 vdd 0 missline

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
.control
set noaskquit
set num_threads=1
save v(vbp) v(vbc) v(srcon) v(pre) v(ml1) v(ml3) i(vml) i(vdd) i(vdrv)

* results kept in the const plot, which every later analysis can read
setplot const
let istat = vector(16)
let dcv = vector(2)

* static reference: every source on, each code
alterparam hold = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $k
  reset
  op
  let istat[$k] = i(vml)
  let ik_ua = i(vml)*1e6
  echo "i_ua_code$k = $&ik_ua"
  let dcv[0] = v(vbp)
  let dcv[1] = v(vbc)
end
setplot const
let vbp_dc = dcv[0]
let vbc_dc = dcv[1]
echo "vbp_dc = $&vbp_dc"
echo "vbc_dc = $&vbc_dc"

* searches at the lowest and highest codes; the sixth search is measured
* Dip and rise are the extremes against the static value from srcon's rise
* to 0.1 ns before its fall. Step and unit change are means over the sense
* window, from 0.8 ns after srcon's rise; a positive step is vbp below its
* static value, which runs the units hot.
alterparam hold = 0
foreach c 0 15
  alterparam code = $c
  reset
  tran 10p 33n
  let hv = v(vdd)[0]/2
  meas tran ton when v(srcon)=$&hv rise=6
  meas tran toff when v(srcon)=$&hv fall=6
  meas tran tclk when v(pre)=$&hv fall=6
  let tw0 = ton + 0.8e-9
  let tw1 = toff - 0.1e-9
  let tcy = tclk + 5e-9
  meas tran vbpmin min v(vbp) from=$&ton to=$&tw1
  meas tran vbpmax max v(vbp) from=$&ton to=$&tw1
  meas tran vbpavg avg v(vbp) from=$&tw0 to=$&tw1
  meas tran vbcmin min v(vbc) from=$&ton to=$&tw1
  meas tran vbcmax max v(vbc) from=$&ton to=$&tw1
  meas tran vbcavg avg v(vbc) from=$&tw0 to=$&tw1
  meas tran iavg avg i(vml) from=$&tw0 to=$&tw1
  meas tran imin min i(vml) from=$&tw0 to=$&tw1
  meas tran imax max i(vml) from=$&tw0 to=$&tw1
  meas tran qsup integ i(vdd) from=$&tclk to=$&tcy
  meas tran qdrv integ i(vdrv) from=$&tclk to=$&tcy
  meas tran tramp when v(ml1)=0.45 rise=6
  let is = istat[$c]
  let vbp_dip_mv = 1000*(vbp_dc - vbpmin)
  let vbp_rise_mv = 1000*(vbpmax - vbp_dc)
  let vbp_step_mv = 1000*(vbp_dc - vbpavg)
  let vbc_dip_mv = 1000*(vbc_dc - vbcmin)
  let vbc_rise_mv = 1000*(vbcmax - vbc_dc)
  let vbc_step_mv = 1000*(vbc_dc - vbcavg)
  let unit_change_pct = 100*(iavg/is - 1)
  let unit_low_pct = 100*(imin/is - 1)
  let unit_high_pct = 100*(imax/is - 1)
  let charge_pc = -qsup*1e12
  let power_uw = -qsup*v(vdd)[0]/5e-9*1e6
  let drive_charge_pc = -qdrv*1e12
  let match_ramp_ns = (tramp - ton)*1e9
  echo "vbp_dip_mv_code$c = $&vbp_dip_mv"
  echo "vbp_rise_mv_code$c = $&vbp_rise_mv"
  echo "vbp_step_mv_code$c = $&vbp_step_mv"
  echo "vbc_dip_mv_code$c = $&vbc_dip_mv"
  echo "vbc_rise_mv_code$c = $&vbc_rise_mv"
  echo "vbc_step_mv_code$c = $&vbc_step_mv"
  echo "unit_change_pct_code$c = $&unit_change_pct"
  echo "unit_low_pct_code$c = $&unit_low_pct"
  echo "unit_high_pct_code$c = $&unit_high_pct"
  echo "supply_charge_pc_code$c = $&charge_pc"
  echo "supply_power_uw_code$c = $&power_uw"
  echo "drive_charge_pc_code$c = $&drive_charge_pc"
  echo "match_ramp_ns_code$c = $&match_ramp_ns"
end
.endc
.end
