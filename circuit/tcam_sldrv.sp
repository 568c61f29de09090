* ----------------------------------------------------------------------------
* tcam_sldrv.sp: tapered search-line driver, one column
* ----------------------------------------------------------------------------
.subckt tcam_sldrv key sl slb vdd vss

* input stage
xmn1   kb  key vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ about 2.5 fF on the key latch
xmp1   kb  key vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ twice NMOS, balanced edges

* slb branch
xmn2   kd  kb  vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ taper about 3 into the slb stage
xmp2   kd  kb  vdd vdd sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u $ twice NMOS
xmn3   slb kd  vss vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ 18 search gates plus wire, about 45 fF
xmp3   slb kd  vdd vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ twice NMOS

* sl branch
xmn4   sl  kb  vss vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ as xmn3, one stage less than slb
xmp4   sl  kb  vdd vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ twice NMOS

.ends tcam_sldrv
