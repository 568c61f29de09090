tcam_segen: control edges, reference step and detector delay on a replica ramp
* ----------------------------------------------------------------------------
* segen.sp: sense enable generator on the replica channel
* ----------------------------------------------------------------------------
.include $ROOT/circuit/tcam_segen.sp
.include $ROOT/circuit/tcam_src.sp
.include $ROOT/circuit/tcam_sa.sp
.include $ROOT/circuit/tcam_channel.sp
.include $ROOT/circuit/tcam_bias.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param code=0
.param vrefv=0.40
.param tcyc=5n
.option method=gear reltol=1e-4

* supplies: the generator has its own, for its charge
vdd   vdd  0 {vdd}
vdds  vdds 0 {vdd}

* bias pin, reference pin with the bias block's decoupling
ibias ibpad 0 dc 10u
cibp  ibpad 0 1p
ribp  ibpad ibias 50
vrefs vrefpad 0 {vrefv}
crfp  vrefpad 0 1p
rrfp  vrefpad vref 500
xbias ibias vbp vbc vref vdd 0 tcam_bias

* trim bits
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}

* sense enable from a kit buffer on the clock
* Searches start at 1 ns and 6 ns; the second one is measured.
vclk  clkpad 0 pulse(0 {vdd} 1n 50p 50p {tcyc/2-50p} {tcyc})
rclk  clkpad clk 50
xsenb sen clk vdd 0 sg13g2_buf_8
csen  sen 0 100f

* replica and one matched word: real channels on 75 fF lines
xchr  rml vbp vbc srcon pre t0 t1 t2 t3 vref se clr rflag vdd 0 tcam_channel
xclr  rml 0 cap_cmim w=7u l=7u
xchm  mlm vbp vbc srcon pre t0 t1 t2 t3 vref se clr flagm vdd 0 tcam_channel
xclm  mlm 0 cap_cmim w=7u l=7u

* device under test, with the other 16 channels and wire as loads
xseg  sen rml vref rflag se clr srcon pre vdds 0 tcam_segen
cse   se    0 200f
cclr  clr   0 120f
csrc  srcon 0 250f
cpre  pre   0 60f

* start from precharge
* With the replica's flag driving nothing else, the operating point at sf
* 1.08 V -40 C failed every stepping method without these hints.
.nodeset v(srcon)=0 v(se)=0 v(clr)=0 v(xseg.fb)={vdd} v(xseg.scb)={vdd} v(xseg.z)=0

.tran 5p 10.5n
.control
set noaskquit
set num_threads=1
save v(vdd) v(clk) v(sen) v(se) v(clr) v(srcon) v(pre) v(vref) v(rml) v(mlm) v(rflag) v(flagm) v(xseg.x) v(xseg.z) i(vdds)

* cases: slowest and fastest code, at vref and at the miss search's level
let codes = vector(4)
let levels = vector(4)
let codes[0] = 0
let codes[1] = 15
let codes[2] = 0
let codes[3] = 15
let levels[0] = 0.40
let levels[1] = 0.40
let levels[2] = 0.20
let levels[3] = 0.20
set tags = ( code0_vref400 code15_vref400 code0_vref200 code15_vref200 )
let fails = 0
let k = 0
while k < 4
  let cval = codes[k]
  let lval = levels[k]
  alterparam code = $&cval
  alterparam vrefv = $&lval
  reset
  run
  let kk = k + 1
  set tag = $tags[$&kk]
  let hv = v(vdd)[1]/2

  * second search
  meas tran tclk  when v(clk)=$&hv rise=2
  meas tran tsen  when v(sen)=$&hv rise=2
  meas tran tsrc  when v(srcon)=$&hv rise=2
  meas tran tclr  when v(clr)=$&hv rise=2
  meas tran tpre  when v(pre)=$&hv fall=2
  meas tran tse   when v(se)=$&hv rise=2
  meas tran tser  when v(se)=0.2*v(vdd) rise=2
  meas tran tsef  when v(se)=0.8*v(vdd) rise=2
  meas tran tflr  when v(rflag)=$&hv rise=1 td=$&tse
  meas tran tflm  when v(flagm)=$&hv rise=1 td=$&tse

  * line passes vref, then the detector's threshold
  * x rests at the first stage's diode point until sen rises; rml's level
  * when x passes that point again is the threshold, injection included.
  * The replica's lag is its crossing of vref less the matched word's.
  meas tran tsen10 when v(sen)=0.1*v(vdd) rise=2
  meas tran vaz   find v(xseg.x) at=$&tsen10
  meas tran vref0 find v(vref) at=$&tsen
  meas tran tvref when v(rml)=$&vref0 rise=1 td=$&tsen
  meas tran tvrefm when v(mlm)=$&vref0 rise=1 td=$&tsen
  meas tran tcross when v(xseg.x)=$&vaz rise=1 td=$&tsrc
  meas tran vthk  find v(rml) at=$&tcross
  let ta = tcross - 50e-12
  let tb = tcross + 50e-12
  meas tran va find v(rml) at=$&ta
  meas tran vb find v(rml) at=$&tb
  meas tran vrse find v(rml) at=$&tse
  meas tran vmse find v(mlm) at=$&tse
  meas tran vrefse find v(vref) at=$&tse
  let tc0 = tclk - 0.1e-9
  let tc1 = tc0 + 5e-9
  meas tran vrefmax max v(vref) from=$&tc0 to=$&tc1
  meas tran vrefmin min v(vref) from=$&tc0 to=$&tc1
  meas tran zpeak max v(xseg.z) from=$&tsen to=$&tvref

  let dse_mv = (vthk - vref0)*1000
  let slope_v_per_ns = (vb - va)/100e-3
  let detector_ps = (tse - tcross)*1e12
  let se_after_vref_ps = (tse - tvref)*1e12
  let replica_minus_vref_mv = (vrse - vrefse)*1000
  let match_minus_vref_mv = (vmse - vrefse)*1000
  let sen_to_flag_ps = (tflm - tsen)*1e12
  let sen_to_replica_flag_ps = (tflr - tsen)*1e12
  let replica_lag_ps = (tvref - tvrefm)*1e12
  let vref_swing_mv = (vrefmax - vrefmin)*1000
  let z_before_vref_mv = zpeak*1000
  echo "dse_mv_$tag = $&dse_mv"
  echo "slope_v_per_ns_$tag = $&slope_v_per_ns"
  echo "detector_ps_$tag = $&detector_ps"
  echo "se_after_vref_ps_$tag = $&se_after_vref_ps"
  echo "replica_minus_vref_mv_$tag = $&replica_minus_vref_mv"
  echo "match_minus_vref_mv_$tag = $&match_minus_vref_mv"
  echo "sen_to_flag_ps_$tag = $&sen_to_flag_ps"
  echo "sen_to_replica_flag_ps_$tag = $&sen_to_replica_flag_ps"
  echo "replica_lag_ps_$tag = $&replica_lag_ps"
  echo "vref_swing_mv_$tag = $&vref_swing_mv"
  echo "z_before_vref_mv_$tag = $&z_before_vref_mv"
  if se_after_vref_ps < 0
    echo "se fired before the replica line passed vref: $tag"
    let fails = fails + 1
  end

  * the enable race
  * At the enable y2 falls from vdd while y3 is released; a third stage
  * stronger than the second lets y3 fall first and fires z at the enable.
  if zpeak > 0.25*v(vdd)[1]
    echo "z rose before the replica line passed vref: $tag"
    let fails = fails + 1
  end

  * control edges and charge, once at the slowest code and vref
  if k = 0
    let sen_to_srcon_ps = (tsrc - tsen)*1e12
    let sen_to_clr_ps = (tclr - tsen)*1e12
    let sen_to_pre_ps = (tpre - tsen)*1e12
    let se_rise_ps = (tsef - tser)*1e12
    let clk_to_sen_ps = (tsen - tclk)*1e12
    let idd = -i(vdds)
    let tq0 = tclk - 0.1e-9
    let tq1 = tq0 + 5e-9
    meas tran qsearch integ idd from=$&tq0 to=$&tq1
    let charge_pc = qsearch*1e12
    echo "clk_to_sen_ps = $&clk_to_sen_ps"
    echo "sen_to_srcon_ps = $&sen_to_srcon_ps"
    echo "sen_to_clr_ps = $&sen_to_clr_ps"
    echo "sen_to_pre_ps = $&sen_to_pre_ps"
    echo "se_rise_ps = $&se_rise_ps"
    echo "charge_per_search_pc = $&charge_pc"
  end
  let k = k + 1
end
let ok = 1
if fails > 0
  let ok = 0
end
echo "ok = $&ok"
.endc
.end
