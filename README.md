# tcam16x16: 16 x 16 ternary CAM hard macro on IHP SG13G2

tcam16x16 is a 16-word by 16-bit ternary content-addressable memory for microcontroller cores, built on the IHP SG13G2 kit's sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C). One search per clock compares a key with every word and returns all 16 match flags. Each match line is sensed by a current race: a cascoded PMOS source, trimmed by a 4-bit binary-weighted DAC, charges the line, a replica always-match word fires the sense enable, and a clocked latch per word compares its line with VREF. The trim code is chosen by a tester procedure that ships with the macro.

## 1. Block diagram

```
 CLK RST_N CMD_SEARCH CMD_WRITE ADDR[4:0] WDATA[15:0] WCARE[15:0] KEY[15:0]     TRIM[3:0] IBIAS VREF
   |                                                                              |       |     |
 tcam_seq (SystemVerilog, kit cells) --KEYQ--> 16 x tcam_sldrv --SL,SLB-->        |    tcam_bias (VBP, VBC,
   |  SEN (clock gate + buf_8) -------------------------+                         |     decoupling)
   |  WCLK, SEL[16:0] --> 17 x tcam_wldrv --WL--+       |                         |       |
   |  WX, WY ----------> 16 x tcam_wdrv --BL----+--> tcam_array: 18 rows x 16 tcam_cell   |
   |                                                 rows 0..15 user, 16 reserved, 17 replica
   |                                                      | ML[17:0]                      |
   |                                   18 x tcam_channel = tcam_src (cascoded PMOS + DAC) + tcam_sa
   |                                   row 17 also feeds tcam_segen: replica ML vs VREF + dSE -> SE
   |<-- FLAG[16:0], DONE (SR latches, cleared while SEN is high and SE low) <--------------+
   v
 MATCH[15:0] MATCH_RSV ERR (captured at CLK fall)
```

## 2. Results

Figures come from the runs named in the last column. **CI** is the clean-clone run of `.ci/run` on commit f186778, in which every whole-macro bench but the macro bench at typical and the power bench ran the sequencer's inner logic in Icarus; **CI-e** is the clean-clone run on commit eeac48f, before that change; both run the channel's schematic under the array. **CI-x** is the clean-clone run on commit 61cd39a, whose benches ran the channel's extraction under the array. Only SIGNOFF PASS is signed off, and this is not: the rows still open are on signoff/pending, with their reasons.

| figure (row) | specification | result | run |
|---|---|---|---|
| wrong flags, 16 writes and 7 searches, typical (function_typical) | 0 | 0 | CI, macro |
| wrong flags, same pattern (function_corners) | 0 at every corner | 0 at all five corners; with the extraction under the array, 0 at ss 1.08 V 85 C, ss 1.08 V -40 C and sf 1.08 V -40 C | CI, CI-x, macro |
| search delay, CLK rise to the latched decision, slowest word (search_delay) | at most 2.5 ns | 1.523 ns typ, 2.114 ns ss 1.08 V 85 C, 2.195 ns ss 1.08 V -40 C, 1.193 ns ff 1.32 V 85 C, 1.846 ns sf 1.08 V -40 C (CI-e: 1.523, 2.117, 2.202, 1.196 and 1.850 ns; the mixed sequencer is 3 to 7 ps faster); with the extraction 2.273, 2.397 and 1.928 ns at ss 85 C, ss -40 C and sf | CI, CI-e, CI-x, macro |
| CLK fall to the last MATCH edge at the pins, slowest output (match_at_pins, own row) | at most 2.0 ns, the datasheet's output valid time | 0.892 ns typ, 1.369 ns ss 1.08 V 85 C, 1.390 ns ss 1.08 V -40 C, 0.628 ns ff 1.32 V 85 C, 1.080 ns sf 1.08 V -40 C (3.392 to 3.890 ns after CLK rise) | CI, macro |
| storage latches near their balance point at the first edge, after the array's supply ramp (array_power_up, own row) | 0 | 0 at every corner (all 544 before the ramp) | CI, macro |
| searches in which the unwritten reserved row decided against its power-up word (reserved_row_decisions, own row) | 0 | 0 at every corner; the row powers up storing don't-care | CI, macro |
| VREF and VBP excursions through each search of the whole macro | none (reported) | VREF 8.6 to 11.6 mV, VBP 5.5 to 8.5 mV (CI-e: 8.1 to 11.5 and 5.5 to 8.5 mV) | CI, macro |
| wrong flags and search delay at 250 MHz, typical (search_250mhz, stretch) | 0 | 0, 1.522 ns with the inner logic in Icarus (CI-e: 1.524 ns) | CI, CI-e, macro250 |
| one-mismatch margin below the latch trip point, worst word, at the tester's code (mismatch_margin) | at least 150 mV at every corner and sample | 227.2 to 277.3 mV in the plain runs; worst of the twenty samples 208.8 mV (ss 1.08 V 85 C, sample 4); with the extraction 217.0 mV worst | CI, CI-x, trim |
| trim window at the corner's own supply and temperature (trim_window) | at least 3 codes | 14 (ss 1.08 V 85 C), 16 at the other four corners, on the channel's schematic; the drawn channel gives narrower windows (0 to 9 on the whole macro, typical die at 1.08 V 85 C) | CI, trim; `make trim-macro`, commit 3f17648 |
| tester's code and window at 1.08 V 85 C, plain die | none | 7 (0 to 15) typ and ff, 6 (0 to 13) ss and sf, on the channel's schematic; with the drawn channel the typical die takes code 4 (0 to 9) on the whole macro and 5 (0 to 11) on the slice | CI, trim; `make trim-macro`, commit 3f17648 |
| untrimmed margin, code 8 (untrimmed_margin, reported) | none | 210.4 to 272.9 mV | CI, trim |
| wrong flags of matching and one-mismatch words at the tester's code (matched_words_under_mismatch, own row) | 0 | 0 in all 25 runs, and in all 25 with the extraction | CI, CI-x, trim |
| timing slack of the latest decision before CLK fall, at the tester's code | aim 0.15 ns | 0.382 ns (ss 1.08 V -40 C) to 1.297 ns (ff) in the plain runs, 0.246 ns worst sample; with the extraction 0.149 ns worst sample (ss 1.08 V -40 C) | CI, CI-x, trim |
| VREF excursion through a decision (vref_excursion, own row) | at most 15 mV | 4.6 to 9.0 mV | CI, trim |
| average supply power, 200 MHz, random keys, typical (power) | at most 1.5 mW | on the channel's schematic in every row, 1.622 mW: sense channels 0.793, bias and SE generator 0.397, sequencer 0.298, drivers 0.134, array 0.00004; 0.200 mW between the highest and lowest search (CI-e, one run: 1.604 mW); the drawn channel, which the chip carries, adds the switched wiring of its latch clocks, SE and flag in every channel, so the row fails by more (the power bench has not been run with it) | CI, CI-e, power |
| narrowest window at the 3-sigma vectors of delay, margin and power (worst_case_trimmable) | at least 1 code | 12 codes (delay 16, margin 12, power 16) | CI-e, rsm |
| response surface against a 10-draw Monte Carlo (rsm_against_monte_carlo, stretch) | at most 5 % | 0.13 % | CI-e, rsm |
| detector's auto-zero loop: phase margin; start-up residue after two precharges (autozero_phase_margin, autozero_startup, own rows) | at least 60 degrees; at most 5 mV | 127.8 to 151.2 degrees; 4.87 mV worst (ss 1.08 V 85 C, from VDD) | CI-e, segen_az |
| trim DAC's worst step (dac_dnl, own row) | at most 0.5 LSB | 0.041 to 0.132 LSB over the five corners | CI-e, src |
| sense channel: DRC, LVS, area | clean | 0 DRC errors, LVS match, 842.7 um2, 194.8 fF of extracted wiring; SIGNOFF PASS | CI-e, tcam_channel |
| drawn channel in the trim slice: one-mismatch margin, worst of four samples (channel_mismatch_margin) | at least 150 mV | 217.0 mV (ff 1.32 V 85 C, sample 1); 247.8 to 262.2 mV at the two cold corners | CI-e, channel |
| drawn channel in the trim slice: wrong flags at the tester's code (channel_matched_words, own row) | 0 | 0 in all 20 runs; worst timing slack 0.149 ns (ss 1.08 V -40 C, sample 2) | CI-e, channel |
| slice's trim against the whole macro's, 1.08 V 85 C, typical die (R5) | within one code | codes 5 (slice) and 4 (macro); windows 0 to 11 and 0 to 9 | `make trim-macro`, commit 3f17648 |
| real-number model's search delay against the transistors', typical, code 8 (model_agreement) | within 15 % | 3.19 %: 1.442 ns on the model, 1.490 ns on transistors with the sequencer's inner logic in Icarus (CI-e, whole gate netlist: 3.09 %, 1.488 ns); no wrong flag in either | CI, model |
| one-miss line level I R_stack at code 8 from the model's block simulations (miss_level_budget, own row) | at most 170 mV | 107.5 mV (54.0 uA, 1.989 kOhm) | CI, modelparams |
| sequencer's self-checking bench on the model (logic_bench) | 0 failures | 0 failures in 3,633 checks | CI, seqbench |
| outputs unknown after reset, RTL and gate netlist (logic_reset) | 0 | 0 | CI-e, seqreset |
| routed sequencer, stock flow, slow and fast Liberty, 5 % derate: setup and hold slack, router violations (flow_setup_slack, flow_hold_slack, flow_route_violations) | at least 0 ns; 0 | setup 0.021 ns (slow), 0.208 ns (fast); hold 0.195 ns (slow), 0.150 ns (fast); 0 violations | CI-e, flow |
| routed against synthesised sequencer in the whole macro, ss 1.08 V 85 C, code 6: CLK to SEN, search delay | none (recorded) | 0.316 and 2.110 ns routed, 0.320 and 2.117 ns synthesised, no wrong flag | `make routed-sen`, commit 753cace |
| the model's trim window at 45 supply, temperature and process points | none (recorded) | 16 codes at every point, wider than the transistors' (datasheet, section 11) | `make model-windows`, commit 390c9b3 |
| response surfaces against 200 dies from the kit's statistical models | none (recorded; the stretch row reads the rsm bench) | delay 7.3 %, margin 69.5 %, power 1.8 % | `make monte-carlo`, commit 753cace |

![Match lines, VREF and the reserved flag in a matching and a one-bit-missing search](doc/search_typ.png)

The picture shows the trim slice at typical at the tester's code 7, from the trim bench's plain run of an earlier commit (drawn by doc/plot_search.py, committed beside it): matched lines cross VREF about 1.0 ns after CLK rise, the sense enable fires about 0.5 ns later and the reserved flag sets; a line with one mismatch settles near 0.1 V.

### Run time

Each ngspice run records its own CPU time, and `make test` prints the sum per bench, the longest bench run, the longest ngspice run and the total after the sign-off, and names every run stopped before it wrote its record. The table gives the tcam16x16 configuration of the clean-clone CI run of commit f186778 as its benches finished (the planted faults and the tcam_channel configuration were still running when it was written), beside the clean-clone CI run of commit eeac48f (wall time 3,453 s on 8 cores). In the run of commit f186778 the response-surface bench passed its 25-minute limit beside five whole-macro runs and was stopped, so that run does not sign off; the bench now has 50 minutes.

| bench | runs | CPU-minutes, f186778 | CPU-minutes, eeac48f |
|---|---|---|---|
| trim (slice: tester's sweep at 1.08 V 85 C, corner sweep or judged searches, trip bisection) | 25 | 92.0 | 53.0 |
| macro (slice trim, then the whole macro: reset, 16 writes, 7 searches) | 5 | 167.0 (29.2 to 30.6 a run with the inner logic in Icarus, 47.8 at typical on the whole gate netlist) | 107.7 |
| macro250 (inner logic in Icarus) | 1 | 29.8 | 23.6 |
| power (slice trim, writes in two runs, 10 random searches in two runs side by side) | 1 | 52.1 (trim 2.3, writes 16.3 and 10.9, searches about 11 each) | 27.1 |
| rsm (two workers) | 1 | more than 43.8, stopped | 26.5 |
| model (the model's block decks, then 6 cycles of the whole macro, inner logic in Icarus) | 1 | 11.8 | 9.0 |
| modelparams, seqbench (the model's block decks each) | 2 | 7.1 | 8.8 |
| channel (the drawn channel's extraction in the trim slice, tcam_channel configuration) | 20 | not finished | 60.7 |
| total | | more than 406 for these benches | 316.5 |

The totals cannot be compared. Each run's CPU time grows with the runs beside it, and in the run of commit f186778 five whole-macro runs started together: a trim deck ran at 5.8 ms an iteration there against 3.3 in the run of eeac48f and 3.4 alone, and the whole macro at typical at 161 ms against 70 to 85. At equal load, side by side, the macro pattern took 31 to 40 % less CPU time with the sequencer's inner logic in Icarus (datasheet, section 12), and every ngspice run of the power bench stays under 25 CPU-minutes. The aims of 200 CPU-minutes and 25 a run are not met, and are on the pending list with their attempts (ci_budget). The flow bench adds OpenROAD's own time (about 100 CPU-seconds on two cores), which the ngspice sum leaves out. Earlier totals: about 590 on the first cut, about 230 on this design's first integration (sign-off run of commit fb4f021, whose four macro runs timed out), about 240 on commit 0e85662, 302 on commit f8235dd and 316.5 on commit eeac48f.

Levers, in the order they paid (design notes, sections 5 and 10). The sequencer's inner logic runs in Icarus in every whole-macro run but the macro bench's at typical and the power bench's. The trim slice keeps whole cells only in column 0, whose key changes, and merges the fifteen always-matching columns of each row into two compare branches: 3.0 ms per Newton iteration against 9 ms, at about 700 iterations per search. Trip points come from a seven-search bisection in one transient instead of a 19-level staircase. The source has 25 devices a channel instead of 92. The macro pattern covers the specification's cases in 7 searches instead of 12 (24 cycles). The whole macro runs at 70 to 85 ms per iteration and about 650 iterations per cycle; at ss 1.08 V -40 C its operating point spent more than 17 CPU-minutes reordering the matrix until decks below 0 C were given pivtol 1e-18 (45 s since). Measured and not kept: chgtol, trtol, vntol and abstol relaxed (each moved latch decisions by 50 to 114 ps), bypass and rshunt (no change), KLU (5% on the slice, and the macro's operating point fails), storage by .ic on the macro (its operating point falls back to gmin stepping) and a start with uic (MIM capacitors' inner nodes start at 0 V and throw VBP off).

## 3. Set-up

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make sim` | builds the sequencer netlist and runs the main job: the whole macro on transistors at the typical corner, trimmed on the slice first, with the writes, searches, wrong flags and search delay printed |
| `make test` | the build from source (sequencer netlist, generated netlists, the channel's GDS), unit tests, the sequencer's logic bench on the model in Icarus (RTL and gate netlist), the own LU.b and wide-metal check of the channel, then `signoff run` on each configuration in signoff/ and the CPU-minutes |

`.ci/run` installs what the tests use and calls `make test`.

Records too long for CI are make targets, each with its result in doc/: `make trim-macro` (the tester's trim on the whole macro), `make model-windows` (the model's trim windows over supply and temperature, doc/model-windows.md), `make monte-carlo` (200 dies from the kit's statistical models against the response surfaces, doc/monte-carlo.md), `make routed-sen` (the routed sequencer in the whole macro) and `make cosim-check` (the sequencer with its inner logic in Icarus against its gate netlist in the whole macro, typical and ss 1.08 V -40 C; not run yet, the datasheet's section 12 gives the same comparison from a script outside the project).

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, KLayout's Python module (klayout, installed by .ci/run), Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the project's sign-off. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. A row not yet met stands in signoff/pending with its best figure and reason, and is printed by every CI run.

## 4. Layout of the project

| folder | contents |
|---|---|
| circuit/ | hand-written SPICE blocks, one per file, and gen_netlists.py with its generated array, macro top and trim slice |
| rtl/, synth/ | the sequencer, its Yosys synthesis to kit cells (synth/seq.mk), and its split into cells kept on transistors and a d_cosim core (synth/partition.py) |
| tcam/ | trim procedure, measurements, test pattern, response surfaces and bench drivers (Python) |
| benches/ | command benches run by signoff (macro, trim, power, rsm, model, modelparams, seqbench, seqreset), recorded benches (trim_macro, model_windows, routed_sen, long_mc), the logic benches (benches/logic) and block decks (benches/blocks, run with benches/blocks/run) |
| model/ | the real-number SystemVerilog model of the array and channels, and the macro model under the sequencer's RTL |
| flow/ | the sequencer through the kit's stock OpenROAD flow (run.py, config.mk, constraint.sdc) |
| layout/ | the channel's klayout.db script, its own rule check (rules.py) and layout.mk |
| signoff/ | sign-off configurations of the macro and the drawn channel, the locked limits and the pending list |
| tests/ | unit tests (pytest), the sequencer bench's clock delays (tests/seq), test inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | datasheet, design notes and the design review record |
