# tcam16x16 datasheet

## 1. Description

tcam16x16 is a 16-word by 16-bit ternary CAM hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V nominal, 1.08 to 1.32 V, -40 to 85 C). One search per clock compares KEY with every stored word and returns all match flags at the falling edge of the same clock. A word is stored as data and care bits; a care bit of 0 stores don't-care. Match lines are sensed by a current race, trimmed by a 4-bit code that the tester procedure of section 5 picks once per die. The sense latch of each word is a clocked double-tail latch with a PMOS input pair, not the StrongARM the specification names (section 13).

## 2. Pins

The macro's pins are listed in the table below.

| pin | direction | setup / hold to CLK rise | function |
|---|---|---|---|
| CLK | in | | 200 MHz rated, 50% duty; evaluation while high, precharge while low |
| RST_N | in | 3.5 ns / 0.3 ns | synchronous reset, active low, taken at CLK rise; clears valid bits, MATCH and ERR |
| CMD_SEARCH, CMD_WRITE | in | 3.5 ns / 0.3 ns | command of the cycle; both high, or a write with ADDR above 16, is refused and sets ERR |
| ADDR[4:0] | in | 3.5 ns / 0.3 ns | write address: 0 to 15 user words, 16 the reserved trim word |
| WDATA[15:0], WCARE[15:0] | in | 3.5 ns / 0.3 ns | word to write; WCARE bit 0 stores don't-care |
| KEY[15:0] | in | 3.5 ns / 0.3 ns | search key, held in latches transparent while CLK is low |
| TRIM[3:0] | in | | static trim code, one for the whole macro |
| IBIAS | in | | bias current, 10 uA sunk from the pin |
| VREF | in | | latch reference, 0.40 V, decoupled on chip |
| MATCH[15:0], MATCH_RSV | out | | flags of this cycle's search, captured at CLK fall, gated by the valid bits; 0 after a cycle with no search; valid 2.0 ns after CLK fall (last edge 1.39 ns after CLK fall at ss 1.08 V -40 C in the whole macro, section 4) |
| ERR | out | | this cycle's command was refused, or its sense enable never fired |
| VDD_SEQ, VDD_DRV, VDD_CH, VDD_REF, VDD_ARR, VSS | supply | | sequencer, line drivers, sense channels, bias and SE generator, cell array; tied together at the macro's ring and kept apart here so that each branch's power can be measured |

The setup and hold are those for which the sequencer is closed at 200 MHz in the stock flow (flow/constraint.sdc, section 12). With each input driven by a kit buf_2, every command and data input must be stable from 1.5 ns after one CLK rise until 0.3 ns after the next. A search command set up later can be lost without an error. The search clock gate takes the command straight from the pins, but the flop that records the search takes it combined with RST_N, a longer path, so a late command can fire SEN while the search goes unrecorded, and the cycle then returns MATCH = 0 with ERR low.

## 3. Operation

While CLK is low the match lines are held at ground, the sources are off and the key latches are open, so the search lines settle to the next key. At CLK rise a search command raises SEN through a kit clock gate and buffer. SEN releases the match lines and turns on every row's source through one enable device per row (the trim switches are static and follow TRIM); the flags are cleared while SEN is high and SE is still low. Matched lines ramp at I/C_ML, and a line with a mismatch settles at I R_stack. The replica word, stored don't-care by hard ties, fires SE when its line passes VREF + dSE: an auto-zeroed comparator samples VREF on a coupling capacitor during precharge and switches its plate to the replica line at SEN, and dSE = VDD Ck/Cc (56 to 64 mV) is kicked onto it by a small MIM capacitor. Every latch then compares its line with VREF. The sources turn off as SE fires, once the latches have integrated, so a matched line holds and a missing line falls. The replica's own decision is DONE. The sequencer captures the flags and DONE in flops with no gate before them, clocked by a delay cell and a buffer after CLK fall (0.47 ns at ss 1.08 V 85 C), so a decision captured is one that landed by CLK fall; the flags are held in their latches until the next search's clear. The valid bits and the cycle's command gate them after the flops. MATCH, MATCH_RSV and ERR are valid 2.0 ns after CLK fall. A search without DONE by then gives MATCH = 0 and ERR = 1.

The diagram below shows one search at typical, with the times of section 4 and the sequencer's clock-path delays at typical (block simulations of the model bench).

```
time (ns)  0    0.21        ~1.0   ~1.4   1.52      2.5  2.82            4.5   5.0
CLK        _/----------------------------------------\_______________________/---
KEY, CMD   =X==== next cycle's, 0.3 ns after CLK rise ============================
SEN        ______/-----------------------------------\__________________________
ML match   ______/ ramp I/C_ML --------------- held ---\________________________
SE         ___________________________/--------------\__________________________
FLAG       ======X cleared ____________/---- decision, held to the next clear ---
capture    ______________________________________________/---\__________________
MATCH      ===================================================== valid by 4.5 ==
```

At power-up every storage cell settles on its own asymmetry, because its x and y nodes carry the compare devices' gates. With the array's supply ramped from 0 V in 1 ns, as in the whole-macro benches, all 544 storage latches of the seventeen stored rows come up storing don't-care, so an unwritten word matches every key. Reset clears the valid bits, so a word that has not been written since reset never raises its MATCH bit, and MATCH_RSV stays low until the reserved word is written.

The bias must settle before the first search. VBP's 7.8 pF decoupling to VDD rises with the supply and is then pulled down to its operating point by the IBIAS current alone, and VBC's 1.4 pF to VDD follows on its 4 uA copy. Both settle a source-gate voltage below VDD. Taking the whole 1.32 V supply as that travel, they slew in at most 7.8 pF x 1.32 V / 10 uA = 1.03 us and 1.4 pF x 1.32 V / 4 uA = 0.46 us, one after the other. With 0.5 us added for the last millivolts, where the reference devices take the current over from the capacitors, the first search must wait 2 us after VDD and IBIAS reach their values. An earlier search may find the sources still off, and then ends without DONE, with MATCH = 0 and ERR = 1.

A write raises one word line through the write clock gate and the decoded row select while the bit-line drivers hold the word. The address and data latches open only once CLK and the buffered write clock are both low, so new inputs cannot reach a word line that is still high.

## 4. Characteristics

The table below gives the characteristics at the five corners, on transistors with the channel's schematic (trim bench: four mismatch samples a corner; macro bench: the whole macro after the slice's trim of the same die). The macro bench's rows come from the clean-clone CI run of commit f186778, where the sequencer's inner logic ran in Icarus at every corner but typical (section 12), and the trim bench's rows from the clean-clone CI run of commit f8235dd. The timing slack is the time from the latest latched decision at the tester's code to CLK fall, where the flags are captured (section 3). MATCH is timed at the pins with 10 fF on each, from CLK rise and from CLK fall to the last edge of any MATCH bit in any search.

| characteristic | typ 1.20 V 25 C | ss 1.08 V 85 C | ss 1.08 V -40 C | ff 1.32 V 85 C | sf 1.08 V -40 C |
|---|---|---|---|---|---|
| wrong flags, 16 writes and 7 searches | 0 | 0 | 0 | 0 | 0 |
| search delay, CLK rise to the latched decision, slowest word (ns) | 1.523 | 2.114 | 2.195 | 1.193 | 1.846 |
| CLK rise to the last MATCH edge at the pins (ns) | 3.392 | 3.869 | 3.890 | 3.128 | 3.580 |
| CLK fall to the last MATCH edge at the pins (ns) | 0.892 | 1.369 | 1.390 | 0.628 | 1.080 |
| storage latches near their balance point at the first edge | 0 | 0 | 0 | 0 | 0 |
| VREF / VBP excursion through a search, whole macro (mV) | 8.8 / 7.0 | 8.6 / 5.5 | 8.6 / 5.5 | 11.6 / 8.5 | 9.2 / 6.5 |
| tester's code (picked at 1.08 V 85 C), channel's schematic | 7 | 6 | 6 | 7 | 6 |
| trim window at the corner (codes), channel's schematic | 16 | 14 | 16 | 16 | 16 |
| one-mismatch margin below the trip point, plain (mV) | 277.3 | 227.2 | 253.1 | 275.2 | 258.2 |
| same, worst of four samples (mV) | 265.1 | 208.8 | 235.4 | 239.2 | 239.7 |
| matched all-care line at the decision above its trip point (mV) | 286.0 | 422.7 | 455.8 | 242.8 | 353.0 |
| timing slack at the tester's code, plain / worst sample (ns) | 1.002 / 0.921 | 0.441 / 0.352 | 0.382 / 0.246 | 1.297 / 1.267 | 0.697 / 0.584 |
| VREF excursion through a decision, plain (mV) | 6.0 | 6.6 | 6.9 | 9.0 | 4.6 |
| untrimmed margin, code 8 (mV) | 272.9 | 210.4 | 237.0 | 270.9 | 246.2 |

The picture below shows the trim slice at typical at the tester's code 7 (schematic, trim bench's plain run of an earlier commit, drawn by doc/plot_search.py): matched lines cross VREF about 1.0 ns after CLK rise, the sense enable fires about 0.5 ns later and the reserved flag sets, and a line with one mismatch settles near 0.1 V.

![Match lines, VREF and the reserved flag in a matching and a one-bit-missing search](search_typ.png)

The drawn channel, which the chip carries, gives lower codes and narrower windows, and the codes it loses are at the window's upper edge, which the miss step sets. With the extracted channel in every row, a typical die trimmed at 1.08 V 85 C took code 4 with a window of 0 to 9 on the whole macro and code 5 with 0 to 11 on the slice (section 5), where the same die on the schematic's slice takes code 7 with 0 to 15 (trim bench).

Wrong flags of the matching and one-mismatch words at the tester's code were 0 in every plain and sample run. With the extracted channel in every row of the trim slice and under the whole macro (clean-clone CI run of commit 61cd39a), the five corners' 25 trim runs also read no wrong flag (margins 217.0 to 262.2 mV, worst timing slack 0.149 ns at ss 1.08 V -40 C, sample 2), and the whole macro read no wrong flag at ss 1.08 V 85 C, ss 1.08 V -40 C and sf 1.08 V -40 C with search delays of 2.273, 2.397 and 1.928 ns; at typical its run stopped in its first nanosecond, and at ff 1.32 V 85 C the bench voided its run for a singular-matrix warning inside the operating point's gmin stepping, which it now accepts when the stepping completes (section 13).

## 5. Trim procedure

The tester trims at 1.08 V and 85 C, where the search is slowest and the miss level highest. The reserved word 16 is written with a key K, every bit cared. For each code from 0 to 15, at 200 MHz:

1. Search K with VREF at its nominal value. The code passes this step if MATCH_RSV = 1 and ERR = 0.
2. Search K with one bit flipped, with VREF lowered by G = 200 mV. The code passes this step if MATCH_RSV = 0 and ERR = 0.

The window is the widest run of codes that pass both steps (the lowest of equally wide runs), and the code is its centre, the lower of two centres. If no code passes, the die is rejected. The procedure is tcam/trim.py; its tests are tests/test_trim.py.

**Slice against whole macro (R5).** The benches trim each die on the trim slice, which carries the other fourteen rows as one merged channel that switches like the real ones. Outside CI (`make trim-macro`, bench trim_macro, commit 3f17648, with the extracted channel under the array), the procedure above was run on the whole macro's pins at 1.08 V 85 C, typical process, no mismatch, and compared with the slice's trim of the same die. The table gives both.

| | code | window | codes passing both steps |
|---|---|---|---|
| slice | 5 | 0 to 11 | 0 to 11 |
| whole macro | 4 | 0 to 9 | 0 to 9 |

The codes agree within one, and so do the windows' lower edges; the upper edge, set by the miss step at VREF less 0.2 V, is two codes lower on the whole macro, so the slice's window is two codes wider than the macro's there. The run took 37.7 CPU-minutes (24,270 iterations at 108 ms) for the macro and 2.1 for the slice.

## 6. Power

Average supply power at 200 MHz with random keys, typical corner, by supply branch (power bench: sixteen random words written, then random keys searched, power averaged over the searches; clean-clone CI run of commit f8235dd), is given in the table below with the figures of commit 0e85662 beside it. The power bench runs the channel's schematic in all eighteen rows.

| branch | power (mW) | commit 0e85662 (mW) |
|---|---|---|
| sense channels (18 sources and latches) | 0.778 | 0.887 |
| bias and SE generator | 0.397 | 0.409 |
| sequencer | 0.295 | 0.372 |
| search-line and write drivers | 0.134 | 0.134 |
| cell array | 0.00004 | 0.00004 |
| total | 1.604 (specification: at most 1.5) | 1.802 |

The sources now stop as SE fires instead of after DONE, the detector's first stage is off from the firing to the precharge, and the sequencer's valid bits are clocked only in write and reset cycles. What is left is mostly switched capacitance (power_ref block bench, typical): each latch takes about 94 fC a search (its clocks 39 fC, its first stage 33 fC), each source about 85 fC (the line charged to VREF + dSE alone takes about 45 fC), the detector's third stage conducts from the enable to the crossing (about 0.2 pC a search), and the SE, clear, enable and precharge drives take 0.75 pC. A smaller latch or detector would cost timing at ss 1.08 V -40 C.

The chip carries the drawn channel, whose extracted wiring on the latch clocks (seb and sek, section 9), SE and the flag is switched in every channel on every search. Its power is therefore higher than the table's, and it misses the 1.5 mW row by more. The power bench has not been run with the extraction.

## 7. Variation method

Search delay, one-mismatch margin and slice power each get a quadratic response surface over four process shifts: NMOS and PMOS threshold and current factor, each in sigma units, where a shift of 3 moves that group of the kit's corner parameters from typical to its slow or fast corner. The kit's own statistical parameters were not used for the surfaces, because its corner sections move many correlated parameters together and a screened subset would have needed a two-level design of its own in CI; the four shifts span the kit's own corners. External noise is taken first: each figure is simulated at the four extremes of supply and temperature and takes its worst. Each figure's 3-sigma vector is found on its surface, simulated, and trimmed by the tester's procedure. The Monte Carlo comparison draws ten seeded points in the same space (rsm bench). In the clean-clone CI run of commit f8235dd, delay was worst at 1.08 V -40 C, margin at 1.08 V 85 C and power at 1.32 V 85 C; the vectors' windows were 16 (delay), 12 (margin) and 16 (power) codes, and the largest gap between a surface's worst case and the ten-draw Monte Carlo worst was 0.13 %. The long Monte Carlo (`make monte-carlo`, long_mc bench, run on the circuits of commit 753cace; record in doc/monte-carlo.md) draws 200 dies from the kit's own statistical models, global process and local mismatch together (seeds 1000 to 1199), and simulates each figure at its worst supply and temperature at the same fixed code 12. The table below compares each surface's worst case with the Monte Carlo worst.

| figure | surface, 3-sigma vector | Monte Carlo worst | Monte Carlo mean, sigma | error |
|---|---|---|---|---|
| search delay, 1.08 V -40 C (ns) | 1.801 | 1.943 | 1.618, 0.107 | 7.3 % |
| one-mismatch margin, 1.08 V 85 C (mV) | 160.6 | 94.8 | 191.7, 26.5 | 69.5 % |
| slice power, 1.32 V 85 C (uW) | 1288 | 1312 | 1247, 17.8 | 1.8 % |

The stretch row's 5 % is not met. The surfaces move the whole die, so they hold delay and power, but the margin's low tail is set by device mismatch, which the four shifts do not carry. Note that code 12 is not a tester's code: the one-mismatch line sits highest at high codes, and the specification's margin row is judged at each die's own trimmed code (section 4). All 600 runs gave a figure. In the kit's statistical file the PMOS mobility term (muew) has a malformed gauss() call and comes out at its mean for every seed, so PMOS mobility does not vary from die to die in this run.

![One-mismatch margin at code 12 over the 200 samples](margin_mc.png)

## 8. Feedback loops and start-up

The replica detector's first gain stage is auto-zeroed during every precharge: its input is shorted to its output, a one-pole loop. Its stability with its real load and its start-up from either rail are rows of the sign-off (autozero_phase_margin at least 60 degrees, autozero_startup and autozero_startup_low at most 5 mV after two precharges), measured on a copy of the stage broken at its output (benches/blocks/segen_az.sp; a unit test keeps the copy's sizes equal to the block's). The bias block is a current mirror fed from the IBIAS pin and has no loop; no other block is a feedback amplifier or self-biased.

## 9. Sense channel layout

One word's sense channel (tcam_src and tcam_sa) is drawn by layout/tcam_channel.py: 15.93 um by 52.90 um (843 um2, 87 PCells). The 35 source units are separate 1 um / 0.3 um devices in a 5 by 7 common-centroid array about the bit-0 unit, each row closed by dummies. The latch is drawn as two short core rows and an integrator row, mirrored about the cell's middle, with its input pair interdigitated and the risers of its cross-coupled nodes placed first, so that both sides carry the same wiring. Substrate taps end every row and a P+ guard ring surrounds the cell. The project's own check of LU.b and the wide-metal spacing rules (layout/rules.py) finds no violation.

The table below gives the extracted wiring (capacitance only, Magic, summed per net) on the latch's nodes and the match line, for the first drawing and for this one.

| net | first drawing (fF) | this drawing (fF) |
|---|---|---|
| mb / xb (cross-coupled outputs) | 11.83 / 12.89 | 5.71 / 6.09 |
| dn / dp (first-stage outputs) | 8.68 / 7.18 | 3.93 / 4.02 |
| ml (match line inside the cell) | 11.64 | 7.54 |
| seb / sek (latch clock, dummy clock) | 5.69 / 3.26 | 13.47 / 7.98 |

The channel bench (signoff/tcam_channel.toml) puts the extraction in every row of the trim slice, trims the die at 1.08 V 85 C and judges it at the corner. With the first drawing the plain die at ss 1.08 V -40 C read 3 wrong flags at the tester's code; with this drawing and the delayed flag capture (section 3) it reads none, with 0.149 ns of timing slack on the worst of four samples (channel bench and trim bench on the extraction, clean-clone CI runs of commits 61cd39a and f8235dd). In the run of f8235dd the channel bench's 20 runs read no wrong flag, and its worst one-mismatch margin was 217.0 mV (ff 1.32 V 85 C, sample 1); DRC and LVS are clean and the extraction holds 194.8 fF of wiring. The extraction is not under the array in the macro's configuration (section 13).

![Sense channel layout](channel_layout.png)

## 10. Crossing corners

Each block's shortest deck was run once outside CI (benches/blocks/crossings) at fs 1.08 V 85 C and -40 C, ff 1.08 V 85 C, ff 1.32 V -40 C, and with the passives at the far corner from the transistors (typical with wcs and with bcs, ss with bcs, ff with wcs). Apart from the case below, no deck stopped, and the two that check themselves (the latch's and the detector's, whose checks include the detector never firing before the replica line passes VREF) pass at every one of these conditions. The source deck's compliance sweep stopped at 1.0 V and found no limit at ff 1.32 V -40 C, where the compliance is 1.007 V; it now sweeps to 1.3 V. The channel deck, a 16-code sweep of three rows with the sense enable, was left out: it takes about 20 CPU-minutes a corner, and its blocks have their own decks here. At ff 1.08 V 85 C the sequencer's smoke deck reached its operating point only by source stepping, after a singular matrix at two capture flops' internal nodes, and the block run voids it; this is open. The figures of every run are in doc/crossings.md, written by benches/blocks/crossings_table.py from the runs' logs (commit of this datasheet).

## 11. Real-number model

The analog part of the macro (array, match lines, sources, replica detector and latches) has a real-number SystemVerilog model, model/tcam_model.sv. model/tcam16x16_model.sv puts it under the sequencer's RTL at the macro's logic pins, so the benches drive it as they drive the transistors. The model is event-driven and computes each crossing in closed form:

| quantity | equation |
|---|---|
| source current | I = i_code[TRIM] |
| matched line, from t_release after SEN rise | V = I t / C_ML, at most v_top |
| line with n mismatches | V = (I R_stack / n) (1 - exp(-t n / (R_stack C_ML))) |
| sense enable | t_detect after the replica line (C_RML) passes VREF + v_fire |
| latch decision, at SE | flag = V > VREF + v_offset, after t_latch + tau_latch ln(max(1, v_latch / abs(overdrive))) |
| DONE | the replica's own decision; flags cleared t_clear after SEN rise |

The parameters come from block simulations at the same corner, made by tcam/modelparams.py inside every bench that uses them. The sources at every code are simulated with the line held at VREF, and a sweep of the line gives v_top. A matched, a one-mismatch and a replica word of sixteen cells with their channels, the SE generator and fifteen more channels as load are searched at codes 15, 10, 5 and 0. C_ML and C_RML come from the ramps, R_stack from the one-mismatch level at SE, and v_fire and t_detect from a straight-line fit of the detector's delay against 1 / ramp. The latch is simulated at set overdrives, each latch with its own VREF branch: a coarse pass brackets its trip point, passes of twelve levels narrow it to 0.5 mV, and a last pass fits the log law on the side that sets the flag. The sequencer's clock cells are simulated on the macro's loads and written as an SDF. The table below gives the parameters at typical (block simulations of `make model-windows` at typical, 1.20 V, 25 C, commit 390c9b3).

| parameter | typical |
|---|---|
| source current at code 8; step per code | 54.02 uA; 1.854 uA |
| C_ML; C_RML | 76.9 fF; 90.7 fF |
| R_stack; R_stack C_ML | 1.989 kOhm; 153 ps |
| one-miss level at code 8, I R_stack (own row miss_level_budget, at most VREF - 230 mV) | 107.5 mV |
| v_fire; t_detect | 48.0 mV; 246.9 ps |
| latch trip point above VREF; t_latch; tau_latch | -1.7 mV; 163.2 ps; 13.4 ps |

**Agreement.** The model bench (benches/model.py) writes two words an idle cycle apart and searches them twice at code 8, on the model and on the whole macro's transistors at the same corner. Its figure is the slowest latched decision of the written words and the replica. At typical the model gives 1.442 ns and the transistors 1.488 ns, an error of 3.09 % (row model_agreement, at most 15 %; clean-clone CI run of commit eeac48f). Neither run read a wrong flag.

**Limits of the model.** The parameters are taken at VREF = 0.40 V, and the tester's miss step at VREF - 0.2 V reuses them. Every user word has the same C_ML and R_stack, with no mismatch, no kick-back and no VBP or VREF movement. The latch delay is fitted on the side that sets the flag, whose decisions are the later ones.

**Windows over supply and temperature.** `make model-windows` runs the tester's two steps (section 5) on the model at every code, for each process corner at 1.08, 1.20 and 1.32 V and -40, 25 and 85 C, each point with its own block simulations. On the model every code passes both steps at all 45 points (doc/model-windows.md, commit 390c9b3). The transistors' windows are narrower: 14 codes at ss 1.08 V 85 C in the trim bench (section 4), and 0 to 9 on the whole macro at 1.08 V 85 C, typical process (section 5). The model's miss step uses parameters taken at VREF = 0.40 V with the line's settled level I R_stack, so it does not see what closes the transistors' window at VREF - 0.2 V, and the record is an upper bound on the window, not a prediction of its edge. Its delays, at code 8, run from 1.145 ns (ff, 1.32 V, 85 C) to 2.099 ns (ss, 1.08 V, -40 C).

![Codes passing both steps on the model at each corner's own supply and temperature](model_windows.png)

![The model's search delay at code 8 against supply and temperature](model_delay.png)

## 12. Sequencer logic and flow

**Logic bench.** benches/logic/seqbench.sv is a self-checking bench around tcam16x16_model. It writes words, then searches with every kind of hit and miss: all-match, a single-bit miss in every column, all don't-care, adjacent-word misses, several hits and the reserved word. It also covers refused commands, a reset in mid-stream, a missed DONE (forced in the bench), back-to-back searches and writes alternating with searches. It checks MATCH, MATCH_RSV and ERR every cycle against its own reference, and counts unknown values as failures. In the sign-off (seqbench bench) the model's parameters come from the block simulations at typical. The clock-path delays are the rounded typical ones of tests/seq/tcam_seq_delays.sdf, because the bench writes words back to back (section 13). It reads 0 failures in 3,633 checks over 51 searches (row logic_bench; clean-clone CI run of commit eeac48f). `make seq-test` and `make seq-test-gate` run the same bench with round parameters on the RTL and on the synthesised gate netlist.

**Reset.** benches/logic/seqreset.sv starts the RTL and the gate netlist with every register unknown, applies one or two reset cycles, and checks every output of the sequencer and of the macro model at 16 points in the following cycles. It found no unknown output bit (row logic_reset; clean-clone CI run of commit eeac48f). With no reset cycle it finds 66 on each netlist.

**Planted faults.** The flag capture clocked from CLK instead of the inverted clock (tests/faults/flags_on_wrong_edge.patch) makes the logic bench read 122 failures. The compare stack's y-side storage device drawn at 0.3 um instead of 1.2 um (tests/faults/compare_device_narrow.patch) raises R_stack to 4.29 kOhm and the model's one-miss level to 231.6 mV, over the 170 mV budget (signoff sim of the modelparams bench on a patched copy of commit d6b05bb).

**Stock flow.** The sequencer is placed and routed from its RTL by the kit's stock OpenROAD flow for ihp-sg13g2 (flow bench, flow/run.py with flow/config.mk and flow/constraint.sdc; `make flow`). It sits on a 140 um by 140 um die, whose 100 um core the power ring needs. Timing is closed at 200 MHz at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one run, with a 5 % early and late derate on cell and net delays. The outputs carry the gate and wire loads of the blocks they drive (SEN 0.11 pF, WCLK 0.13 pF, KEYQ, WX and WY 18 fF, SEL 20 fF, from the gate areas in circuit/ and 0.24 fF/um of wire), and the macro's required times are set on them. SEN and WCLK must arrive within 0.65 ns of the clock edge, KEYQ 0.4 ns and SEL, WX and WY 0.65 ns before CLK rise, and MATCH and ERR 2.0 ns after CLK fall. The table below gives the routed block's figures (flow bench, clean-clone CI run of commit eeac48f).

| figure | slow corner | fast corner |
|---|---|---|
| worst setup slack (row flow_setup_slack, at least 0) | 0.021 ns | 0.208 ns |
| worst hold slack (row flow_hold_slack, at least 0) | 0.195 ns | 0.150 ns |
| violations left by the detailed router (row flow_route_violations) | 0 | |

The routed block has 398 cells, 24 of them clock-tree buffers and about 90 repair buffers, and the run takes 83 s on two cores. The flow keeps the instantiated clock cells: CLK itself drives only its eight clock-gate and inverter pins with no tree, and trees are built on the inverted clock, the latch enable, the valid clock and the capture clock alone. Without this, the stock tree put SEN 0.7 ns late. One arc is cut in the SDC, the latch enable's input from WCLK. Without the cut, the timer closes the address and data latches at WCLK rise and asks the pins for a 0.7 ns hold. The latches' hold until WCLK falls is therefore not timed by the flow, and the logic bench and the seq_valid block deck cover it instead.

**Routed against synthesised netlist.** `make routed-sen` converts the routed netlist (cells only, no wire parasitics) to SPICE with synth/json2spice.py and runs the whole macro at ss 1.08 V 85 C, code 6, once with each netlist (routed_sen bench). CLK to SEN at the SE generator was 0.320 ns with the synthesised netlist and 0.316 ns with the routed one, and the search delay 2.117 ns and 2.110 ns, with no wrong flag in either run (commit 753cace). The routed netlist's clock tree and repair buffers leave the search path as it was: its SEN path is the same instantiated clock gate and buffer.

**Inner logic in Icarus.** In the whole-macro runs of the macro bench away from typical, of macro250 and of the model bench, the sequencer's inner logic runs as an XSPICE d_cosim core of the same gate netlist in Icarus, and every cell that drives a pin, reads FLAG or DONE, or meets an analog node stays on transistors (synth/partition.py writes both parts: 114 cells and 1,778 transistors kept, 132 cells and 1,346 transistors moved, 44 nets into the core and 71 out through bridges with 10 ps input and 60 ps output edges). The macro bench at typical (row function_typical) and the power bench keep the whole gate netlist on transistors. The table below compares the two on the macro pattern at code 7 (the same decks, run side by side by a script outside the project; `make cosim-check` records the same comparison and was not run).

| figure | typ, gates | typ, mixed | ss 1.08 V -40 C, gates | ss 1.08 V -40 C, mixed |
|---|---|---|---|---|
| wrong flags | 0 | 0 | 0 | 0 |
| search delay (ns) | 1.5233 | 1.5222 | 2.1618 | 2.1577 |
| CLK rise to the last MATCH edge (ns) | 3.3918 | 3.3797 | 3.9034 | 3.8862 |
| VREF / VBP excursion (mV) | 8.813 / 7.012 | 8.805 / 6.992 | 8.072 / 5.547 | 8.549 / 5.528 |
| transient iterations | 16,781 | 15,921 | 16,494 | 16,014 |
| CPU time (s) | 3,028 | 1,832 | 2,072 | 1,431 |

The mixed runs are a few ps fast, because a bridge has no input capacitance and the moved cells' gate load leaves CLK, the inverted clock, WCLK and the pins. At ss 1.08 V -40 C VREF's peak is the same in both runs and its level at CLK rise 0.45 mV lower in the mixed one, which is the difference in its excursion. The typical pair ran side by side; repeated runs of one deck moved their CPU time by up to 14 % with the machine's load, while their iterations and figures stayed exactly the same.

**Gate netlists in SPICE.** The sequencer's SPICE netlist is written by synth/json2spice.py from Yosys's JSON, not by Yosys's own write_spice. write_spice orders each cell's pins as the Liberty file does (buf_8 as A X, lgcp_1 as CLK GATE GCLK), where the kit's subcircuits put the output first, and it gives neither the cells nor the top their supply pins. json2spice takes each cell's pin order from the kit's subcircuit lines, appends the supplies, fixes the top's port order, and refuses unknown cells and constants.

## 13. Limits of use

The macro is not signed off. The following are not met or not built, as signoff/pending lists them:

- Power at typical is over the specification's 1.5 mW on the channel's schematic, and higher with the drawn channel (section 6).
- The whole macro's benches run the channel's schematic. With the extracted channel under the array, the typical run stopped 0.664 ns into its transient with 'timestep too small' in two clean-clone CI runs, although the same deck run alone on this machine did not stop; the cause is not found. The extraction is simulated in the trim slice by the channel bench (section 9), and under the array it gave the figures of section 4 at the three low-supply corners.
- The drawn channel is 52.90 um tall, about fourteen rows of the array's 3.6 um pitch, so eighteen channels cannot sit beside their rows as the netlists' wire estimates assume; the floorplan of channels against rows, and the match-line and rail wiring it implies, are neither drawn nor estimated.
- The slice's trim window at 1.08 V 85 C is two codes wider at its upper edge than the whole macro's (section 5).
- The sense latch is a clocked double-tail latch, not the StrongARM the specification names: a PMOS-input StrongARM set its flag 510 to 521 ps after SE at ss 1.08 V -40 C and 242 ps at typical, against 351 and 182 ps for the double-tail latch (sa block bench and its StrongARM trial decks).
- The replica detector answers 0.32 to 0.37 ns after its threshold at ss 1.08 V (section 4 gives the resulting slack), against the 0.25 ns aimed at.
- At ff 1.08 V 85 C the sequencer's smoke deck finds its operating point only by source stepping, after a singular matrix at two capture flops' internal nodes (section 10).
- The real-number model takes its parameters at VREF = 0.40 V alone and has no mismatch (section 11). With the clock delays measured on transistors, back-to-back writes set the wrong valid bit in RTL, whose address latches and decoder have no delay, so the logic bench runs on the rounded typical clock delays (design notes, section 9).
- The response surfaces do not predict the one-mismatch margin's Monte Carlo worst: 160.6 mV against 94.8 mV over 200 dies at code 12 (section 7).
- The sign-off's simulation takes more than the 200 CPU-minutes aimed at (README, section 2).

## 14. Verification

Each figure of section 4 names the bench that made it. The benches are command benches of signoff/tcam16x16.toml, run by `signoff run` at the five locked corners, with four fixed-seed mismatch samples where a row asks for them. Every bench first trims its die on the trim slice at 1.08 V and 85 C, with the corner's process and the same mismatch seed, and then judges the die at the corner's own supply and temperature.

The model, logic and flow benches of sections 11 and 12 run at typical alone, or once where no corner bears on them, as their rows say. In the clean-clone CI run of commit eeac48f the macro's configuration ended SIGNOFF OPEN with every row met but power (19 of 20), and its three planted faults were caught: a DAC unit on the wrong bit (dac_dnl), the narrow compare device (miss_level_budget) and the flags captured on the wrong edge (logic_bench). The drawn channel's configuration ended SIGNOFF PASS.
