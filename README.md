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

Figures come from the runs named in the last column. **Trim** is the trim bench of `signoff run` (signoff/tcam16x16.toml) in the sign-off run of commit 8fdd3c1, with VREF at 0.40 V, which the later commits leave unchanged for that bench. **Macro** is `signoff sim signoff/tcam16x16.toml macro` (and power, macro250) at the five corners on commit 0e85662. Every figure is from the schematic: the sense channel is drawn, DRC and LVS clean and extracted (datasheet, section 9), but its extraction is not yet under the array. Only SIGNOFF PASS is signed off, and this is not: the rows still open are on signoff/pending, with their reasons.

| figure (row) | specification | result | run |
|---|---|---|---|
| wrong flags, 16 writes and 7 searches, typical (function_typical) | 0 | 0 | macro |
| wrong flags, same pattern (function_corners) | 0 at every corner | 0 at typ, ss 1.08 V 85 C, ff 1.32 V 85 C and sf 1.08 V -40 C; no figure at ss 1.08 V -40 C: the run had not finished after 44 CPU-minutes and stops at its 45-minute limit | macro |
| search delay, CLK rise to the latched decision, slowest word (search_delay) | at most 2.5 ns | 1.542 ns typ, 2.141 ns ss 1.08 V 85 C, 1.219 ns ff 1.32 V 85 C, 1.863 ns sf 1.08 V -40 C; no figure at ss 1.08 V -40 C (same run) | macro |
| VREF and VBP excursions through each search of the whole macro | none (reported) | VREF 5.6 to 11.1 mV, VBP 5.5 to 8.6 mV | macro |
| wrong flags and search delay at 250 MHz, typical (search_250mhz, stretch) | 0 | 0, 1.542 ns | macro250 |
| one-mismatch margin below the latch trip point, worst word, at the tester's code (mismatch_margin) | at least 150 mV at every corner and sample | 225.4 to 276.5 mV in the plain runs; worst of the twenty samples 201.1 mV (ss 1.08 V 85 C, sample 4) | trim |
| trim window at the corner's own supply and temperature (trim_window) | at least 3 codes | 12 (ss 1.08 V 85 C), 15 (ss 1.08 V -40 C), 16 (typ, ff 1.32 V 85 C, sf 1.08 V -40 C) | trim |
| tester's code and window at 1.08 V 85 C | none | typ 7 (0 to 15), ss 6 (1 to 12), ff 7 (0 to 15), sf 6 (0 to 13) | trim |
| untrimmed margin, code 8 (untrimmed_margin, reported) | none | 207.8 to 271.8 mV | trim |
| wrong flags of matching and one-mismatch words at the tester's code (matched_words_under_mismatch, own row) | 0 | 0 in all 25 runs | trim |
| timing slack of the latest decision before the capture's deadline, at the tester's code | aim 0.15 ns | 0.158 ns (ss 1.08 V -40 C) to 1.074 ns (ff) in the plain runs; 0.009 ns on ss 1.08 V -40 C, sample 2 | trim |
| VREF excursion through a decision (vref_excursion, own row) | at most 15 mV | 4.3 to 8.7 mV | trim |
| VBP excursion through a decision | none (reported) | 7.1 to 10.7 mV, mostly the compensation's overshoot as the sources turn on | trim |
| average supply power, 200 MHz, random keys, typical (power) | at most 1.5 mW | 1.802 mW: sense channels 0.887, bias and SE generator 0.409, sequencer 0.372, drivers 0.134, array 0.00004 | power |
| narrowest window at the 3-sigma vectors of delay, margin and power (worst_case_trimmable) | at least 1 code | 12 codes (delay 16, margin 12, power 16) | rsm, sign-off run of commit 0934a4f |
| response surface against a 10-draw Monte Carlo (rsm_against_monte_carlo, stretch) | at most 5 % | 0.20 % | rsm, same run |
| detector's auto-zero loop: phase margin; start-up residue after two precharges (autozero_phase_margin, autozero_startup, own rows) | at least 60 degrees; at most 5 mV | 127.8 to 151.2 degrees; 4.87 mV worst (ss 1.08 V 85 C, from VDD) | sign-off run of commit fb4f021 |
| trim DAC's worst step (dac_dnl, own row) | at most 0.5 LSB | 0.064 LSB at typical | `signoff sim ... src`, commit 1ae6236 |
| sense channel: DRC, LVS, area | clean | 0 errors, match (71 devices, 39 nets), 774.7 um2 | `signoff run signoff/tcam_channel.toml`, commit aec952f |
| slice's trim against the whole macro's, 1.08 V 85 C, typical die (R5) | within one code | both code 3; windows 0 to 7 (slice) and 1 to 6 (macro) | `make trim-macro`, commit 0a6fff6, VREF 0.35 V |

![Match lines, VREF and the reserved flag in a matching and a one-bit-missing search](doc/search_typ.png)

The picture shows the trim slice at typical at the tester's code 7, from the trim bench's plain run (drawn by doc/plot_search.py, committed beside it): matched lines cross VREF about 1.0 ns after CLK rise, the sense enable fires about 0.5 ns later and the reserved flag sets; a line with one mismatch settles near 0.1 V.

### Run time

Each ngspice run records its own CPU time, and `make test` prints the sum per bench, the longest run and the total after the sign-off. The table gives the sign-off runs of this design.

| bench | runs | CPU-minutes | from |
|---|---|---|---|
| trim (slice: tester's sweep at 1.08 V 85 C, corner sweep or judged searches, trip bisection) | 25 | 56.1 (2.0 to 3.2 a run) | sign-off run of commit 0934a4f |
| macro (slice trim, then the whole macro: reset, 16 writes, 7 searches) | 5 | 19.7 to 24.3 a run at typ, ss 1.08 V 85 C, ff and sf; more than 44 (stopped at its limit) at ss 1.08 V -40 C | `signoff sim`, commit 0e85662 |
| macro250 | 1 | 19.0 | `signoff sim`, commit 0e85662 |
| power (slice trim, 16 random writes, 10 random searches) | 1 | 22.4 | `signoff sim`, commit 0e85662 |
| rsm (two workers) | 1 | 26.4 | sign-off run of commit 0934a4f |
| src, segen_az (block decks) | 10 | under 1 | sign-off run of commit 0934a4f |
| total | 43 | about 240 | |

The whole of CI stays above the 200 CPU-minutes aimed at: about 590 on the first cut, about 230 on this design's first integration (sign-off run of commit fb4f021, whose four macro runs timed out) and about 240 now (the figures above), and the macro's runs are over the 25 minutes aimed at for one run. The aim stays; it is on the pending list. CI prints its own CPU-minutes and wall time at the end of `make test`.

Levers, in the order they paid (design notes, section 5). The trim slice keeps whole cells only in column 0, whose key changes, and merges the fifteen always-matching columns of each row into two compare branches: 3.0 ms per Newton iteration against 9 ms, at about 700 iterations per search. Trip points come from a seven-search bisection in one transient instead of a 19-level staircase. The source has 25 devices a channel instead of 92. The macro pattern covers the specification's cases in 7 searches instead of 12 (24 cycles). The whole macro runs at 70 to 85 ms per iteration and about 650 iterations per cycle. Measured and not kept: chgtol, trtol, vntol and abstol relaxed (each moved latch decisions by 50 to 114 ps), bypass and rshunt (no change), KLU (5% on the slice, and the macro's operating point fails), storage by .ic on the macro (its operating point falls back to gmin stepping) and a start with uic (MIM capacitors' inner nodes start at 0 V and throw VBP off).

## 3. Set-up

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make sim` | builds the sequencer netlist and runs the main job: the whole macro on transistors at the typical corner, trimmed on the slice first, with the writes, searches, wrong flags and search delay printed |
| `make test` | the build from source (sequencer netlist, generated netlists, the channel's GDS), unit tests, the sequencer's Icarus bench, the own LU.b and wide-metal check of the channel, then `signoff run` on each configuration in signoff/ and the CPU-minutes |

`.ci/run` installs what the tests use and calls `make test`.

The project needs these tools on the machine: ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Yosys, Icarus Verilog, KLayout's Python module (klayout, installed by .ci/run), Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the project's sign-off. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. A row not yet met stands in signoff/pending with its best figure and reason, and is printed by every CI run.

## 4. Layout of the project

| folder | contents |
|---|---|
| circuit/ | hand-written SPICE blocks, one per file, and gen_netlists.py with its generated array, macro top and trim slice |
| rtl/, synth/ | the sequencer and its Yosys synthesis to kit cells (synth/seq.mk) |
| tcam/ | trim procedure, measurements, test pattern, response surfaces and bench drivers (Python) |
| benches/ | command benches run by signoff (macro, trim, power, rsm) and block decks (benches/blocks, run with benches/blocks/run) |
| layout/ | the channel's klayout.db script, its own rule check (rules.py) and layout.mk |
| signoff/ | sign-off configurations of the macro and the drawn channel, the locked limits and the pending list |
| tests/ | unit tests (pytest), the sequencer bench (tests/seq), test inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | datasheet, design notes and the design review record |
