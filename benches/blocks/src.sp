tcam_src: DAC current per code and output compliance
* ----------------------------------------------------------------------------
* src.sp: source current per trim code and compliance
* ----------------------------------------------------------------------------
.include $ROOT/circuit/tcam_src.sp
.include $ROOT/circuit/tcam_bias.sp

.param code=0
.option method=gear reltol=1e-4

* supply and bias pin
vdd  vdd 0 {vdd}
ib   ibp 0 dc 10u
rpin ibp ibias 50
cpin ibp 0 1p
vref vref 0 0.40
xbias ibias vbp vbc vref vdd 0 tcam_bias

* trim bits
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}

* source on, match line held by a meter
vml ml 0 0.3
xsrc ml vbp vbc vdd 0 t0 t1 t2 t3 vdd 0 tcam_src

.control
set noaskquit
set num_threads=1
* current at 0.2 V and 0.5 V on the line, every code
let k = 0
let i02 = vector(16)
let i05 = vector(16)
while k < 16
  alterparam code = $&k
  reset
  dc vml 0 1.3 0.01
  meas dc ia find i(vml) at=0.2
  meas dc ib find i(vml) at=0.5
  let i02[k] = ia
  let i05[k] = ib
  if k = 15
    * compliance: line voltage where the current is 5 percent below its 0.2 V value
    let lim = 0.95*ia
    meas dc vcomp when i(vml)=$&lim cross=1
    meas dc vbp_v find v(vbp) at=0.3
    meas dc vbc_v find v(vbc) at=0.3
    meas dc va_v find v(xsrc.sa) at=0.3
    meas dc vc_v find v(xsrc.sc) at=0.3
  end
  let k = k + 1
end
let iu = (i02[15] - i02[0])/15
let nbase = i02[0]/iu
let err = vector(16)
let worst = 0
let k = 0
while k < 16
  let err[k] = (i02[k] - i02[0])/iu - k
  if abs(err[k]) > worst
    let worst = abs(err[k])
  end
  let k = k + 1
end
let k = 0
while k < 16
  let ik_ua = i02[k]*1e6
  echo "i_ua_code$&k = $&ik_ua"
  let k = k + 1
end
let iu_ua = iu*1e6
let i0_ua = i02[0]*1e6
let i15_ua = i02[15]*1e6
let droop_pct = 100*(1 - i05[15]/i02[15])
let va_margin = v(vdd)[0] - va_v
let enable_mv = 1000*(va_v - vc_v)
echo "unit_ua = $&iu_ua"
echo "base_units = $&nbase"
echo "code0_ua = $&i0_ua"
echo "code15_ua = $&i15_ua"
echo "dnl_worst_lsb = $&worst"
echo "droop_05v_pct = $&droop_pct"
echo "compliance_v = $&vcomp"
echo "mirror_vds_v = $&va_margin"
echo "enable_drop_mv = $&enable_mv"
echo "vbp = $&vbp_v"
echo "vbc = $&vbc_v"
.endc
.end
