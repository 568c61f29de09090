# tcam16x16 datasheet

## 1. Description

tcam16x16 is a 16-word by 16-bit ternary CAM hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V nominal, 1.08 to 1.32 V, -40 to 85 C). One search per clock compares KEY with every stored word and returns all match flags at the falling edge of the same clock. A word is stored as data and care bits; a care bit of 0 stores don't-care. Match lines are sensed by a current race, trimmed by a 4-bit code that the tester procedure of section 5 picks once per die. The sense latch of each word is a clocked double-tail latch with a PMOS input pair, not the StrongARM the specification names (section 10).

## 2. Pins

The macro's pins are listed in the table below.

| pin | direction | function |
|---|---|---|
| CLK | in | 200 MHz rated, 50% duty; evaluation while high, precharge while low |
| RST_N | in | synchronous reset, held low from CLK rise to CLK fall; clears valid bits, MATCH and ERR |
| CMD_SEARCH, CMD_WRITE | in | command of the cycle, set up before CLK rise; both high, or a write with ADDR above 16, is refused and sets ERR |
| ADDR[4:0] | in | write address: 0 to 15 user words, 16 the reserved trim word |
| WDATA[15:0], WCARE[15:0] | in | word to write; WCARE bit 0 stores don't-care |
| KEY[15:0] | in | search key, held in latches transparent while CLK is low |
| TRIM[3:0] | in | static trim code, one for the whole macro |
| IBIAS | in | bias current, 10 uA sunk from the pin |
| VREF | in | latch reference, 0.40 V, decoupled on chip |
| MATCH[15:0], MATCH_RSV | out | flags of this cycle's search, captured at CLK fall, gated by the valid bits; 0 after a cycle with no search; valid 2.0 ns after CLK fall (1.23 ns at ss 1.08 V 85 C, seq_smoke block bench) |
| ERR | out | this cycle's command was refused, or its sense enable never fired |
| VDD_SEQ, VDD_DRV, VDD_CH, VDD_REF, VDD_ARR, VSS | supply | sequencer, line drivers, sense channels, bias and SE generator, cell array; tied together at the macro's ring and kept apart here so that each branch's power can be measured |

## 3. Operation

While CLK is low the match lines are held at ground, the sources are off and the key latches are open, so the search lines settle to the next key. At CLK rise a search command raises SEN through a kit clock gate and buffer. SEN releases the match lines and turns on every row's source through one enable device per row (the trim switches are static and follow TRIM); the flags are cleared while SEN is high and SE is still low. Matched lines ramp at I/C_ML, and a line with a mismatch settles at I R_stack. The replica word, stored don't-care by hard ties, fires SE when its line passes VREF + dSE: an auto-zeroed comparator samples VREF on a coupling capacitor during precharge and switches its plate to the replica line at SEN, and dSE = VDD Ck/Cc (56 to 64 mV) is kicked onto it by a small MIM capacitor. Every latch then compares its line with VREF. The sources turn off as SE fires, once the latches have integrated, so a matched line holds and a missing line falls. The replica's own decision is DONE. The sequencer captures the flags and DONE in flops with no gate before them, clocked by a delay cell and a buffer after CLK fall (0.47 ns at ss 1.08 V 85 C), so a decision captured is one that landed by CLK fall; the flags are held in their latches until the next search's clear. The valid bits and the cycle's command gate them after the flops. MATCH, MATCH_RSV and ERR are valid 2.0 ns after CLK fall. A search without DONE by then gives MATCH = 0 and ERR = 1.

A write raises one word line through the write clock gate and the decoded row select while the bit-line drivers hold the word. The address and data latches open only once CLK and the buffered write clock are both low, so new inputs cannot reach a word line that is still high.

## 4. Characteristics

The table below gives the characteristics at the five corners, on transistors (schematic; the channel's extraction is not yet under the array). Trim figures are from the trim bench in the sign-off run of commit 8fdd3c1 (VREF 0.40 V, four mismatch samples a corner); macro figures from `signoff sim` of the macro bench on commit 0e85662.

| characteristic | typ 1.20 V 25 C | ss 1.08 V 85 C | ss 1.08 V -40 C | ff 1.32 V 85 C | sf 1.08 V -40 C |
|---|---|---|---|---|---|
| wrong flags, 16 writes and 7 searches | 0 | 0 | no figure (run stopped at 45 min) | 0 | 0 |
| search delay, CLK rise to the latched decision, slowest word (ns) | 1.542 | 2.141 | no figure | 1.219 | 1.863 |
| VREF / VBP excursion through a search, whole macro (mV) | 8.1 / 7.0 | 5.6 / 5.5 | no figure | 11.1 / 8.6 | 6.7 / 6.5 |
| tester's code (picked at 1.08 V 85 C) | 7 | 6 | 6 | 7 | 6 |
| trim window at the corner (codes) | 16 | 12 | 15 | 16 | 16 |
| one-mismatch margin below the trip point, plain (mV) | 276.5 | 225.4 | 251.8 | 274.7 | 256.7 |
| same, worst of four samples (mV) | 264.6 | 201.1 | 230.5 | 238.8 | 238.9 |
| matched all-care line at the decision above its trip point (mV) | 304.0 | 445.9 | 478.5 | 257.8 | 374.2 |
| timing slack at the tester's code, plain / worst sample (ns) | 0.776 / 0.685 | 0.222 / 0.123 | 0.158 / 0.009 | 1.074 / 1.040 | 0.473 / 0.349 |
| VREF excursion through a decision (mV) | 6.9 | 6.2 | 7.4 | 8.7 | 6.7 |
| untrimmed margin, code 8 (mV) | 271.8 | 207.8 | 234.9 | 270.3 | 244.3 |

Wrong flags of the matching and one-mismatch words at the tester's code were 0 in every plain and sample run.

## 5. Trim procedure

The tester trims at 1.08 V and 85 C, where the search is slowest and the miss level highest. The reserved word 16 is written with a key K, every bit cared. For each code from 0 to 15, at 200 MHz:

1. Search K with VREF at its nominal value. The code passes this step if MATCH_RSV = 1 and ERR = 0.
2. Search K with one bit flipped, with VREF lowered by G = 200 mV. The code passes this step if MATCH_RSV = 0 and ERR = 0.

The window is the widest run of codes that pass both steps (the lowest of equally wide runs), and the code is its centre, the lower of two centres. If no code passes, the die is rejected. The procedure is tcam/trim.py; its tests are tests/test_trim.py.

**Slice against whole macro (R5).** The benches trim each die on the trim slice, which carries the other fourteen rows as one merged channel that switches like the real ones. Once, outside CI (`make trim-macro`, bench trim_macro, commit 0a6fff6, VREF 0.35 V), the procedure above was run on the whole macro's pins at 1.08 V 85 C, typical process, no mismatch, and compared with the slice's trim of the same die. The table gives both.

| | code | window | codes passing both steps |
|---|---|---|---|
| slice | 3 | 0 to 7 | 0 to 7 |
| whole macro | 3 | 1 to 6 | 1 to 6 |

The two pick the same code, and each edge of the window agrees within one code. The run took 30 CPU-minutes (24,921 iterations at 80 ms). It has not been repeated since VREF was raised to 0.40 V.

## 6. Power

Average supply power at 200 MHz with random keys, typical corner, by supply branch (power bench: sixteen random words written, then random keys searched, power averaged over the searches; `signoff sim` on commit 0e85662).

| branch | power (mW) |
|---|---|
| sense channels (18 sources and latches) | 0.887 |
| bias and SE generator | 0.409 |
| sequencer | 0.372 |
| search-line and write drivers | 0.134 |
| cell array | 0.00004 |
| total | 1.802 (specification: at most 1.5) |

The sources charge every matched line to about 1.1 V before DONE turns them off (doc/search_typ.png), and the detector's gain stages draw current from SEN to the firing; neither was cut for power, because the search has little timing to spare at ss 1.08 V -40 C.

## 7. Variation method

Search delay, one-mismatch margin and slice power each get a quadratic response surface over four process shifts: NMOS and PMOS threshold and current factor, each in sigma units, where a shift of 3 moves that group of the kit's corner parameters from typical to its slow or fast corner. The kit's own statistical parameters were not used for the surfaces, because its corner sections move many correlated parameters together and a screened subset would have needed a two-level design of its own in CI; the four shifts span the kit's own corners. External noise is taken first: each figure is simulated at the four extremes of supply and temperature and takes its worst. Each figure's 3-sigma vector is found on its surface, simulated, and trimmed by the tester's procedure. The Monte Carlo comparison draws ten seeded points in the same space (rsm bench). In the sign-off run of commit 0934a4f, delay was worst at 1.08 V -40 C, margin at 1.08 V 85 C and power at 1.32 V -40 C; the vectors' windows were 16 (delay), 12 (margin) and 16 (power) codes, and the largest gap between a surface's worst case and the ten-draw Monte Carlo worst was 0.20 %. The long Monte Carlo with the kit's statistical models (200 samples) has not been run.

## 8. Feedback loops and start-up

The replica detector's first gain stage is auto-zeroed during every precharge: its input is shorted to its output, a one-pole loop. Its stability with its real load and its start-up from either rail are rows of the sign-off (autozero_phase_margin at least 60 degrees, autozero_startup and autozero_startup_low at most 5 mV after two precharges), measured on a copy of the stage broken at its output (benches/blocks/segen_az.sp; a unit test keeps the copy's sizes equal to the block's). The bias block is a current mirror fed from the IBIAS pin and has no loop; no other block is a feedback amplifier or self-biased.

## 9. Sense channel layout

One word's sense channel (tcam_src and tcam_sa) is drawn by layout/tcam_channel.py: 17.04 um by 45.47 um (774.7 um2). The 35 source units are separate 1 um / 0.3 um devices in a 5 by 7 common-centroid array about the bit-0 unit, each row closed by dummies; the latch's input pair is interdigitated about its tail. Substrate taps end every row and a P+ guard ring surrounds the cell. The kit's DRC finds no error, LVS matches (71 devices, 39 nets), and the extraction (capacitance only) gives 177.7 fF of wiring, 11.6 fF of it on the match line (signoff run of signoff/tcam_channel.toml, commit aec952f). The project's own check of LU.b and the wide-metal spacing rules (layout/rules.py) finds no violation. The extraction is not yet simulated under the array.

![Sense channel layout](channel_layout.png)

## 10. Limits of use

The macro is not signed off. The following are not met or not built, as signoff/pending lists them:

- Power at typical is over the specification's 1.5 mW (section 6).
- The sense latch is a clocked double-tail latch, not the StrongARM the specification names: a PMOS-input StrongARM set its flag 510 to 521 ps after SE at ss 1.08 V -40 C and 242 ps at typical, against 351 and 182 ps for the double-tail latch (sa block bench and its StrongARM trial decks).
- The timing slack at the tester's code falls to 9 ps on one ss 1.08 V -40 C sample, against the 0.15 ns aimed at.
- The whole macro at ss 1.08 V -40 C has not been seen to finish: it had not after 44 CPU-minutes, and the sign-off stops it at 45 minutes, so function_corners and search_delay have no figure there.
- The channel bench (row channel_mismatch_margin) is not built, and the extracted channel is not yet under the array.
- The real-number model, the sequencer's bench around it, its reset test as a sign-off bench and the stock flow are not built.
- The block benches have not been run at the crossing corners (fs, ff at 1.08 V, ff cold, passives apart from the transistors).
- The sign-off's simulation takes more than the 200 CPU-minutes aimed at (README, section 2).

## 11. Verification

Each figure of section 4 names the bench that made it. The benches are command benches of signoff/tcam16x16.toml, run by `signoff run` at the five locked corners, with four fixed-seed mismatch samples where a row asks for them. Every bench first trims its die on the trim slice at 1.08 V and 85 C, with the corner's process and the same mismatch seed, and then judges the die at the corner's own supply and temperature.
