* ----------------------------------------------------------------------------
* tcam_src.sp: cascoded PMOS match-line source with trim DAC
* ----------------------------------------------------------------------------
.subckt tcam_src ml vbp vbc srcon pre t0 t1 t2 t3 vdd vss

* trim bit complements
xi0p n0    t0    vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ static: TRIM moves only in precharge
xi0n n0    t0    vss   vss sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ as xi0p
xi1p n1    t1    vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ as xi0p
xi1n n1    t1    vss   vss sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ as xi0p
xi2p n2    t2    vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ as xi0p
xi2n n2    t2    vss   vss sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ as xi0p
xi3p n3    t3    vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ as xi0p
xi3n n3    t3    vss   vss sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ as xi0p

* enable complement
xiep sb    srcon vdd   vdd sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ turn-off edge not timed, light srcon load
xien sb    srcon vss   vss sg13_lv_nmos w=1u    l=0.13u       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ turn-on edge: pulls down the 6u enable's gate

* unit groups: 1u/0.3u units on vbp, 2 uA each at IBIAS/5
* Each group is one device with a finger per unit and the units' summed
* junctions. Keep ng equal to the unit count: the kit's model gives a wide
* single finger less current per width (20u drew 0.9 uA a micron against
* 1.9 for the unit). The base group needs no switch.
xub  sa    vbp   vdd   vdd sg13_lv_pmos w=20u   l=0.3u  ng=20 as=6.8p   ad=6.8p   ps=53.6u  pd=53.6u  $ base, 20 units: window's timing edge at ss 1.08 V 85 C
xu0  d0    vbp   vdd   vdd sg13_lv_pmos w=1u    l=0.3u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ bit 0, 1 unit: 3 percent sigma, 0.2 V saturation
xu1  d1    vbp   vdd   vdd sg13_lv_pmos w=2u    l=0.3u  ng=2  as=0.68p  ad=0.68p  ps=5.36u  pd=5.36u  $ bit 1, 2 units
xu2  d2    vbp   vdd   vdd sg13_lv_pmos w=4u    l=0.3u  ng=4  as=1.36p  ad=1.36p  ps=10.72u pd=10.72u $ bit 2, 4 units
xu3  d3    vbp   vdd   vdd sg13_lv_pmos w=8u    l=0.3u  ng=8  as=2.72p  ad=2.72p  ps=21.44u pd=21.44u $ bit 3, 8 units

* bit switches, 0.5u a unit
xs0  d0    n0    sa    vdd sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ 5 mV at 2 uA
xs1  d1    n1    sa    vdd sg13_lv_pmos w=1u    l=0.13u ng=2  as=0.34p  ad=0.34p  ps=3.36u  pd=3.36u  $ as xs0, 2 units
xs2  d2    n2    sa    vdd sg13_lv_pmos w=2u    l=0.13u ng=4  as=0.68p  ad=0.68p  ps=6.72u  pd=6.72u  $ as xs0, 4 units
xs3  d3    n3    sa    vdd sg13_lv_pmos w=4u    l=0.13u ng=8  as=1.36p  ad=1.36p  ps=13.44u pd=13.44u $ as xs0, 8 units

* enable, cascode and discharge
xse  sc    sb    sa    vdd sg13_lv_pmos w=6u    l=0.13u ng=3  as=2.04p  ad=2.04p  ps=14.04u pd=14.04u $ 40 to 57 mV at code 15, given back by a lower vbc; wider costs gate charge
xmc  ml    vbc   sc    vdd sg13_lv_pmos w=4u    l=0.13u       as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ 0.2 V overdrive at 67 uA, 4 fF on ML
xmp  ml    pre   vss   vss sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ 60 fF to ground in 0.2 ns, little ML load

* bias kick compensation
* A unit that turns on takes about 0.25 fC from vbp as its channel pinches
* off and its drain falls by the mirror's drain-source voltage (0.19 V at ss
* cold to 0.42 V at ff 1.32 V), and the cascode's forming channel lifts vbc.
* Uncompensated, 18 sources step vbp by 15 to 24 mV at typical and run 14
* to 24 percent hot. The same edges undo it: on srcon's rise xkp gains a
* channel and xkn loses one, both lifting vbp, and on sb's fall xkc loses
* its channel and pulls vbc down.
xkp  srcon vbp   srcon vdd sg13_lv_pmos w=3.75u l=0.3u  ng=4  as=1.275p ad=1.275p ps=10.22u pd=10.22u $ unit length: tracks the channel part over corners
xkn  srcon vbp   srcon vss sg13_lv_nmos w=0.8u  l=0.3u        as=0.272p ad=0.272p ps=2.28u  pd=2.28u  $ tracks the drain part, which grows with vdd
xkc  sb    vbc   sb    vdd sg13_lv_pmos w=1u    l=0.13u       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ cascode length, a quarter of its width

.ends tcam_src
