* ----------------------------------------------------------------------------
* tcam_wldrv.sp: word-line driver, clock AND row select
* ----------------------------------------------------------------------------
.subckt tcam_wldrv wclk sel wl vdd vss

* NAND2
xmna   wlb wclk na  vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair at twice unit width, drives the 6u inverter gate
xmnb   na  sel  vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmna
xmpa   wlb wclk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ single pull-up, wl fall is not critical
xmpb   wlb sel  vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmpa

* word-line inverter
xmnw   wl  wlb  vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds wl low against bit-line coupling, about 50 fF load
xmpw   wl  wlb  vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wl rise sets write start, 64 access gates plus wire

.ends tcam_wldrv
