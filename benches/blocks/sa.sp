tcam_sa: trip points of twelve latches, decision time, charge
* ----------------------------------------------------------------------------
* sa.sp: sense latch trip point, offset spread and timing
* ----------------------------------------------------------------------------
.include $ROOT/circuit/tcam_sa.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vref=0.35
.param tcyc=5n
.option method=gear reltol=1e-4

* supplies: latch 1 alone on vsa
vdd  vdd  0 {vdd}
vsa  vdda 0 {vdd}

* reference: pin resistance and on-chip decoupling
vref vrefp 0 {vref}
rref vrefp vref 100
xcref vref 0 cap_cmim w=52u l=52u

* match lines: level, history step, source resistance, line load
* Each line sits at its own DC level; vhist adds a step in the first cycle
* so the measured second decision follows a known first one.
vhist hist 0 pwl(0 -0.2 {tcyc-1n} -0.2 {tcyc-0.9n} 0)
vml1  mlp1  hist {vref}
vml2  mlp2  hist {vref}
vml3  mlp3  hist {vref}
vml4  mlp4  hist {vref}
vml5  mlp5  hist {vref}
vml6  mlp6  hist {vref}
vml7  mlp7  hist {vref}
vml8  mlp8  hist {vref}
vml9  mlp9  hist {vref}
vml10 mlp10 hist {vref}
vml11 mlp11 hist {vref}
vml12 mlp12 hist {vref}
rml1  mlp1  ml1  2k
rml2  mlp2  ml2  2k
rml3  mlp3  ml3  2k
rml4  mlp4  ml4  2k
rml5  mlp5  ml5  2k
rml6  mlp6  ml6  2k
rml7  mlp7  ml7  2k
rml8  mlp8  ml8  2k
rml9  mlp9  ml9  2k
rml10 mlp10 ml10 2k
rml11 mlp11 ml11 2k
rml12 mlp12 ml12 2k
cml1  ml1  0 75f
cml2  ml2  0 75f
cml3  ml3  0 75f
cml4  ml4  0 75f
cml5  ml5  0 75f
cml6  ml6  0 75f
cml7  ml7  0 75f
cml8  ml8  0 75f
cml9  ml9  0 75f
cml10 ml10 0 75f
cml11 ml11 0 75f
cml12 ml12 0 75f

* sense enable and clear from kit buffers
* Each cycle: clear from 1.0 ns, sense enable from 1.6 ns to 3.5 ns. The
* sense enable buffer carries six more latches' clock load than the twelve.
vclr clrin 0 pulse(0 {vdd} 1.0n 50p 50p 0.6n {tcyc})
vse  sein  0 pulse(0 {vdd} 1.6n 50p 50p 1.9n {tcyc})
xbclr clr  clrin vdd 0 sg13g2_buf_4
xbse  seb  sein  vdd 0 sg13g2_buf_16
vsem  seb  se    0
cse   se   0 60f

* twelve latches, latch 1 timed and its flag into a capture flop
xsa1  ml1  vref se clr flag1  vdda 0 tcam_sa
xsa2  ml2  vref se clr flag2  vdd  0 tcam_sa
xsa3  ml3  vref se clr flag3  vdd  0 tcam_sa
xsa4  ml4  vref se clr flag4  vdd  0 tcam_sa
xsa5  ml5  vref se clr flag5  vdd  0 tcam_sa
xsa6  ml6  vref se clr flag6  vdd  0 tcam_sa
xsa7  ml7  vref se clr flag7  vdd  0 tcam_sa
xsa8  ml8  vref se clr flag8  vdd  0 tcam_sa
xsa9  ml9  vref se clr flag9  vdd  0 tcam_sa
xsa10 ml10 vref se clr flag10 vdd  0 tcam_sa
xsa11 ml11 vref se clr flag11 vdd  0 tcam_sa
xsa12 ml12 vref se clr flag12 vdd  0 tcam_sa
xff q 0 flag1 vdd vdd 0 sg13g2_dfrbpq_1

* flag wires
cfl1  flag1  0 30f
cfl2  flag2  0 30f
cfl3  flag3  0 30f
cfl4  flag4  0 30f
cfl5  flag5  0 30f
cfl6  flag6  0 30f
cfl7  flag7  0 30f
cfl8  flag8  0 30f
cfl9  flag9  0 30f
cfl10 flag10 0 30f
cfl11 flag11 0 30f
cfl12 flag12 0 30f

.control
set num_threads=1
save v(vdd) v(vrefp) v(se) v(ml1) v(flag1) v(xsa1.mb) v(xsa1.xb) i(vsa) i(vsem)
+ v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7) v(flag8) v(flag9) v(flag10)
+ v(flag11) v(flag12)

* state, created before the first run so that it outlives each run's plot
let count = 12
let k = 0
let n = 0
let hv = 0
let vr = 0
let lev = 0
let mid = vector(count)
let lo = vector(count)
let hi = vector(count)
let trip = vector(count)
let trip_miss = vector(count)
let trip_match = vector(count)
let trip_forced = vector(count)
let reads = vector(count)
let ok = 1
let pass = 0
let tse = 0
let tread = 0
let tdec_match = 0
let tsa_match = 0
let tsa_miss = 0
let tdec_5mv = 0
let tsa_5mv_miss = 0
let qsa_match_fc = 0
let qsa_miss_fc = 0
let qse_fc = 0
let hold_match = 0
let hold_miss = 0
let offset_mean_mv = 0
let offset_sigma_mv = 0
let offset_max_mv = 0
let offset_min_mv = 0
let hysteresis_mv = 0
let forced_shift_mv = 0
let t1 = 0
let t2 = 0
let t3 = 0

* clear match and clear miss on latch 1, second cycle
op
let hv = v(vdd)/2
let vr = v(vrefp)
let lev = vr + 0.12
alter vml1 = $&lev
tran 10p 10n
meas tran tdec_match_m trig v(se) val=$&hv rise=2 targ v(flag1) val=$&hv rise=1 td=6n
meas tran tsa_match_m trig v(se) val=$&hv rise=2 targ v(xsa1.mb) val=$&hv fall=1 td=6n
meas tran qsa_m integ i(vsa) from=5n to=10n
meas tran qse_m integ i(vsem) from=6.5n to=7.5n
meas tran hold_match_m find v(flag1) at=9.9n
let tdec_match = tdec_match_m
let tsa_match = tsa_match_m
let qsa_match_fc = -1e15*qsa_m
let qse_fc = 1e15*qse_m
let hold_match = hold_match_m
let lev = vr - 0.20
alter vml1 = $&lev
tran 10p 10n
meas tran tsa_miss_m trig v(se) val=$&hv rise=2 targ v(xsa1.xb) val=$&hv fall=1 td=6n
meas tran fmiss find v(flag1) at=8.4n
meas tran hold_miss_m max v(flag1) from=8.4n to=9.9n
meas tran qsa_m integ i(vsa) from=5n to=10n
let tsa_miss = tsa_miss_m
let qsa_miss_fc = -1e15*qsa_m
let hold_miss = hold_miss_m
if fmiss > hv
  echo clear miss read as a match
  let ok = 0
end

* flags held through the latch reset, until the next clear
if hold_match < hv
  echo match flag lost after se fell
  let ok = 0
end
if hold_miss > hv
  echo miss flag set after se fell
  let ok = 0
end

* trip points by bisection over +-64 mV, 1 mV resolution
* Pass 0: after a miss, 2 kOhm line; pass 1: after a match; pass 2: after
* a miss with the line forced through 1 Ohm, as the trim slice forces it.
let pass = 0
while pass < 3
  if pass = 1
    alter vhist pwl = [ 0 0.12 4e-9 0.12 4.1e-9 0 ]
  end
  if pass = 2
    alter vhist pwl = [ 0 -0.2 4e-9 -0.2 4.1e-9 0 ]
    let k = 1
    while k <= count
      alter rml$&k = 1
      let k = k + 1
    end
  end
  let lo = vector(count)*0 - 0.064
  let hi = vector(count)*0 + 0.064
  let n = 0
  while n < 9
    if n = 0
      let mid = lo
    end
    if n = 1
      let mid = hi
    end
    if n > 1
      let mid = (lo + hi)/2
    end
    let k = 1
    while k <= count
      let lev = vr + mid[k-1]
      alter vml$&k = $&lev
      let k = k + 1
    end
    tran 10p 8.5n
    let k = 1
    while k <= count
      meas tran fread find v(flag$&k) at=8.4n
      let reads[k-1] = fread
      let k = k + 1
    end
    let k = 0
    while k < count
      if n = 0
        if reads[k] > hv
          echo latch index $&k reads a match 64 mV below vref
          let ok = 0
        end
      end
      if n = 1
        if reads[k] < hv
          echo latch index $&k reads a miss 64 mV above vref
          let ok = 0
        end
      end
      if n > 1
        if reads[k] > hv
          let hi[k] = mid[k]
        else
          let lo[k] = mid[k]
        end
      end
      let k = k + 1
    end
    destroy all
    let n = n + 1
  end
  let trip = 1e3*(lo + hi)/2
  if pass = 0
    let trip_miss = trip
  end
  if pass = 1
    let trip_match = trip
  end
  if pass = 2
    let trip_forced = trip
  end
  let pass = pass + 1
end

* latch 1 at 5 mV either side of its own trip point
let k = 1
while k <= count
  alter rml$&k = 2000
  let k = k + 1
end
alter vhist pwl = [ 0 -0.2 4e-9 -0.2 4.1e-9 0 ]
let lev = vr + trip_miss[0]/1e3 + 0.005
alter vml1 = $&lev
tran 10p 10n
meas tran tdec_5mv_m trig v(se) val=$&hv rise=2 targ v(flag1) val=$&hv rise=1 td=6n
let tdec_5mv = tdec_5mv_m
let lev = vr + trip_miss[0]/1e3 - 0.005
alter vml1 = $&lev
tran 10p 10n
meas tran tsa_5mv_m trig v(se) val=$&hv rise=2 targ v(xsa1.xb) val=$&hv fall=1 td=6n
let tsa_5mv_miss = tsa_5mv_m

* spread over the twelve latches
let offset_mean_mv = mean(trip_miss)
let offset_sigma_mv = sqrt(mean((trip_miss - offset_mean_mv)^2)*count/(count - 1))
let offset_max_mv = vecmax(trip_miss)
let offset_min_mv = vecmin(trip_miss)
let hysteresis_mv = vecmax(abs(trip_match - trip_miss))
let forced_shift_mv = mean(trip_forced - trip_miss)
let k = 0
while k < count
  let t1 = trip_miss[k]
  let t2 = trip_match[k]
  let t3 = trip_forced[k]
  echo "latch index $&k: trip $&t1 mV, after a match $&t2 mV, forced $&t3 mV"
  let k = k + 1
end
echo "tdec_match = $&tdec_match"
echo "tsa_match = $&tsa_match"
echo "tsa_miss = $&tsa_miss"
echo "tdec_5mv = $&tdec_5mv"
echo "tsa_5mv_miss = $&tsa_5mv_miss"
echo "qsa_match_fc = $&qsa_match_fc"
echo "qsa_miss_fc = $&qsa_miss_fc"
echo "qse_fc = $&qse_fc"
echo "hold_match = $&hold_match"
echo "hold_miss = $&hold_miss"
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "offset_min_mv = $&offset_min_mv"
echo "offset_max_mv = $&offset_max_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "forced_shift_mv = $&forced_shift_mv"
echo "ok = $&ok"
.endc
.end
