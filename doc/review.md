# tcam16x16 review table

Each finding of the design review of the plan is listed with the test or run that covers it in the project now, or the part of the design that will cover it where that part is not built yet. Benches are the [[bench]] entries of signoff/tcam16x16.toml; unit tests are under tests/.

| id | finding | covered now by | still to come |
|---|---|---|---|
| R1 | the centre of a window whose top is the latch trip point carries no margin | the trim procedure's miss search runs at VREF - 200 mV (tcam/trim.py, GUARD_V); window picking is tested in tests/test_trim.py; the trim bench prints trim.window_codes and trim.margin_mv at every corner | |
| R2 | corners missed slow and hot | the five locked corners run every row; ss 1.08 V 85 C is the trim condition | the crossing runs outside CI (fs hot and cold, ff at 1.08 V, ff cold, passives against transistors) |
| R3 | benches re-trimmed at each corner | every bench trims the same die on the slice at 1.08 V 85 C (same netlist, same seed) and judges at the corner; macro, trim and power print the code and the condition it was picked at | the channel bench (drawn channel) |
| R4 | stale flags | the sequencer's Icarus bench (tests/seq, `make seq-test`): reset then writes, rewrite of a matching word, refused command, missed deadline, a cycle with no search; the macro bench reads MATCH, MATCH_RSV and ERR after every cycle, including the reset and write cycles | open: on the transistor-level macro at 1.08 V a DONE that arrives 0.1 to 0.4 ns before CLK fall gives MATCH = 0 with ERR = 0 (trim_macro run, design notes section 4); the capture is to be rebuilt so that DONE gates MATCH after the flops; the stock-flow netlist in the macro bench |
| R5 | the slice lacked the macro's loads | the slice carries the other rows' gate loads on SL, SLB, SE, CLR, PRE, SRCON, VREF, VBP, VBC and TRIM as kit devices, and the sequencer's clock gate, SEN buffer and one key latch on the macro's clock load; `make trim-macro` (bench trim_macro, outside CI) runs the tester's procedure on the whole macro's pins at 1.08 V 85 C, typical process, against the slice's trim of the same die; both codes and windows are in the datasheet, section 5 | |
| R6 | sequencer budget below the cells' delays | key latches open while CLK is low, clock-gate enables decoded from the pins, buffered SEN; macro.search_delay_ns at every corner | required times in the flow's SDC |
| R7 | SEN and a registered key with no order | the macro pattern's paired single-bit misses on neighbouring words change the key every search (tcam/pattern.py); inputs change 0.3 ns after CLK rise, so each key is set up a whole cycle | |
| R8 | power over budget | power bench: average power per supply branch (sequencer, drivers, channels, bias and SE generator, array) at 200 MHz with random keys | |
| R9 | VREF kicked by 18 latches | on-chip decoupling in tcam_bias; the trim bench prints trim.vref_excursion_mv at every corner and sample (the project's row vref_excursion, at most 15 mV) | the channel bench |
| R10 | sources turned off on the latch clock edge | SRCON falls only after DONE (tcam_segen); the one-mismatch margin is measured through the sense window up to the latch decision | |
| R11 | replica lighter than a word | the search device sits at the match line (tcam_cell), so the load does not depend on data (ml_load bench: 0.00 % between all-care and all-don't-care); the trim bench prints trim.matched_margin_mv, the matched all-care line at the decision less its latch's trip point | |
| R12 | CI could not finish | milliseconds per Newton iteration on the slice and the macro, each bench's CPU-minutes and CI's wall time are measured and recorded in the README, with the levers taken; CI is over the plan's budget there, and that is written down | the model bench's searches-only macro run |
