==============================
tcam16x16 design review record
==============================

1. Second review of the plan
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
     - In every run of the trim bench, each observed row's latch trip point is found on the same die at the corner: its match line is forced in 5 mV steps around VREF, and the highest level read as a miss is taken. The one-mismatch margin is that trip point less the line's peak through the sense window.
     - trim.margin_mv (row mismatch_margin, 4 samples at every corner); tests/test_slice.py with a trip point 25 mV below VREF.
   * - 3
     - No run searches matching user words under mismatch. With dSE reduced to 30 mV at the latch, a user row with a weak source or an offset latch gives a false miss, while the reserved word still trims.
     - wrong flags on a die
     - In every mismatch sample the trim bench searches, at the tester's code, a key that two user words and the reserved word match and a key that they miss by one bit, and counts wrong flags. It reports the smallest matched line at the decision less its latch's trip point.
     - trim.wrong_flags_at_code (the project's row matched_words_under_mismatch, at most 0, 4 samples at every corner); trim.matched_margin_mv.
