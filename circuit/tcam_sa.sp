* ----------------------------------------------------------------------------
* tcam_sa.sp: PMOS-input double-tail latch with SR flag latch
* ----------------------------------------------------------------------------
.subckt tcam_sa ml vref se clr flag vdd vss

* local clocks
xmcn  seb  se   vss  vss sg13_lv_nmos w=3u   l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u  $ seb falls fast: starts integration
xmcp  seb  se   vdd  vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u  $ reset edge not timed
xmkn  sek  se   vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ own driver for the dummies, edge near the tail's
xmkp  sek  se   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ as xmkn

* integrator: tail and input pair
xmt   tail seb  vdd  vdd sg13_lv_pmos w=8u   l=0.13u as=2.72p  ad=2.72p  ps=16.68u pd=16.68u $ switch, keeps tail near vdd for pair headroom
xmin  dn   ml   tail vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ inputs near 0.4 V: 0.6 V source-gate at ss cold
xmip  dp   vref tail vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ as xmin; 4 mV offset sigma, light on the line
xmrn  dn   seb  vss  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ minimum, half a cycle to reset
xmrp  dp   seb  vss  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ as xmrn

* kickback compensation
* The pair's channels form as the tail rises and lift both gates. Dummies on
* sek lose their channels on the same edge and pull the gates back down.
xmdn  sek  ml   sek  vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ half the input gate area, set by the staircase
xmdp  sek  vref sek  vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ as xmdn

* latch: outputs held high while dn, dp are low
* A match (ml above vref) lifts dp first: mb loses its holder, gains its
* pull-down and falls. The integrator's own ramp clocks this stage.
xmhm  mb   dp   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ holder and reset, minimum
xmhx  xb   dn   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ as xmhm
xmlpm mb   xb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ cross-coupled
xmlpx xb   mb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ as xmlpm
xmlnm mb   xb   sm   vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ cross-coupled
xmlnx xb   mb   sx   vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ as xmlnm
xmim  sm   dp   vss  vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ second-stage input
xmix  sx   dn   vss  vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ as xmim

* set side: flag = not(mb and qb or clr)
* The clear reaches the pin in one gate, so the replica's stale flag drops
* early and the sources start sooner. Devices gated by mb and xb sit at the
* rails, so their load does not depend on the last decision.
xmsp2 fs1  mb   vdd  vdd sg13_lv_pmos w=3u   l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u  $ match sets
xmsp3 fs1  qb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ hold
xmsp1 flag clr  fs1  vdd sg13_lv_pmos w=3u   l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u  $ drives the capture flop and wire
xmsn1 fn1  mb   vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ same gate load as the reset side
xmsn2 flag qb   fn1  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ series pull-down
xmsn3 flag clr  vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ clear: replica's stale flag gates the sources

* reset side: qb = nand(xb, flag)
xmrp1 qb   xb   vdd  vdd sg13_lv_pmos w=3u   l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u  $ miss pulls qb high; same load on xb as on mb
xmrp2 qb   flag vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ hold
xmrn1 qr1  xb   vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ same gate load as the set side
xmrn2 qb   flag qr1  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ series pull-down

.ends tcam_sa
