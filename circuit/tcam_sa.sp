* ----------------------------------------------------------------------------
* tcam_sa.sp: PMOS-input double-tail latch with SR flag latch
* ----------------------------------------------------------------------------
.subckt tcam_sa ml vref se clr flag vdd vss

* local clocks
xmcn  seb  se   vss  vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ seb falls fast: starts integration
xmcp  seb  se   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ reset edge not timed
xmkn  clrb clr  vss  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ minimum
xmkp  clrb clr  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ minimum, balanced

* integrator: tail and input pair
xmt   tail seb  vdd  vdd sg13_lv_pmos w=6u   l=0.13u as=2.04p  ad=2.04p  ps=12.68u pd=12.68u $ switch, keeps tail near vdd for pair headroom
xmin  dn   ml   tail vdd sg13_lv_pmos w=4u   l=0.18u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ inputs near 0.4 V: 0.6 V source-gate at ss cold
xmip  dp   vref tail vdd sg13_lv_pmos w=4u   l=0.18u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ as xmin; l=0.18u trims offset spread
xmrn  dn   seb  vss  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ minimum, half a cycle to reset
xmrp  dp   seb  vss  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ as xmrn

* kickback compensation
* The pair's channels form as the tail rises and lift both gates. Dummies on
* seb lose their channels on the same edge and pull the gates back down.
xmdn  seb  ml   seb  vdd sg13_lv_pmos w=2.2u l=0.18u as=0.748p ad=0.748p ps=5.08u  pd=5.08u  $ about half the input gate area
xmdp  seb  vref seb  vdd sg13_lv_pmos w=2.2u l=0.18u as=0.748p ad=0.748p ps=5.08u  pd=5.08u  $ as xmdn

* latch: outputs held high while dn, dp are low
* A match (ml above vref) lifts dp first: mb loses its holder, gains its
* pull-down and falls. The integrator's own ramp clocks this stage.
xmhm  mb   dp   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ holder and reset
xmhx  xb   dn   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xmhm
xmlpm mb   xb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ cross-coupled
xmlpx xb   mb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ as xmlpm
xmlnm mb   xb   sm   vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ cross-coupled
xmlnx xb   mb   sx   vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ as xmlnm
xmim  sm   dp   vss  vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ second-stage input
xmix  sx   dn   vss  vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ as xmim

* set side: q = nand(mb, qb)
xmsp1 q    mb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ match pulls q high
xmsp2 q    qb   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ hold
xmsn1 q    mb   qs1  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ same gate load as the reset side
xmsn2 qs1  qb   vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ series pull-down

* reset side: qb = nand(xb, q, clrb)
xmrp1 qb   xb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ miss pulls qb high
xmrp2 qb   q    vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ hold
xmrp3 qb   clrb vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ clear
xmrn1 qb   xb   qr1  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ same gate load as the set side
xmrn2 qr1  q    qr2  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ series pull-down
xmrn3 qr2  clrb vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ series pull-down

* flag = nor(qb, clr)
* The clear reaches the pin in one gate, so the replica's stale flag drops
* early and the sources start sooner.
xmfp1 fs1  clr  vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ drives the capture flop and wire
xmfp2 flag qb   fs1  vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ as xmfp1
xmfn1 flag clr  vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ clear
xmfn2 flag qb   vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ miss or cleared

.ends tcam_sa
