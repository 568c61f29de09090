* ----------------------------------------------------------------------------
* tcam_segen.sp: replica detector, sense enable and channel controls
* ----------------------------------------------------------------------------
.subckt tcam_segen sen rml vref rflag se clr srcon pre vdd vss

* precharge release
xmpn  pre  sen  vss  vss sg13_lv_nmos w=3u   l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u  $ releases 18 line discharges plus wire
xmpp  pre  sen  vdd  vdd sg13_lv_pmos w=3u   l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u  $ precharge edge not timed

* sen phases
* g1 holds the plate on vref and g2 puts it on rml, never both. The
* auto-zero opens on sen itself, before the plate leaves vref, and closes
* only after the plate is back on vref. The kick follows g2 and the enable
* comes last.
xmbn  senb sen  vss  vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ senb's fall releases g2
xmbp  senb sen  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ precharge edge
xg1p1 g1s  sen  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ g1 = nor(sen, g2)
xg1p2 g1   g2   g1s  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ series pull-up
xg1n1 g1   sen  vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ g1's fall releases g2
xg1n2 g1   g2   vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ minimum
xg2p1 g2s  senb vdd  vdd sg13_lv_pmos w=6u   l=0.13u as=2.04p  ad=2.04p  ps=12.68u pd=12.68u $ g2 = nor(senb, g1): the plate on rml before the ramp
xg2p2 g2   g1   g2s  vdd sg13_lv_pmos w=6u   l=0.13u as=2.04p  ad=2.04p  ps=12.68u pd=12.68u $ series pull-up
xg2n1 g2   senb vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ precharge edge
xg2n2 g2   g1   vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ as xg2n1
xgbn  g1b  g1   vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ minimum
xgbp  g1b  g1   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ minimum, balanced
xzp1  azs  sen  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ az = nor(sen, g1b)
xzp2  az   g1b  azs  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ series pull-up
xzn1  az   sen  vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ opens the auto-zero first
xzn2  az   g1b  vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ minimum
xkn   kick g2   vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ kicks x once the plate is on rml
xkp   kick g2   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ minimum, balanced
xkbn  kb   kick vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ minimum
xkbp  kb   kick vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ minimum, balanced
xep1  enb  sen  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ enb = nand(sen, kb)
xep2  enb  kb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ as xep1
xen1  enb  sen  ens  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ series pull-down
xen2  ens  kb   vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ series pull-down

* sampled plate: vref in precharge, rml in evaluation
xpr   pl   g1   vref vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ plate charge only: x floats once the auto-zero opens
xpm   pl   g2   rml  vss sg13_lv_nmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ follows rml to 0.46 V at 1.08 V cold
xcr   kick rml  cap_cmim w=1.14u l=1.14u $ takes back the charge xpm's channel gives rml as the ramp starts

* auto-zeroed gain stages
* x rests at the first stage's own diode point with the plate on vref, so
* x passes it again when rml reaches vref plus the kick's share:
* dSE = vdd Ck / Cc. The parasitics on x carry no charge at that point.
* Each stage is a PMOS on a triode NMOS load: its diode point sits 0.75 V
* or more below vdd, so the input device runs in strong inversion even at
* 1.08 V cold, and the auto-zero switch is an NMOS with 0.75 V of drive.
xcc   pl   x    cap_cmim w=6u   l=6u     $ Cc 55 fF: vdd Ck / Cc is 42 mV at 1.08 V; the switches' charge adds 14 mV
xck   kick x    cap_cmim w=1.14u l=1.14u $ Ck 2.1 fF, the smallest MIM plate
xaz   x    az   y    vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ its injection lowers x, so the detector fires late
xa1p  y    x    vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ input device
xa1n  y    lo   vss  vss sg13_lv_nmos w=0.3u l=0.3u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ triode load: gain 2.5, diode point 0.3 V at ss; lo is vdd until the firing
xa2p  y2   y    vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ as xa1p: rests near its diode point too
xa2n  y2   run  vss  vss sg13_lv_nmos w=0.3u l=0.3u  as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ as xa1n, on from the enable to the firing
xa3p  y3   y2   vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ twice xa1p: drives the first logic gate
xa3n  y3   run  vss  vss sg13_lv_nmos w=0.6u l=0.3u  as=0.204p ad=0.204p ps=1.88u  pd=1.88u  $ twice xa1n, as xa2n
xa3u  y3   en   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ holds y3 high, not fired, until the enable

* first stage off from the firing to the precharge
* lo takes the first stage's load off once se is up, and puts it back as
* sen falls, before the auto-zero closes: y then returns to its diode
* point with the plate back on vref, so x keeps its charge.
xlp1  lo   sen  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ lo = nand(sen, se)
xlp2  lo   se   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ as xlp1
xln1  lo   sen  ls   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ minimum, edge not timed
xln2  ls   se   vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ minimum

* enable, and the later stages' loads from the enable to the firing
xenn  en   enb  vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ minimum
xenp  en   enb  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ minimum, balanced
xrp1  runb en   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ runb = nand(en, fb)
xrp2  runb fb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ as xrp1
xrn1  runb en   rns  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ series pull-down
xrn2  rns  fb   vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ series pull-down
xrin  run  runb vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ minimum
xrip  run  runb vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ minimum, balanced

* first logic gate
xzp   z    y3   vdd  vdd sg13_lv_pmos w=5u   l=0.13u as=1.7p   ad=1.7p   ps=10.68u pd=10.68u $ skewed high: z's rise is timed; wider gains little, y3 is its load
xzn   z    y3   vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ minimum: less fight for xzp as y3 falls
xzf   y3   z    zf   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ positive feedback: z's rise pulls y3 down and holds it
xzg   zf   en   vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ feedback released with the enable, so xa3u resets y3

* sense enable buffer
xmi2n fb   z    vss  vss sg13_lv_nmos w=8u   l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ fb's falling edge is timed
xmi2p fb   z    vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ reset edge, not timed: a light load for z's rise
xmi3n se   fb   vss  vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ reset edge, not timed: a light load for fb's fall
xmi3p se   fb   vdd  vdd sg13_lv_pmos w=32u  l=0.13u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u $ rising edge clocks 18 latches: 0.2 pF in 60 ps at 1.08 V

* clear: sen and not fired
xmc1p ccb  sen  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ nand(sen, fb)
xmc2p ccb  fb   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ clear ends as se starts
xmc1n ccb  sen  cc1  vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ series pull-down
xmc2n cc1  fb   vss  vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ series pull-down
xmc3n clr  ccb  vss  vss sg13_lv_nmos w=3u   l=0.13u as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u  $ 18 latch clears plus wire
xmc3p clr  ccb  vdd  vdd sg13_lv_pmos w=6u   l=0.13u as=2.04p  ad=2.04p  ps=12.68u pd=12.68u $ clear rise starts the search

* source enable: sen and not fired
* Stop the sources as the detector fires, not after the replica's flag.
* srcon falls about 0.2 ns after se, once the latches have integrated, and
* a line left floating then holds (a match) or falls (a miss). rflag is no
* longer used here.
xms1p scb  sen  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ scb = nand(sen, fb)
xms2p scb  fb   vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ turn-off edge
xms1n scb  sen  sc1  vss sg13_lv_nmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ series pull-down: turn-on edge
xms2n sc1  fb   vss  vss sg13_lv_nmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ as xms1n
xms4n srcon scb vss  vss sg13_lv_nmos w=6u   l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u $ 90 gates plus wire
xms4p srcon scb vdd  vdd sg13_lv_pmos w=16u  l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u $ rising edge starts the sources

.ends tcam_segen
