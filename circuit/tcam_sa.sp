* ----------------------------------------------------------------------------
* tcam_sa.sp: PMOS-input double-tail latch with SR flag latch
* ----------------------------------------------------------------------------
.subckt tcam_sa ml vref se clr flag vdd vss

* local clocks
xmcn  seb  se   vss  vss sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ seb falls fast: starts integration
xmcp  seb  se   vdd  vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u  pd=2.18u  $ reset edge not timed; light on se
xmkn  sek  se   vss  vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ own driver for the dummies, edge near the tail's
xmkp  sek  se   vdd  vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ as xmkn

* integrator: tail and input pair
xmt   tail seb  vdd  vdd sg13_lv_pmos w=8u    l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u $ switch, keeps tail near vdd for pair headroom
xmin  dn   ml   tail vdd sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ inputs near 0.4 V: 0.6 V source-gate at ss cold
xmip  dp   vref tail vdd sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ as xmin; wider costs more line load than it saves
xmrn  dn   seb  vss  vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ minimum, half a cycle to reset
xmrp  dp   seb  vss  vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ as xmrn

* kickback compensation
* The pair's channels form as the tail rises and lift both gates. Dummies on
* sek lose their channels on the same edge and pull the gates back down.
xmdn  sek  ml   sek  vdd sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ half the input gate area, set by the staircase
xmdp  sek  vref sek  vdd sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ as xmdn

* latch: outputs held high while dn, dp are low
* A match (ml above vref) lifts dp first: mb loses its holder, gains its
* pull-down and falls. The integrator's own ramp clocks this stage.
xmhm  mb   dp   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ holder and reset, minimum
xmhx  xb   dn   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ as xmhm
xmlpm mb   xb   vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ cross-coupled, light: only restores the high side
xmlpx xb   mb   vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xmlpm
xmlnm mb   xb   sm   vss sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ cross-coupled, carries the falling edge
xmlnx xb   mb   sx   vss sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ as xmlnm
xmim  sm   dp   vss  vss sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u  $ second-stage input, light on dp
xmix  sx   dn   vss  vss sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u  $ as xmim

* Equalise sm and sx while se is low. They float in reset and settle near
* vdd less one threshold, some millivolts apart by the last decision.
xmeq  sm   se   sx   vdd sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ minimum, off before dp rises

* set side: match sets, clr clears, qb holds
* xmsp2 drives the pin alone, with no clear device in series, and the clear
* device sits at vdd in the hold path: every node of the flag latch is then
* at a rail or at the cleared flag before each decision, whatever the last
* decision was.
xmsp2 flag mb   vdd  vdd sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ match edge: capture flop and 30 fF of wire
xmsp1 fs1  clr  vdd  vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ hold released by the clear
xmsp3 flag qb   fs1  vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ hold
xmsn1 fn1  mb   vss  vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ opens the hold-low path as mb falls
xmsn2 flag qb   fn1  vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ series pull-down
xmsn3 flag clr  vss  vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ clear: every flag starts the search at 0

* reset side: qb = nand(xb, flag)
* qb rises at every clear after a match. Keep its device on xb small and
* make up xb's load with a dummy whose drain stays at vdd, so that the rise
* does not lift xb just before the next decision.
xmrp1 qb   xb   vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ a miss clears a partly set flag
xmrd  vdd  xb   vdd  vdd sg13_lv_pmos w=3.5u  l=0.13u as=1.19p  ad=1.19p  ps=7.68u  pd=7.68u  $ with xmrp1, the load of xmsp2 on mb
xmrp2 qb   flag vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ hold
xmrn1 qr1  xb   vss  vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ same load on xb as xmsn1 on mb
xmrn2 qb   flag qr1  vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ series pull-down

.ends tcam_sa
