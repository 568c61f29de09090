* ----------------------------------------------------------------------------
* tcam_wdrv.sp: static bit-line write driver, one column
* ----------------------------------------------------------------------------
.subckt tcam_wdrv wx wy blx blxb bly blyb vdd vss

* X buffers
xmxn1  wxb wx  vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ light input load on the kit cell
xmxp1  wxb wx  vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ twice NMOS, balanced edges
xmxn2  wxd wxb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmxn1
xmxp2  wxd wxb vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmxp1

* X bit-line drivers
xmxn3  blx  wxb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls a 1 node low through access, about 7x access
xmxp3  blx  wxb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ high side only tops up the cell, half strength
xmxn4  blxb wxd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xmxn3
xmxp4  blxb wxd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xmxp3

* Y buffers
xmyn1  wyb wy  vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ light input load on the kit cell
xmyp1  wyb wy  vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ twice NMOS, balanced edges
xmyn2  wyd wyb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmyn1
xmyp2  wyd wyb vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmyp1

* Y bit-line drivers
xmyn3  bly  wyb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls a 1 node low through access, about 7x access
xmyp3  bly  wyb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ high side only tops up the cell, half strength
xmyn4  blyb wyd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xmyn3
xmyp4  blyb wyd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xmyp3

.ends tcam_wdrv
