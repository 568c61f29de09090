* ----------------------------------------------------------------------------
* tcam_bias.sp: source and cascode bias with decoupling
* ----------------------------------------------------------------------------
.subckt tcam_bias ibias vbp vbc vref vdd vss

* reference: five source units diode-connected through the pin
* Each leg copies a source unit (mirror and on switch), so vbp sits where
* the units need it. The pin current flows through the legs only.
xmr0 dr0 vbp vdd   vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as a source unit
xsr0 dr0 vss ibias vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as a unit switch, held on
xmr1 dr1 vbp vdd   vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmr0
xsr1 dr1 vss ibias vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xsr0
xmr2 dr2 vbp vdd   vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmr0
xsr2 dr2 vss ibias vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xsr0
xmr3 dr3 vbp vdd   vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmr0
xsr3 dr3 vss ibias vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xsr0
xmr4 dr4 vbp vdd   vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmr0
xsr4 dr4 vss ibias vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xsr0

* pin filter: vbp follows the pin through a held-on pass gate
* The gates draw no current, so it drops nothing; with the decoupling
* below it keeps pin noise and the pad's own charge off vbp. A poly
* resistor here let the operating point solve to a false state.
xmfp ibias vss vbp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ a few kOhm
xmfn ibias vdd vbp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as xmfp

* cascode bias: copy 4 uA, sink it through a high-threshold diode
* vbc sits a narrow diode's source-gate below vdd, so the cascodes hold
* the unit mirrors' drains about 0.19 V below vdd at 1.08 V cold, after the
* source's enable has taken its drop.
xmk0 dk0 vbp vdd   vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as a source unit
xmk1 dk0 vbp vdd   vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ as xmk0: 4 uA in all
xnk  dk0 dk0 vss   vss sg13_lv_nmos w=1u   l=1u    as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ diode, long for matching with xnc
xnc  vbc dk0 vss   vss sg13_lv_nmos w=1u   l=1u    as=0.34p  ad=0.34p  ps=2.68u pd=2.68u $ 4 uA sink
xmd  vbc vbc vdd   vdd sg13_lv_pmos w=0.3u l=1.9u   as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow diode: high source-gate; long for the enable's drop

* decoupling
* vbp and vbc reference vdd, vref references ground like the lines it is
* compared with.
xcbp vbp  vdd cap_cmim w=72u l=72u $ 7.8 pF: the sources' compensation residue within 3 mV
xcbc vbc  vdd cap_cmim w=30u l=30u $ 1.4 pF
xcrf vref vss cap_cmim w=52u l=52u $ 4.1 pF

.ends tcam_bias
