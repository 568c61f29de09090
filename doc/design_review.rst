==============================
tcam16x16 design review record
==============================

1. Review of the plan
=====================

Findings R1 to R12 were made on the plan before any circuit existed, by working concrete cases through it. Each row gives the failing case, its severity, the fix taken and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A window whose top edge is the latch trip point, with code 8 tripping at 300 mV, centres on code 4 and leaves the one-mismatch line 65 mV below VREF.
     - margin lost at the picked code
     - The tester's miss search runs at VREF - 200 mV, so the window ends at the margin's edge.
     - tests/test_trim.py (window picking); trim.window_codes and trim.margin_mv at every corner.
   * - R2
     - ss at 1.08 V and 85 C, the narrowest window and smallest margin, was not a corner.
     - rows never run at the worst case
     - Five corners: typical, ss hot, ss cold, ff hot, sf cold; the crossings run outside CI.
     - Every row at the five locked corners; benches/blocks/crossings for fs, ff at 1.08 V, ff cold and the passives' own corners.
   * - R3
     - A die trimmed at each corner's own supply and temperature passes, where one trimmed once at 1.20 V fails at 1.08 V 85 C.
     - trim that no tester makes
     - Every bench trims the same die at 1.08 V 85 C (same seed and netlist) and judges at the corner with that code.
     - macro, trim and power print the code and the condition it was picked at.
   * - R4
     - After reset, MATCH shows the latches' power-up state, and a missed deadline repeats the last flags with no ERR.
     - stale flags
     - SR flags cleared at SEN; MATCH captured at CLK fall only after a search and only with DONE, else ERR.
     - The sequencer's logic bench on the real-number model (seqbench, row logic_bench: reset in mid-stream, writes, refused commands, a missed DONE forced in the bench, back-to-back searches) and its reset test (seqreset, row logic_reset); the macro bench reads MATCH, MATCH_RSV and ERR after every cycle.
   * - R5
     - The slice lacked the macro's loads, so its SE came 30 to 80 ps early and its code sat at the macro's timing edge.
     - code that fails on the macro
     - The slice carries the other rows as kit devices (now one merged channel that switches like the real ones) and the sequencer's own output cells; its trim is compared once with the whole macro's.
     - make trim-macro (recorded, datasheet section 5): on commit 3f17648 the codes agree within one (5 and 4), the window's upper edge differs by two codes (11 and 9), listed on signoff/pending as slice_against_macro.
   * - R6
     - The sequencer's 0.2 ns budget was below a flop's own clock-to-output (0.39 ns slow).
     - search delay over budget
     - Key latches open while CLK is low, clock-gate enables decoded from the pins, a buffered SEN gate.
     - macro.search_delay_ns at every corner; the routed sequencer's setup and hold slack in the stock flow (flow bench, rows flow_setup_slack and flow_hold_slack) with SEN due 0.65 ns after CLK.
   * - R7
     - SEN and a registered key launched from one edge: a word that matches only the new key reaches the latch late.
     - wrong flag on adjacent searches
     - Keys settle during precharge through transparent latches.
     - The macro pattern's comb keys, each changing several columns from the last search, at every corner.
   * - R8
     - 1.8 mW against 1.5 mW from 91 flops clocked every cycle and return-to-zero search lines.
     - power over limit
     - Clock-gated write registers, one word-line gate, non-return-to-zero search lines.
     - power.supply_mw with each branch.
   * - R9
     - 18 latches kick VREF together, about 0.2 V within a decision.
     - wrong flags on an all-match search
     - On-chip decoupling of VREF, VBP and VBC.
     - trim.vref_excursion_mv (the project's row vref_excursion, at most 15 mV) and macro.vref_excursion_mv.
   * - R10
     - Sources switched off on the latch clock edge put 40 to 50 mV of switch charge on a one-mismatch line.
     - margin lost in the decision
     - Sources turn off after DONE, behind the cascode.
     - trim.margin_mv, measured through the sense window.
   * - R11
     - The replica, lighter than a word, fires SE while an all-care word is still below VREF.
     - false misses
     - The search device sits at the match line, so every word's load is the same.
     - ml_load block bench; trim.matched_margin_mv.
   * - R12
     - CI's estimate was 340 to 690 CPU-minutes against 200.
     - CI cannot finish
     - See R20.
     - CI's printed CPU-minutes; README, section 2.

2. Second review of the plan
============================

The cases below were found by reading the plan and the specification, before the circuits existed. Each held for the plan as written. The table gives the failing case, its severity, the fix taken and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A write of row 3 is followed by a search with a new ADDR and WDATA set up right after CLK fall. The address and data latches reopen at CLK fall while the write clock gate, its buffer and the word-line driver are still turning off, so row 5 can rise while WCLK is high, or row 3 takes the new data.
     - wrong data stored
     - The address and data latches open only while CLK is low and the buffered WCLK net is low (a NOR3 of CLK, WCLK and the write or reset enable). Every bench changes its input pins 0.3 ns after CLK rise.
     - Sequencer bench (tests/seq, ``make seq-test``), case with ADDR and WDATA changed just after CLK fall, on the RTL and the gate netlist. Macro bench, whose inputs all change 0.3 ns after CLK rise.
   * - 2
     - The margin is taken against VREF, not against the latch's trip point. A user row whose latch trips at VREF - 25 mV with its one-mismatch line peaking at VREF - 165 mV reports 165 mV and passes, while its true margin is 140 mV.
     - margin row passes a failing die
     - In every run of the trim bench, each observed row's latch trip point is found on the same die at the corner: its match line is forced by a seven-step bisection about VREF (to 1.25 mV), and the highest level read as a miss is taken. The one-mismatch margin is that trip point less the line's peak through the sense window.
     - trim.margin_mv (row mismatch_margin, 4 samples at every corner); tests/test_slice.py with a trip point 25 mV below VREF and one above it.
   * - 3
     - No run searches matching user words under mismatch. With dSE reduced to 30 mV at the latch, a user row with a weak source or an offset latch gives a false miss, while the reserved word still trims.
     - wrong flags on a die
     - In every mismatch sample the trim bench searches, at the tester's code, a key that two user words and the reserved word match and a key that they miss by one bit, and counts wrong flags. It reports the smallest matched line at the decision less its latch's trip point.
     - trim.wrong_flags_at_code (the project's row matched_words_under_mismatch, at most 0, 4 samples at every corner); trim.matched_margin_mv.

3. Review of the first cut
==========================

Findings R13 to R21 were made on the first cut's circuits, benches and CI records. Each row gives the failing case, its severity, the fix or the reason there is none yet, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - The replica detector answered 0.73 ns (ss 85 C) to 0.83 ns (ss -40 C) after the crossing, so no trim code passed at ss.
     - search does not close at ss
     - An auto-zeroed detector (0.367 ns at ss 85 C, 0.321 ns at ss -40 C in the segen block bench, code 0), FLAG and DONE straight into capture flops clocked a delay cell and a buffer after CLK fall (0.47 ns at ss 1.08 V 85 C), so a decision needs only to land by CLK fall, VREF raised to 0.40 V. The 0.25 ns target is not met; the trim bench's latest decision at ss 1.08 V -40 C lands 0.149 ns before CLK fall on the worst of four samples (clean-clone CI run of commit 61cd39a).
     - segen block bench at the five corners; macro.search_delay_ns and macro.wrong_flags at every corner; open rows on signoff/pending.
   * - R14
     - The 0.7 mirror fired the detector at a fraction of its threshold; at ff 1.32 V 85 C no code passed at the corner.
     - false misses at ff
     - 1:1 gain stages zeroed at their own diode point; dSE = VDD Ck/Cc, 56 to 64 mV.
     - segen block bench: se_after_vref_ps positive for codes 0 and 15 at VREF 0.35 V and 0.15 V, five corners, four mismatch seeds at ss 85 C and ff 1.32 V 85 C; trim.window_codes at ff.
   * - R15
     - VBP dipped 21 to 22 mV a search in the macro against 3.7 mV in the slice, so the slice trimmed a die whose sources run hotter.
     - slice and macro codes differ
     - Charge compensation on srcon and 7.8 pF of decoupling in the source and bias; the slice's other rows are one merged channel that switches like the real ones.
     - vbp block bench (unit current within 4.5% through the sense window, five corners); trim.vbp_excursion_mv and macro.vbp_excursion_mv.
   * - R16
     - No row looked at the cold timing edge of the code picked at 85 C.
     - failures at ss -40 C unseen
     - The trim bench judges at ss 1.08 V -40 C with the code picked at 85 C, and the macro runs there.
     - trim.window_codes and macro.search_delay_ns at ss 1.08 V -40 C.
   * - R17
     - 1.727 mW at typical: sense channels 1.034 mW.
     - power over limit
     - Static trim switches with one enable a channel; the sources stop as SE fires; the detector's first stage off after the firing; the sequencer's valid bits clock-gated. Not enough: 1.604 mW at typical (clean-clone CI run of commit f8235dd), listed on signoff/pending with its three attempts.
     - power.supply_mw with each branch.
   * - R18
     - The latch is a double-tail latch where the specification names a StrongARM.
     - deviation from the specification
     - A PMOS-input StrongARM was run in the sa block bench: 510 to 521 ps to the flag at ss 1.08 V -40 C against 358 ps for the double-tail, so the double-tail ships and the deviation is listed.
     - benches/blocks/strongarm.sp; signoff/pending, key strongarm_latch.
   * - R19
     - Trip points of one row spread 60 mV over four samples in the slice against 1 to 11 mV in the block bench.
     - margin misread
     - The latch's offset sigma is 10.5 mV over twelve latches (ss 85 C), 6.1 mV of it from the input pair; the trip point also moved 6 to 17 mV with the last decision, through an SR node that floats while the flag is cleared. Trip points are now read from the latch's decision whenever it lands, as the bisection reads them.
     - sa block bench (offset sigma, hysteresis); trim.margin_mv.
   * - R20
     - The first cut spent about 570 CPU-minutes in CI.
     - CI cannot finish on 2 cores
     - Slice of mostly merged static cells, trip points by bisection in one transient, a shorter macro pattern, fewer source devices, every run recorded with its CPU time, the cold operating point mended (pivtol below 0 C). Not enough: 302 CPU-minutes in the clean-clone CI run of commit f8235dd, the channel bench included; listed on signoff/pending with its attempts.
     - CI prints its CPU-minutes per bench and its wall time; README, section 2.
   * - R21
     - A run stopped by 'timestep too small' was run again with other options and its message reworded.
     - failed runs passed as good
     - No rerun: a run that ngspice stops fails its bench with ngspice's own lines.
     - tests/test_bench.py (a stopped run fails once, with the message); CI logs.

4. Review of the third landing
==============================

Findings R22 to R35 were made on the third landing's circuits, benches, drawn channel and CI records, and on the change of floorplan that followed. Each row gives the failing case, its severity, the fix or the reason there is none yet, and the test or run that covers it. Rows marked open belong to work not yet done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R22
     - The whole macro's operating point held all 544 storage latches at their balance point (0.574 V, 3.79 mA at typical), and they regenerated together by round-off in the first nanosecond; with the drawn channel under the array the typical run stopped there.
     - runs stopped, cells in an undefined state
     - The array's supply ramps from 0 V over 1 ns after the operating point, 4 ns before the first edge, in every whole-macro bench. The cells then settle on their own asymmetry: x and y carry the compare devices' gates, so every cell comes up storing don't-care. The reserved row is not written by the macro pattern; its power-up word is read at the first edge and its latch's decision checked in every search.
     - macro.unresolved_cells (own row array_power_up, at most 0) and macro.reserved_wrong_decisions (own row reserved_row_decisions, at most 0) at every corner; the other whole-macro benches fail a run with a latch near balance at the first edge. tests/test_macro.py.
   * - R23
     - Typical power leaves out the sequencer's clock tree and wiring, and the detector's first stage draws 65 uA while SEN is low.
     - power under-stated
     - Open.
     - signoff/pending, power.
   * - R24
     - The margin's tail under mismatch is not known at the tester's code.
     - margin below 150 mV on some dies (estimate)
     - Open.
     - signoff/pending, rsm_long_monte_carlo.
   * - R25
     - The window and margin rows are read off the trim slice, which the whole macro does not reproduce.
     - rows read on a stand-in
     - Open.
     - signoff/pending, slice_against_macro.
   * - R26
     - The drawn channel is 15.93 by 52.90 um against the array's 3.6 um row pitch.
     - floorplan that cannot be drawn
     - Open.
     - signoff/pending, channel_floorplan.
   * - R27
     - The latch's input pair is drawn copied, not mirrored.
     - systematic offset
     - Open.
     - signoff/pending, channel_floorplan.
   * - R28
     - The project's rule check is exercised at few of its boundaries, and the planted layout fault deletes every tie.
     - check that cannot fire
     - Open.
     - tests/test_rules.py as it stands.
   * - R29
     - The DAC figure named dnl is the endpoint linearity, and the DAC row has no mismatch samples.
     - figure misnamed
     - Open.
     - src block bench as it stands.
   * - R30
     - No bench printed CLK to MATCH at the pins; a run at ss 1.08 V -40 C saw the last MATCH edge 1.087 ns after CLK fall.
     - output timing unverified
     - The macro bench prints CLK rise to the last MATCH or MATCH_RSV edge at the pins and the same from CLK fall, at every corner, and the datasheet's timing table gives both. The output path is not yet shortened.
     - macro.match_pin_delay_ns and macro.match_after_fall_ns (own row match_at_pins, at most the datasheet's 2.0 ns); tests/test_macro.py.
   * - R31
     - The work that follows adds CPU time that CI cannot absorb.
     - CI over its time
     - See section 5.
     - See section 5.
   * - R32, R33
     - Sizes traded before the redraw move with it, and the bias block's MIM capacitors do not fit over a channel column.
     - timing and floorplan unsettled
     - Open.
     - signoff/pending, channel_floorplan.
   * - R34
     - A die of the long Monte Carlo cannot be split between the slice and the whole macro.
     - record on two dies
     - Open.
     - signoff/pending, rsm_long_monte_carlo.
   * - R35
     - The StrongARM options first named could not close.
     - deviation kept
     - Open.
     - signoff/pending, strongarm_latch.
   * - (remark)
     - Power, tester's codes and windows were the channel's schematic's, and no pin setup, hold or power-up wait was given.
     - figures untrue for the chip
     - Stated in the datasheet, sections 2 to 6.
     - No run.

5. CI cost
==========

The CI must finish within its 120 minutes on a machine that may have two cores, which sets the aim of 200 CPU-minutes of simulation and no run over 25 (R12, R20, R31). The rows below give what was done against each finding on cost, and what is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R31
     - 316.5 to 342.3 CPU-minutes on the developers' machine, 436.7 on the review's; a whole-macro run of 26 to 33 CPU-minutes against a 45-minute wall limit, all five timed out with four more simulations beside them.
     - CI over its time
     - Measured where a whole-macro run spends its time (design notes, section 10). The sequencer's inner logic runs in Icarus in six of the eight whole-macro runs (36 % less CPU time an iteration at equal load, 5 % fewer iterations). The power bench runs as four ngspice runs of at most about 20 CPU-minutes. A save line too long, which had made ngspice keep every node, is mended. The macro, macro250 and power benches have 80 minutes. Not enough: the CPU time of a run grows by up to 2.6 times with the runs beside it (a trim deck at 3.4 ms an iteration alone, 4.5 with the CI's five whole-macro runs beside it, 8.9 with every node saved), so the CI's total did not fall. Open, on signoff/pending as ci_budget.
     - CI prints its CPU-minutes per bench, its longest bench run and ngspice run, and its wall time; README, section 2.
   * - (remark)
     - A run stopped by a time-out wrote no CPU record, so the report read low.
     - budget misread
     - Every ngspice run leaves a mark as it starts; the report names each run with a mark and no record and calls its total incomplete.
     - tests/test_cpu.py.
   * - (remark)
     - The benches' own wall-clock time-out made a verdict depend on the machine's load.
     - verdict by load
     - Each ngspice run has a CPU-time limit (75 minutes) instead.
     - tests/test_bench.py (a run stopped by its CPU limit fails and leaves its records).
   * - (remark)
     - The power bench averaged nine searches and gave no spread.
     - figure without its spread
     - Each search's power is logged and the spread printed (power.supply_spread_mw).
     - tests/test_power.py.
