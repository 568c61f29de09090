tcam_segen: control edges, reference step and detector delay on a ramp
* ----------------------------------------------------------------------------
* segen.sp: sense enable generator on a replica ramp
* ----------------------------------------------------------------------------
.include $ROOT/circuit/tcam_segen.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vrefv=0.40
.param slope=0.6e9
.option method=gear reltol=1e-4

* supply, reference pin with on-chip decoupling
vdd   vdd 0 {vdd}
vrefs vrefp 0 {vrefv}
rref  vrefp vref 500
xcref vref 0 cap_cmim w=52u l=52u

* sense enable from a kit buffer on a clock edge
vclk  clkp 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk  clkp clk 50
xsenb sen clk vdd 0 sg13g2_buf_8
csen  sen 0 100f

* replica line: a ramp from 0.3 ns after the clock, through the line's
* own resistance and capacitance
vr    rp 0 pwl(0 0 1.3n 0 {1.3n+1/slope} 1)
rr    rp rml 1k
cr    rml 0 50f

* replica flag held low: srcon follows sen until the detector fires
vrf   rflag 0 0

* device under test with the loads of 18 channels and wire
xseg  sen rml vref rflag se clr srcon pre vdd 0 tcam_segen
cse   se 0 200f
cclr  clr 0 120f
csrc  srcon 0 250f
cpre  pre 0 60f

.tran 5p 6n
.control
set noaskquit
set num_threads=1
run
let hv = v(vdd)[1]/2
meas tran tsen  when v(sen)=$&hv rise=1
meas tran tsrc  when v(srcon)=$&hv rise=1
meas tran tclr  when v(clr)=$&hv rise=1
meas tran tpre  when v(pre)=$&hv fall=1
meas tran tse   when v(se)=$&hv rise=1
meas tran tser  when v(se)=0.2*v(vdd) rise=1
meas tran tsef  when v(se)=0.8*v(vdd) rise=1
meas tran vth   find v(xseg.vth) at=$&tsen
let tchk = tsen + 0.8e-9
meas tran vthk  find v(xseg.vth) at=$&tchk
meas tran tcross when v(rml)=$&vthk rise=1
meas tran vrse  find v(rml) at=$&tse
meas tran vref0 find v(vref) at=$&tsen
let sen_to_srcon_ps = (tsrc - tsen)*1e12
let sen_to_clr_ps = (tclr - tsen)*1e12
let sen_to_pre_ps = (tpre - tsen)*1e12
let dse_mv = (vthk - vref0)*1000
let detector_ps = (tse - tcross)*1e12
let lag_mv = (vrse - vthk)*1000
let se_rise_ps = (tsef - tser)*1e12
let ok = 1
if tse < tcross
  echo se fired before the ramp crossed the threshold
  let ok = 0
end
let idd = -i(vdd)
meas tran qsearch integ idd from=0.9n to=5.9n
let charge_pc = qsearch*1e12
echo "sen_to_srcon_ps = $&sen_to_srcon_ps"
echo "sen_to_clr_ps = $&sen_to_clr_ps"
echo "sen_to_pre_ps = $&sen_to_pre_ps"
echo "dse_mv = $&dse_mv"
echo "detector_ps = $&detector_ps"
echo "lag_mv = $&lag_mv"
echo "se_rise_ps = $&se_rise_ps"
echo "charge_per_search_pc = $&charge_pc"
echo "ok = $&ok"
.endc
.end
