* ----------------------------------------------------------------------------
* tcam_segen.sp: replica detector, sense enable and channel controls
* ----------------------------------------------------------------------------
.subckt tcam_segen sen rml vref rflag se clr srcon pre vdd vss

* precharge release
xmpn  pre  sen  vss  vss sg13_lv_nmos w=3u   l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u  $ releases 18 line discharges plus wire
xmpp  pre  sen  vdd  vdd sg13_lv_pmos w=3u   l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u  $ precharge edge not timed

* sen phases: sampling ends (sw falls), then the reference steps (kick)
xmbn  senb sen  vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ minimum
xmbp  senb sen  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ minimum, balanced
xmdn  sd   senb vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ minimum
xmdp  sd   senb vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ minimum, balanced
xmen  kb   sd   vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ minimum
xmep  kb   sd   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ minimum, balanced
xmkn  kick kb   vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ minimum
xmkp  kick kb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ minimum, balanced

* sample switch: on only while sd and kick are both low
* nor(sd, kick) opens the switch before kick rises and closes it after kick
* falls, so the step never draws charge from vref.
xmw1  sw1  sd   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ series pull-up
xmw2  sw   kick sw1  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ series pull-up
xmw3  sw   sd   vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ opens the switch first
xmw4  sw   kick vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ as xmw3
xms   vth  sw   vref vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u  $ tracks a 200 mV step of vref within the 2.3 ns precharge (0.3 ns); 0.5 fC of injection on 250 fF

* reference step: dSE = vdd * Ck / (Ck + Cp)
* A capacitive divider on a full-swing edge: ratios of MIM plates do not
* move with process or temperature, and the step scales only with vdd.
* The designed step is 30 mV at 1.2 V. The detector answers some time
* after the crossing and the lines climb on meanwhile; that lag is most of
* the matched lines' margin at se, and the step only makes sure se can
* never come before the lines pass vref.
xck   kick vth  cap_cmim w=2.1u l=2.1u $ Ck 6.9 fF
xcp   vth  vss  cap_cmim w=12u  l=12u  $ Cp 218 fF with the pair's gate

* detector: PMOS pair on rml and vth, NMOS mirror load, latched
* pb rises when rml passes vth. The pair sees both inputs near 0.4 V, as the
* sense latch's own PMOS pair does: 0.6 V of source-gate at 1.08 V. The tail
* is on only while clr is high (ccb low), from the clear to the firing.
* Earlier detectors (matched inverters into an NMOS pair) had no gain while
* the lines sat below the inverters' threshold: their output rested at the
* next gate's threshold and drifted over it before the replica crossed.
xdt   tp   ccb  vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ tail: a few hundred uA, so pb slews within the ramp's 30 mV step
xdpa  pa   rml  tp   vdd sg13_lv_pmos w=2u   l=0.26u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ pair; longer than minimum for offset, 1 fF on the replica line
xdpb  pb   vth  tp   vdd sg13_lv_pmos w=2u   l=0.26u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ as xdpa
xdna  pa   pa   vss  vss sg13_lv_nmos w=1u   l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ mirror diode, long for matching
xdnb  pb   pa   vss  vss sg13_lv_nmos w=0.7u l=0.5u  as=0.238p ad=0.238p ps=2.08u  pd=2.08u  $ mirror at 0.7: pb rises as rml nears vth, which the 30 mV step leaves above vref
xdr   pb   kb   vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ holds pb unfired until the step is in, and resets it after sen falls
xdh   pb   out  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ feedback: sharpens the edge and holds the fired state once the tail is off
xdon  out  pb   vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ out falls as pb rises
xdop  out  pb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ as xdon

* sense enable buffer: se rises when rml passes the threshold
xmi1n fa   out  vss  vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u  pd=2.08u  $ light load on the detector
xmi1p fa   out  vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ fa's rising edge is the timed one
xmi2n fb   fa   vss  vss sg13_lv_nmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ taper 3; fb's falling edge is timed
xmi2p fb   fa   vdd  vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ reset edge
xmi3n se   fb   vss  vss sg13_lv_nmos w=6u   l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  $ reset edge
xmi3p se   fb   vdd  vdd sg13_lv_pmos w=24u  l=0.13u ng=8 as=5.1p  ad=4.08p ps=33.4u  pd=26.72u $ rising edge clocks 18 latches: 0.2 pF in 50 ps

* clear: sen and not fired
xmc1p ccb  sen  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ nand(sen, fb)
xmc2p ccb  fb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ clear ends as se starts
xmc1n ccb  sen  cc1  vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ series pull-down
xmc2n cc1  fb   vss  vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ series pull-down
xmc3n clr  ccb  vss  vss sg13_lv_nmos w=3u   l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u  $ 18 latch clears plus wire
xmc3p clr  ccb  vdd  vdd sg13_lv_pmos w=6u   l=0.13u as=2.04p  ad=2.04p  ps=12.68u pd=12.68u $ clear rise starts the search

* source enable: sen and not rflag
* The replica's flag from the last search is still high when sen rises.
* It is ignored until the detector fires (fb low), by which time the
* clear has reset it, so the sources start without waiting for the clear.
xmfn  rfb  rflag vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ minimum
xmfp  rfb  rflag vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ minimum, balanced
xms1p scb  sen  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ scb = not(sen and (fb or rfb))
xms2p scb  fb   sc2  vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ series pull-up: turn-off edge
xms3p sc2  rfb  vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ as xms2p
xms1n scb  sen  sc1  vss sg13_lv_nmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ series pull-down: turn-on edge
xms2n sc1  fb   vss  vss sg13_lv_nmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ parallel pair under sen
xms3n sc1  rfb  vss  vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ as xms2n
xms4n srcon scb vss  vss sg13_lv_nmos w=6u   l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u $ 90 gates plus wire
xms4p srcon scb vdd  vdd sg13_lv_pmos w=16u  l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u $ rising edge starts the sources

.ends tcam_segen
