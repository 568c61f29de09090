tcam_segen: auto-zero loop gain, phase margin and settling
* ----------------------------------------------------------------------------
* segen_az.sp: auto-zero loop of the replica detector's first stage
* ----------------------------------------------------------------------------
.option method=gear reltol=1e-4

vdd   vdd  0 {vdd}
vref  vref 0 0.35

* first stage in auto-zero, copied from tcam_segen
* The loop is broken at y: the large inductor closes it for the operating
* point, the large capacitor opens it for the signal. xcopy and its caps
* give y the load the switch side puts on it when the loop is closed.
xpr   pl   vdd  vref 0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ plate switch on vref
xcc   pl   x    cap_cmim w=6u   l=6u
xck   0    x    cap_cmim w=1.14u l=1.14u
xaz   x    vdd  yb   0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ auto-zero switch, closed
xa1p  y    x    vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ input device
xa1n  y    vdd  0    0   sg13_lv_nmos w=0.3u l=0.3u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ triode load
xa2p  y2   y    vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ next stage's gate
xa2n  y2   0    0    0   sg13_lv_nmos w=0.3u l=0.3u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ its load, off in precharge
lbr   y    yb   1k
cbr   yb   inj  1
vinj  inj  0    dc 0 ac 1

* load copy: the switch side as y sees it
xcopy xc   vdd  y    0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xaz
xccc  plc  xc   cap_cmim w=6u   l=6u
xckc  0    xc   cap_cmim w=1.14u l=1.14u
xprc  plc  vdd  vref 0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xpr
xgc   vdd  xc   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ gate of xa1p

* start-up: the same loop closed, from either rail
xpr1  pl1  vdd  vref 0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xcc1  pl1  x1   cap_cmim w=6u   l=6u
xck1  0    x1   cap_cmim w=1.14u l=1.14u
xaz1  x1   vdd  y1   0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xb1p  y1   x1   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xb1n  y1   vdd  0    0   sg13_lv_nmos w=0.3u l=0.3u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
xpr2  pl2  vdd  vref 0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xcc2  pl2  x2   cap_cmim w=6u   l=6u
xck2  0    x2   cap_cmim w=1.14u l=1.14u
xaz2  x2   vdd  y2b  0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xc1p  y2b  x2   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xc1n  y2b  vdd  0    0   sg13_lv_nmos w=0.3u l=0.3u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u

.ic v(x1)=0 v(y1)=0 v(x2)={vdd} v(y2b)={vdd}

.control
set noaskquit
set num_threads=1

* loop gain: T = -v(y)/v(inj)
op
let xdc = v(x)
let ydc = v(y)
echo "diode_point_v = $&xdc"
ac dec 40 1e6 1e12
let t = -v(y)/v(inj)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac dc_gain_db find tdb at=1e6
meas ac unity_hz when tdb=0 fall=1
meas ac phase_deg find tph when tdb=0 fall=1
let phase_margin_deg = 180 + phase_deg
echo "loop_gain_db = $&dc_gain_db"
echo "unity_gain_hz = $&unity_hz"
echo "phase_margin_deg = $&phase_margin_deg"

* settling from 0 V and from vdd over one and two precharges (2.3 ns each)
* In a search x comes back to within a few mV of its diode point before the
* auto-zero closes, so the rails are the power-up case only. It must be
* within 5 mV, a tenth of dSE, by the end of the second precharge. The
* phase margin must be 60 degrees or more.
tran 5p 4.6n uic
let e1 = abs(v(x1) - v(y1))*1000
let e2 = abs(v(x2) - v(y2b))*1000
meas tran residue_from_0_mv find e1 at=2.3n
meas tran residue_from_vdd_mv find e2 at=2.3n
meas tran residue2_from_0_mv find e1 at=4.6n
meas tran residue2_from_vdd_mv find e2 at=4.6n
.endc
.end
