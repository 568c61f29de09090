* ----------------------------------------------------------------------------
* tcam_src.sp: cascoded PMOS match-line source with trim DAC
* ----------------------------------------------------------------------------
.subckt tcam_src ml vbp vbc srcon pre t0 t1 t2 t3 vdd vss

* unit enables: eN low turns a group on
* nand(tk, srcon) is the local complement of each trim bit, gated by srcon.
xmgbp eb   vdd  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ base group, tied on: same gate as the bits
xmgbq eb   srcon vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ turn-off edge not timed, light srcon load
xmgbn eb   srcon gb  vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ turn-on edge, series pair
xmgbm gb   vdd  vss  vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ as xmgbn
xmg0p e0   t0   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the base group
xmg0q e0   srcon vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the base group
xmg0n e0   srcon g0  vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ as the base group
xmg0m g0   t0   vss  vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ as the base group
xmg1p e1   t1   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the base group
xmg1q e1   srcon vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the base group
xmg1n e1   srcon g1  vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ as the base group
xmg1m g1   t1   vss  vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ as the base group
xmg2p e2   t2   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the base group
xmg2q e2   srcon vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the base group
xmg2n e2   srcon g2  vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ as the base group
xmg2m g2   t2   vss  vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ as the base group
xmg3p e3   t3   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the base group
xmg3q e3   srcon vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as the base group
xmg3n e3   srcon g3  vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ as the base group
xmg3m g3   t3   vss  vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ as the base group

* units: mirror on vbp, switch into the cascode source
* 1u/0.3u mirror: 2 uA at IBIAS/5, 3 percent sigma, 0.2 V saturation.
* Short, so the channel charge it trades with vbp as it turns on stays
* small (0.25 fC a unit).
* The switch sits below the mirror and above the cascode, so its gate
* charge never reaches the match line.

* base: 20 units, always on
* 20 units, set for the trim window's timing edge at ss 1.08 V 85 C; the
* trim there (CI on c3359a8) gave codes 4 to 6.
xmub0 db0 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ unit: 2 uA
xmsb0 db0 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ 5 mV drop at 2 uA
xmub1 db1 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb1 db1 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmub2 db2 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb2 db2 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmub3 db3 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb3 db3 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmub4 db4 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb4 db4 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmub5 db5 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb5 db5 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmub6 db6 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb6 db6 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmub7 db7 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb7 db7 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmub8 db8 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb8 db8 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmub9 db9 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb9 db9 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmub10 db10 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb10 db10 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmub11 db11 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb11 db11 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmub12 db12 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb12 db12 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmub13 db13 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb13 db13 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmub14 db14 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb14 db14 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmub15 db15 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb15 db15 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmub16 db16 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb16 db16 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmub17 db17 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb17 db17 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmub18 db18 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb18 db18 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmub19 db19 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xmsb19 db19 eb   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch

* bit 0: 1 unit
xmu0_0 d0_0 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xms0_0 d0_0 e0   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch

* bit 1: 2 units
xmu1_0 d1_0 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xms1_0 d1_0 e1   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmu1_1 d1_1 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xms1_1 d1_1 e1   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch

* bit 2: 4 units
xmu2_0 d2_0 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xms2_0 d2_0 e2   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmu2_1 d2_1 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xms2_1 d2_1 e2   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmu2_2 d2_2 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xms2_2 d2_2 e2   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmu2_3 d2_3 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xms2_3 d2_3 e2   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch

* bit 3: 8 units
xmu3_0 d3_0 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xms3_0 d3_0 e3   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmu3_1 d3_1 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xms3_1 d3_1 e3   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmu3_2 d3_2 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xms3_2 d3_2 e3   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmu3_3 d3_3 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xms3_3 d3_3 e3   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmu3_4 d3_4 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xms3_4 d3_4 e3   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmu3_5 d3_5 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xms3_5 d3_5 e3   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmu3_6 d3_6 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xms3_6 d3_6 e3   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch
xmu3_7 d3_7 vbp  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmub0: one unit source
xms3_7 d3_7 e3   sa  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmsb0: one unit switch

* cascode and discharge
xmc  ml   vbc  sa  vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u $ 0.2 V overdrive at 67 uA, 4 fF on ML
xmp  ml   pre  vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ 60 fF to ground in 0.2 ns, little ML load

.ends tcam_src
