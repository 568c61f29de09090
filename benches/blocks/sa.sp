tcam_sa: trip point by match-line staircase, decision time
* ----------------------------------------------------------------------------
* sa.sp: StrongARM trip point and decision time
* ----------------------------------------------------------------------------
.include $ROOT/circuit/tcam_sa.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vref=0.40
.param tcyc=5n
.param step=2m
.option method=gear reltol=1e-4

* supply
vdd  vdd 0 {vdd}

* reference: pin resistance and on-chip decoupling
vref vrefp 0 {vref}
rref vrefp vref 1k
xcref vref 0 cap_cmim w=40u l=40u

* match line: source resistance and line load
* Cycles 0 and 1 time a clear match and a clear miss, then ML steps 2 mV at
* a time from vref-20m to vref+20m.
vml mlp 0 pwl(0 {vref+0.12}
+ {1*tcyc} {vref+0.12} {1*tcyc+0.1n} {vref-0.20}
+ {2*tcyc} {vref-0.20} {2*tcyc+0.1n} {vref-10*step}
+ {3*tcyc} {vref-10*step} {3*tcyc+0.1n} {vref-9*step}
+ {4*tcyc} {vref-9*step} {4*tcyc+0.1n} {vref-8*step}
+ {5*tcyc} {vref-8*step} {5*tcyc+0.1n} {vref-7*step}
+ {6*tcyc} {vref-7*step} {6*tcyc+0.1n} {vref-6*step}
+ {7*tcyc} {vref-6*step} {7*tcyc+0.1n} {vref-5*step}
+ {8*tcyc} {vref-5*step} {8*tcyc+0.1n} {vref-4*step}
+ {9*tcyc} {vref-4*step} {9*tcyc+0.1n} {vref-3*step}
+ {10*tcyc} {vref-3*step} {10*tcyc+0.1n} {vref-2*step}
+ {11*tcyc} {vref-2*step} {11*tcyc+0.1n} {vref-1*step}
+ {12*tcyc} {vref-1*step} {12*tcyc+0.1n} {vref}
+ {13*tcyc} {vref} {13*tcyc+0.1n} {vref+1*step}
+ {14*tcyc} {vref+1*step} {14*tcyc+0.1n} {vref+2*step}
+ {15*tcyc} {vref+2*step} {15*tcyc+0.1n} {vref+3*step}
+ {16*tcyc} {vref+3*step} {16*tcyc+0.1n} {vref+4*step}
+ {17*tcyc} {vref+4*step} {17*tcyc+0.1n} {vref+5*step}
+ {18*tcyc} {vref+5*step} {18*tcyc+0.1n} {vref+6*step}
+ {19*tcyc} {vref+6*step} {19*tcyc+0.1n} {vref+7*step}
+ {20*tcyc} {vref+7*step} {20*tcyc+0.1n} {vref+8*step}
+ {21*tcyc} {vref+8*step} {21*tcyc+0.1n} {vref+9*step}
+ {22*tcyc} {vref+9*step} {22*tcyc+0.1n} {vref+10*step})
rml mlp ml 2k
cml ml 0 50f

* sense enable and clear from kit buffers
* Each cycle: clear from 1.0 ns, sense enable from 1.6 ns to 3.5 ns.
vclr clrin 0 pulse(0 {vdd} 1.0n 50p 50p 0.6n {tcyc})
vse  sein  0 pulse(0 {vdd} 1.6n 50p 50p 1.9n {tcyc})
xbclr clr clrin vdd 0 sg13g2_buf_1
xbse  se  sein  vdd 0 sg13g2_buf_16
cse   se  0 200f

* device under test, flag into a capture flop
xsa ml vref se clr flag vdd 0 tcam_sa
xff q 0 flag vdd vdd 0 sg13g2_dfrbpq_1

.tran 2p {23*tcyc}
.control
set noaskquit
save v(vdd) v(ml) v(vref) v(se) v(clr) v(flag) v(xsa.mb) v(xsa.xb)
run
let hv = v(vdd)[1]/2

* decision time, clear match (cycle 0) and clear miss (cycle 1)
meas tran tdec_match trig v(se) val=$&hv rise=1 targ v(flag) val=$&hv td=1.7n rise=1
meas tran tsa_match trig v(se) val=$&hv rise=1 targ v(xsa.mb) val=$&hv fall=1
meas tran tsa_miss trig v(se) val=$&hv rise=2 targ v(xsa.xb) val=$&hv fall=1

* staircase: flag sampled at the end of each cycle
* lo is the highest step read as a miss, hi the lowest read as a match.
let lo = -100
let hi = 100
let k = 2
while k < 23
  let ts = k*5e-9 + 3.4e-9
  meas tran fk find v(flag) at=$&ts
  let n = k - 12
  if fk > hv
    if n < hi
      let hi = n
    end
  else
    if n > lo
      let lo = n
    end
  end
  let k = k + 1
end
let ok = 1
if hi > 10
  echo no match step in the staircase
  let ok = 0
end
if lo < -10
  echo no miss step in the staircase
  let ok = 0
end
let trip_offset_mv = 1.0*(lo + hi)
let ambiguous_mv = 2*(lo - hi + 1)
if ambiguous_mv < 0
  let ambiguous_mv = 0
end
if ambiguous_mv > 4
  let ok = 0
end
meas tran fmatch find v(flag) at=3.4n
meas tran fmiss  find v(flag) at=8.4n
if fmatch < hv
  let ok = 0
end
if fmiss > hv
  let ok = 0
end
echo "trip_offset_mv = $&trip_offset_mv"
echo "ambiguous_mv = $&ambiguous_mv"
echo "ok = $&ok"
.endc
.end
