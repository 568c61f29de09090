# tcam16x16 datasheet

## 1. Description

tcam16x16 is a 16-word by 16-bit ternary CAM hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V nominal, 1.08 to 1.32 V, -40 to 85 C). One search per clock compares KEY with every stored word and returns all match flags at the falling edge of the same clock. A word is stored as data and care bits; a care bit of 0 stores don't-care. Match lines are sensed by a current race, trimmed by a 4-bit code that the tester procedure of section 5 picks once per die.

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

While CLK is low the match lines are held at ground, the sources are off and the key latches are open, so the search lines settle to the next key. At CLK rise a search command raises SEN through a kit clock gate and buffer. SEN releases the match lines and turns on every row's source; the latches' flags are cleared while SEN is high and SE is still low. Matched lines ramp at I/C_ML, and a line with a mismatch settles at I R_stack. The replica word, stored don't-care by hard ties, fires SE when its line passes VREF + dSE, and every StrongARM latch compares its line with VREF. The replica's own decision is DONE; the sources turn off after it. At CLK fall the sequencer captures the flags and DONE. A search without DONE by then gives MATCH = 0 and ERR = 1.

A write raises one word line through the write clock gate and the decoded row select while the bit-line drivers hold the word. The address and data latches open only once CLK and the buffered write clock are both low, so new inputs cannot reach a word line that is still high.

## 4. Characteristics

Typical values, 1.20 V, 25 C, 200 MHz, on transistors (schematic, no layout extracted yet). The full table over corners and mismatch, with the run behind each figure, is section 2 (Results) of the README; what is not yet met is listed there and on the pending list.

| characteristic | value | run |
|---|---|---|
| search delay, CLK rise to the latched decision, slowest word | 1.793 ns | main job, commit 7c4eb00 |
| wrong flags, 16 writes and 12 searches | 0 | main job, commit 7c4eb00 |
| trim code and window picked at 1.08 V 85 C (typical die) | 6, codes 2 to 11 | main job, commit 7c4eb00 |
| one-mismatch margin below the latch trip point, worst word, tester's code | 221.2 mV | CI, commit c3359a8 |
| matched all-care line at the decision, above its latch's trip point | 296.9 mV | CI, commit c3359a8 |
| VREF excursion during a decision | 3.0 mV | CI, commit c3359a8 |
| average supply power, random keys | 1.727 mW (specification: at most 1.5 mW) | CI, commit c3359a8 |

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

## 6. Verification

Each figure of section 4 names the bench that made it. The benches are command benches of signoff/tcam16x16.toml, run by `signoff run` at the five locked corners, with four fixed-seed mismatch samples where a row asks for them. Every bench first trims its die on the trim slice at 1.08 V and 85 C, with the corner's process and the same mismatch seed, and then judges the die at the corner's own supply and temperature.
