# tcam16x16: 16 x 16 ternary CAM hard macro on IHP SG13G2

tcam16x16 is a 16-word by 16-bit ternary content-addressable memory for microcontroller cores, built on the IHP SG13G2 kit's sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C). One search per clock compares a key with every word and returns all 16 match flags. Each match line is sensed by a current race: a cascoded PMOS source, trimmed by a 4-bit binary-weighted DAC, charges the line, a replica always-match word fires the sense enable, and a StrongARM latch per word compares its line with VREF. The trim code is chosen by a tester procedure that ships with the macro.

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

Figures below come from two runs. **CI** is `.ci/run` on a clean clone of commit c3359a8 (2026-12-25, empty HOME): `signoff run` of signoff/tcam16x16.toml at the five locked corners, with four fixed-seed mismatch samples where a row asks for them. Its last line was SIGNOFF FAIL: function_typical was met and every other binding row missed or gave no figure at some corner or sample; those rows are now on signoff/pending with these figures. Several runs gave no figure because a run stopped by a too-small time step was run again and its log quoted ngspice's message, which voids the run; the log now says it in its own words, and the bias pin now carries its pad's capacitance (commit after c3359a8), neither yet run in CI. **Main job** is `make sim` on commit 7c4eb00, after the capture of MATCH and DONE was rebuilt and the slice given the capture path's deadline (Design notes, section 4); CI has not been run on that design yet. Only SIGNOFF PASS is signed off, and this is not.

| figure (row) | specification | result | where | run |
|---|---|---|---|---|
| wrong flags, 16 writes and 12 searches, typical (function_typical) | 0 | 0 | typ 1.20 V 25 C | CI |
| wrong flags, same pattern (function_corners) | 0 at every corner | 0 at typ and ff 1.32 V 85 C; 152 at ss 1.08 V 85 C; 140 printed at sf 1.08 V -40 C (run voided: rerun after a stopped time step); no figure at ss 1.08 V -40 C (the run passed the bench's 60 minutes) | five corners | CI |
| search delay, CLK to latched decision, slowest word (search_delay) | at most 2.5 ns | 1.817 ns typ, 1.293 ns ff, 2.498 ns ss 85 C, 2.104 ns sf; no figure at ss -40 C | five corners | CI |
| one-mismatch margin below the latch trip point, worst word (mismatch_margin) | at least 150 mV | 221.2 mV typ (printed, run voided: rerun after a stopped time step), 176.6 mV ss 85 C, 218.2 mV ff, 187.0 mV sf (plain runs); worst sample 153.3 mV (ss 85 C); 8 of 20 sample runs gave no figure (trip staircase at ss -40 C and one at ss 85 C, stopped or rerun time steps) | five corners, 4 samples | CI |
| trim window at the corner (trim_window) | at least 3 codes | 16 typ (printed, voided as above), 3 ss 85 C, 14 sf; ff 1.32 V 85 C: no code passes at the corner; ss -40 C: no figure | five corners | CI |
| untrimmed margin, code 8 (untrimmed_margin, reported) | none | 208.4 mV typ, 152.1 mV ss 85 C, 180.9 mV sf | plain runs | CI |
| matched all-care line at the decision less its trip point | none (reported, R11) | 296.9 mV typ (286.9 mV above VREF) | typ | CI |
| wrong flags at the tester's code under mismatch (matched_words_under_mismatch, own row) | 0 | 0 in every sample run that gave a figure (12 of 20) | five corners, 4 samples | CI |
| VREF excursion during a decision (vref_excursion, own row) | at most 15 mV | 3.74 mV worst (ss 85 C); no figure at typ (voided), ff or ss -40 C | five corners | CI |
| average supply power, 200 MHz, random keys (power) | at most 1.5 mW | 1.727 mW: sense channels 1.034, bias and SE generator 0.296, sequencer 0.262, drivers 0.134, array 0.00002 | typ | CI |
| wrong flags at 250 MHz (search_250mhz, stretch) | 0 | 140 (search delay 1.822 ns; DONE after the capture) | typ | CI |
| narrowest window at the 3-sigma vectors (worst_case_trimmable) | at least 1 code | 9 codes printed (delay vector 10, margin vector 9, power vector 16); the run was voided because its log quoted a stopped time step that it ran again | each figure's worst of 1.08/1.32 V and -40/85 C | CI |
| response surface against Monte Carlo (rsm_against_monte_carlo, stretch) | at most 5 % | 0.62 % printed, voided as above (10 seeded draws; delay 2.145 ns predicted, 2.169 ns simulated at its vector; margin to VREF 103.6 and 102.8 mV; slice power 0.704 and 0.698 mW) | the same conditions | CI |
| wrong flags, search delay, trim code and window, typical | 0 | 0 flags, 1.793 ns, code 6, window 2 to 11 | typ 1.20 V 25 C | main job |

![Match lines, VREF and the reserved flag in a matching and a one-bit-missing search](doc/search_typ.png)

The picture shows the trim slice at typical, the tester's code 5, from the CI run's plain trim run (drawn by doc/plot_search.py, which is committed beside it): matched lines ramp through VREF until the sense enable fires about 1.8 ns after CLK rise; a line with one mismatch settles near 0.1 V.

Run time (R12), measured in the CI run on this machine (8 cores, gear integration, reltol 1e-3): the slice runs at 12 to 15 ms per Newton iteration and the whole macro at 88 to 101 ms; one trim sweep of 33 searches takes about 24,000 iterations and the macro's pattern of 29 cycles 18,000 to 21,000. Per run, in CPU-minutes of ngspice: macro 32 to 38 (five corners), trim plain 13 to 16, trim sample 8 to 10 (twenty), macro250 36, rsm 83 (three workers), power 21, and the macro at ss 1.08 V -40 C, stopped at the bench's 60 minutes. In all about 590 CPU-minutes, and CI took 1 h 54 min of wall time: over the plan's 200 CPU-minutes and 30 minutes, and the macro runs are over its 25 minutes a job. Levers taken, in this order: one transient steps TRIM through all 16 codes (the trim sweep); storage set by .ic where a bench does not write (power); the comparison of the slice's trim with the whole macro's runs outside CI (`make trim-macro`); 4 ns of settling from the operating point instead of a start with uic. Trapezoidal integration was tried as a lever and withdrawn: it decided latches by truncation error (Design notes, section 4). The next lever is the plan's searches-only macro run for the model bench.


## 3. Set-up

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make sim` | builds the sequencer netlist and runs the main job: the whole macro on transistors at the typical corner, trimmed on the slice first, with the writes, searches, wrong flags and search delay printed |
| `make test` | the build from source, unit tests, the sequencer's Icarus bench, then `signoff run` on each configuration in signoff/ |

`.ci/run` installs what the tests use and calls `make test`.

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Yosys, Icarus Verilog, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. A row not yet met stands in signoff/pending with its best figure and reason, and is printed by every CI run.

## 4. Layout of the project

| folder | contents |
|---|---|
| circuit/ | hand-written SPICE blocks, one per file, and gen_netlists.py with its generated array, macro top and trim slice |
| rtl/, synth/ | the sequencer and its Yosys synthesis to kit cells (synth/seq.mk) |
| tcam/ | trim procedure, measurements, test pattern, response surfaces and bench drivers (Python) |
| benches/ | command benches run by signoff (macro, trim, power, rsm) and block decks (benches/blocks, run with benches/blocks/run) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests (pytest), the sequencer bench (tests/seq) and test inputs (tests/cases) |
| doc/ | datasheet, design notes and the design review record |
