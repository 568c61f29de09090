* ----------------------------------------------------------------------------
* tcam_cell.sp: 16T NOR ternary CAM cell
* ----------------------------------------------------------------------------
.subckt tcam_cell blx blxb bly blyb wl sl slb ml vdd vss

* storage X
xmxpu  x   xb  vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, weak against access for write
xmxpd  x   xb  vss vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds 0 against access from a high bit line
xmxax  blx wl  x   vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ twice pull-up width, writes at sf cold
xmxpub xb  x   vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmxpu
xmxpdb xb  x   vss vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmxpd
xmxaxb blxb wl xb  vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmxax

* storage Y
xmypu  y   yb  vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, weak against access for write
xmypd  y   yb  vss vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds 0 against access from a high bit line
xmyax  bly wl  y   vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ twice pull-up width, writes at sf cold
xmypub yb  y   vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmypu
xmypdb yb  y   vss vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmypd
xmyaxb blyb wl yb  vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmyax

* compare stack
xmcs   ml  sl  ns  vss sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ search device at ML, narrow: its drain and channel load the ML
xmcy   ns  y   vss vss sg13_lv_nmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ storage device off the ML, wide: R_stack 1.9k at tt, less droop at ss hot
xmcsb  ml  slb nsb vss sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xmcs
xmcx   nsb x   vss vss sg13_lv_nmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xmcy

.ends tcam_cell
