# tcam16x16 design notes

Each entry is a design failure met while building the macro, with its cause and the fix that was kept.

## 1. Array and drivers

**Match-line capacitance above the plan.** The first compare stack (0.6 um for both devices) gave C_ML = 68 fF and R_stack C_ML = 183 ps at typical, against about 40 to 50 fF and 150 ps planned. In every cell the conducting search device's channel and the inner stack node hang on the match line, about 2.8 fF a cell. Fix: a narrow search device at the match line and a wide storage device at ground (0.6 um and 1.2 um), giving 144 ps at typical with C_ML = 75 fF and R_stack = 1.9 kOhm (ml_load bench).

**Compare stack saturating at ss, 1.08 V, 85 C.** A 0.5 um stack went into saturation above about 40 uA (R_stack 4.5 kOhm at 10 uA, 10.8 kOhm at 50 uA), because of the high current density at low gate drive. The wide storage device fixes it: 2.7 to 3.6 kOhm from 20 to 60 uA.

## 2. Sequencer

**Port order changed by the reader.** Yosys's read_slang put ADDR first in the port list, so the SPICE subcircuit no longer matched the macro top. Fix: the RTL is read with read_verilog -sv, and json2spice.py checks the order against its --order list.

**Supply node read as a parameter.** On a subcircuit call with more than about 100 nodes, ngspice reads a later node named like a parameter as that parameter. The sequencer's supply sits at position 161, so a node called vdd there left every cell unpowered with no error. Fix: no supply node of a generated netlist or bench is named vdd (tests/test_netlists.py checks the generated ones).

**Valid bits clocked every cycle.** 17 of the sequencer's 42 flops held bits that change only on writes and resets, yet took about 20 fC of clock charge each a cycle: 0.34 of 1.55 pC a cycle (seq_power block bench, typical, random-key searches). Fix: a kit clock gate on the inverted clock, enabled by the write and reset command flops, and reset folded into the command flops at CLK rise, which removes one more flop: 1.215 pC a cycle, and 1.276 pC with the delayed flag capture (0.306 mW at 200 MHz).

**Results lost between runs in the sequencer's power deck.** Vectors made with let after a run live in that run's plot and were gone after the next transient, so the deck stopped. Fix: the result vectors are made before the first run.

**One tie cell per constant.** Synthesis made 37 tiehi cells. Fix: one shared cell.

**Weak inverted clock.** The synthesised inv_1 drove 34 clock pins. Fix: an instantiated inv_4.

## 3. Sense channel, bias and SE generator

**False operating point through the bias pin filter.** A 10 kOhm poly resistor between IBIAS and VBP, with VBP's 4.1 pF decoupling, let the whole macro's operating point solve to a state with VBP near the supply and every source off, and the transient then started from it. Fix: the filter is a held-on pass gate of minimum devices (a few kOhm, no DC drop), with which the operating point solves to the biased state (tcam_bias).

**Trim window's timing edge too high.** With 14 base units the codes that met the deadline at ss 1.08 V 85 C started near the top of the DAC, leaving no room above them for the process. Fix: 20 base units of 2 uA; the cascode's overdrive comment follows (0.2 V at 67 uA). At typical process the window now runs from code 0 (see section 4 of the datasheet for the measured windows).

**Sense enable step set by device thresholds.** A step made by a skewed comparator moved with process and temperature, so the matched lines' margin at SE moved with it. Fix: the step is a capacitive divider of MIM plates kicked by a full-swing edge after the reference is sampled (dSE = VDD Ck/(Ck+Cp), 33 mV at 1.2 V in the segen block bench), and the detector compares the replica line with the sampled, stepped reference through two matched inverters, so their own thresholds cancel.

**Sources held on long after SE.** srcon waited for the replica's own flag, so all 18 sources ran 0.56 ns (typical) to 0.95 ns (ss 1.08 V -40 C) past SE, charging matched lines to about 1.1 V and feeding every mismatched stack: about 0.36 pC a search at typical. Fix: srcon is SEN and not fired, so it falls 0.13 to 0.28 ns after SE, once the latches have integrated; a line left floating then holds (match) or falls (miss). In the power_ref block bench the channels' charge fell from 3.59 to 3.23 pC a search at typical, with the trim window, margins and decision times unchanged within 2 ps at the five corners.

**Operating point of the segen bench at sf 1.08 V -40 C.** With the replica flag's inverter removed from the source enable, the bench's case at code 0 and VREF 0.20 V failed every stepping method. Fix: the bench starts from the precharge state with a .nodeset on srcon, se, clr, fb, scb and z. The bench's checks printed ok = 1 although the case had stopped, because a stopped analysis inside a control loop leaves ngspice's exit code at 0: benches/blocks/run now fails on ngspice's problem lines, as the command benches do.

**Third stage fired at the enable.** Doubling only the detector's third stage made z fire at the enable, long before the crossing, at typical and at both ss corners: at the enable y2 must fall from VDD through the second stage's load while y3 is released, and a third stage stronger than the second let y3 fall first. Fix: that sizing was not kept, and the segen bench prints z's peak before the replica line reaches VREF and fails above VDD/4.

**Detector delay set by the stages' loads, not their gain (open).** Doubling the second and third stages saved 25 ps at ss and cost 0.1 to 0.24 pC a search; a stronger feedback at z made it slower. At ss 1.08 V 85 C the three stages lag x by about 70, 70 and 40 ps, z then takes about 130 ps while its PMOS is weakly driven, and fb and SE about 60 ps each. Kept: a wider z pull-up (5 um) and a narrower pull-down (0.5 um), 11 to 17 ps faster at every corner (detector 386 ps at ss 1.08 V 85 C, 338 ps at ss 1.08 V -40 C, code 0). The 0.25 ns aimed at needs another structure, for example regeneration in the last stage or fewer stages between x and z.

**Third stage's load switched by a detector on y.** Gating the detector's third-stage load with 'run and y low' cut that stage's charge from 196 to 34 fC a search at typical, but slowed the detector by 37 ps at typical and 75 ps at ss 1.08 V 85 C, because y falls below VDD - |Vtp| only about 0.25 ns before the crossing at ss. An NMOS-input third stage on a reset second stage never fired: the second stage's triode load holds y2 to about 0.8 V at 1.08 V. Neither was kept. Kept: the first stage's load off from SE until SEN falls (16 fC a search), and the buffers' untimed reset edges narrowed, which also made the detector 12 to 19 ps faster (segen's charge 1.807 to 1.763 pC a search at typical; detector 367 ps at ss 1.08 V 85 C and 321 ps at ss 1.08 V -40 C, code 0).

## 4. Whole macro

**Run time.** The first whole-macro run used gear integration with reltol 1e-4 and a start with uic: the bias decoupling took most of the run to settle, and one run took over 25 minutes. Fixes: the run starts from the operating point with the stored words set by .ic where a bench does not write them (power), and 4 ns of settling before the first edge. Measured figures are in the README.

**Latch decisions decided by the integrator.** To save time the benches were moved to trapezoidal integration with reltol 1e-3. The latch trip staircase then came out non-monotonic (at typical, no mismatch, the latches alternated between match and miss from one search to the next with the line 25 mV below VREF). (The whole macro at typical also gave 152 wrong flags with ERR set on every search under this integration; the next entry gives the cause found there.) The waveform held four time points across the 350 ps of a decision, so the latch's regeneration was set by the local truncation error, not by its inputs. The same trip deck under gear with reltol 1e-4 was monotonic; gear with reltol 1e-3 gave the same trip points on a mismatch sample at ss 1.08 V 85 C and one 5 mV step lower at typical than trapezoidal with trtol 1 or reltol 1e-4, for 1.36 times the iterations of the trapezoidal run (2 times for trtol 1). Fix: every run uses gear with reltol 1e-3. KLU gave the same trip points in about 20% less time on the trip deck, but stopped the trim sweep with a singular matrix at the operating point (on a search line whose key passes through a kit latch), so the default solver stays.

**SE fired before the replica crossed.** With the corrected integration, the slice at typical read every matching word as a miss at every code (the earlier trapezoidal macro run, whose decisions are not to be trusted, had set ERR on every search): in the slice SE rose 0.9 to 1.0 ns after CLK rise with the replica line at 0.15 to 0.25 V, below VREF. Two causes. The detector's matched inverters had no gain while both lines sat below their threshold, so both outputs rested at the supply, the NMOS pair after them was out of saturation, and its output rested at the next inverter's threshold and drifted over it. And the reference sample switch (0.3 um) tracked a 200 mV step of VREF (the trim's guard step) with a time constant of about 2 ns, so the sampled threshold lagged VREF by up to 40 mV. A keeper on the old detector's output held it until the line reached the inverters' own threshold, which ignores VREF. Fix: a PMOS pair on the replica line and the stepped reference with an NMOS mirror and a small feedback device (the same input levels as the sense latch's own pair), and a 1.5 um sample switch. The segen block bench gives the detector's delay after the crossing as 0.40 ns at typical, 0.73 ns at ss 1.08 V 85 C, 0.83 ns at ss 1.08 V -40 C, 0.56 ns at sf 1.08 V -40 C, 0.18 ns at ff 1.32 V 85 C and 0.21 ns at ff 1.32 V -40 C; a wider tail and pair (0.19 ns at typical) fired before the crossing at ff 1.32 V 85 C and was not kept.

**A missing crossing read as a decision.** The first delay measurement took the first crossing of either latch side after SE, and a latch that never decided gave no error. Fix: tcam/search.py requires the falling side before the deadline and fails the run when there is none (tests/test_search.py).

**Reset released before CLK fall.** The flags are cleared at CLK fall under RST_N, and the first macro bench raised RST_N 0.3 ns after CLK rise with the other pins, so the clear was never seen at transistor level. Fix: RST_N is held low through the reset cycle's CLK fall, as the datasheet states.

**The slice's deadline is later than the macro's (open).** The tester's procedure run on the whole macro's pins at 1.08 V 85 C, typical process (`make trim-macro`), found no passing code, where the slice's trim of the same die found codes 0 to 11. On the macro the analog decisions were right at every code, and DONE latched 1.93 to 2.24 ns after CLK rise; but MATCH_RSV was captured as 1 only where DONE had latched by 2.01 ns (codes 9 and up), and ERR stayed 0 on the later ones. Cause: the slice takes a flag as captured if it is high 0.1 ns before CLK fall, while in the sequencer DONE passes an AND3 (with RST_N and the searching flop) that drives the 17 AND3 gates in front of the MATCH flops, about 0.4 ns at 1.08 V; ERR's path from DONE is shorter, so a late DONE gives MATCH = 0 with ERR = 0, which is a wrong flag the tester cannot tell from a miss. The miss step fails from code 8 up, so the macro's window is empty. Fix: FLAG and DONE are captured in flops at CLK fall through one gate each, and DONE is applied to MATCH after the flops (the sequencer's RTL and gate-level benches pass), and the slice and the macro bench read a flag as captured only if it is high 0.4 ns before CLK fall (next entry). The whole-macro trim has not been run again since.

**The search does not close at ss 1.08 V 85 C (open).** With the capture mended in the sequencer, the slice's deadline should be the capture path's: from the kit's slow Liberty (1.08 V, 125 C), a flag needs its AND3 and the flop's setup, 0.34 ns before CLK fall, and DONE 0.41 ns. A trial of the trim sweep at ss 1.08 V 85 C with that deadline (0.4 ns) and VREF raised to 0.40 V (outside the committed design, to move the miss step's edge up) found no passing code: the miss step passed up to code 11, but DONE latched 2.32 to 2.53 ns after CLK rise at every code, against a deadline of 2.13 ns, with the matched lines already 0.3 to 0.6 V above VREF when the latches decided. At ss the replica line crosses the threshold about 1.2 ns after CLK rise, and the detector adds 0.73 ns (segen block bench). The detector must answer within about 0.2 ns at ss; the budget of the plan (dSE about 120 mV, a fast comparator at the crossing) is the way back.

## 5. Simulation cost

**Trim slice mostly static cells.** The slice cost 9 ms per Newton iteration and about 700 iterations per search, so the tester's 32-search sweep took 4 CPU-minutes and ran about 35 times in one sign-off. Of its 1,024 cell transistors only column 0's ever switch, because only that column's key changes. Fix: whole cells in column 0, and the fifteen matched columns of each row as two merged compare branches (the search and storage devices of a matched column are one on and one off in either branch, whatever the key). The slice now runs at 3.0 ms per iteration with the same iteration count. On a trim sweep at 1.08 V 85 C, typical process, its match lines cross VREF within 27 ps of the full slice and its latches decide within 50 ps.

**Merged devices with fingers lose capacitance.** The first merged branches were written with ng=15. The kit's model then gave the match line 16% less capacitance than fifteen separate devices (the line reached 0.4 V on 10 uA in 1.74 ns against 2.07 ns), and the slice's lines crossed VREF 70 ps early. A device of ng fingers draws exactly the current of ng separate devices, but its gate capacitance is 25% lower (fifteen 0.6 um gates charged to 0.6 V by 10 uA in 0.78 ns, one 9 um device of 15 fingers in 0.58 ns); one finger of the summed width has the separate devices' capacitance within 0.5% and a current 27% higher (NMOS) or 11% lower (PMOS). Fix: the slice's merged stand-ins are single fingers, since they stand in for charge, not current. The source's unit groups keep one finger per unit, since the trim law is a current; their gate charge on VBP is then taken from the model as it is.

**The other rows' channels as gate loads only.** The slice hung the fourteen other rows' gates on VBP, VBC, SRCON and VREF as static kit devices, so VBP took about 4/18 of the macro's step on each search (3.7 mV in the slice's sweep, 21 to 22 mV in the macro). Fix: every device of tcam_src and tcam_sa scaled by fourteen into one merged channel on a merged line that misses by one bit, so the other rows' sources switch and their latches kick VREF as in the macro.

**Trip points by staircase.** A 19-level staircase took 19 searches per run. Fix: a bisection of each forced line held on a bench capacitor and moved in the precharge after each search by a current that reads the row's flag, all in one transient: seven searches cover VREF +-79 mV to 1.25 mV.

**Simulator options that were tried and not kept.** Each was measured on the slice's first six searches at 1.08 V 85 C against gear with reltol 1e-3. chgtol 1e-13 cut the iterations by 30% and moved latch decisions by 100 ps; trtol 14 cut them by 20% and moved decisions by up to 114 ps; vntol 1e-4 with abstol 1e-9 saved 7% and moved decisions by 50 ps; bypass and rshunt changed nothing. KLU gave the same waveforms about 5% faster on the slice, and on the whole macro its operating point fails with a singular matrix at a latch's dn node, so the default solver stays.

**Storage by .ic on the whole macro.** With 1,024 or 512 .ic conditions the macro's operating point failed its direct Newton solve and fell back to gmin stepping, which had not finished after five CPU-minutes (75 s without them). A start with uic instead left each MIM capacitor's inner node (behind its series resistor) at 0 V, which threw VBP to 0.12 V or 1.17 V. Fix: the power bench writes its random words through the write port.

**One pivot tolerance for every corner.** With pivtol 1e-18 in every deck, a clean-clone CI run (commit 61cd39a) stopped the whole macro's first nanosecond at typical with 'timestep too small' on VREF (macro, macro250 and power alike), and the macro's operating point at ff 1.32 V 85 C warned of a singular matrix at a capture flop's internal node inside its gmin stepping, which the benches read as a failed run; the cold corners ran. The same typical deck run alone on this machine did not stop. The tolerance is now set only for decks below 0 C, where the operating point needs it, but the typical stop recurred without it in the next clean-clone run (commit b1dd2db, on IBIAS at the same time), so the tolerance was not its cause; the stop came with the extracted channel under the array, which was taken out again (open, on signoff/pending as channel_under_array). The ff warning came also without it: it is one of the gmin stepping's trial points, and the stepping completes, so the benches no longer void a run for a singular matrix inside a gmin stepping that completes (a failed stepping, or one seen outside the stepping, still voids it).

**A rerun after a stopped time step.** A run that ngspice stopped with 'timestep too small' was run again with a shorter largest step, then at reltol 1e-4, and its log reworded ngspice's message. Fix: no rerun. A run that ngspice stops fails its bench with ngspice's own lines.

## 6. Capture

**The capture's setup on the critical path.** FLAG passed an AND with the valid bit and the reset mux, and DONE an AND with the search flop, before their flops: 0.34 and 0.41 ns before CLK fall in the kit's slow Liberty, out of a 2.5 ns evaluation. Fix: FLAG and DONE go straight into their flops (setup 0.19 ns), the command flops and valid bits are captured at the same edge, and the gating follows the flops. The valid bits move to CLK fall so that MATCH holds for a whole cycle.

**MATCH slow behind one weak gate.** With the gating moved after the capture flops, the whole macro at ss 1.08 V 85 C read every MATCH of its first all-match search as 0 with ERR 0, although every flag had latched 0.3 ns before CLK fall: the NOR3 that forms 'this cycle searched and DONE came' drove seventeen AND3 gates, and MATCH rose 1.8 ns after CLK fall, after the bench had read it. Fix: a buf_8 between that NOR3 and the AND3 gates (1.23 ns from CLK fall to MATCH at ss 1.08 V 85 C in the seq_smoke block bench), and MATCH, MATCH_RSV and ERR are specified, and read, 2.0 ns after CLK fall.

**A flop's setup taken from the sense window.** With FLAG and DONE captured at CLK fall, a decision had to land 0.2 ns before CLK fall, and the drawn channel's latest decision at ss 1.08 V -40 C missed that on one mismatch sample by 0.05 ns (3 wrong flags at the tester's code in the trim bench). The flags and DONE are held in their latches until the next search's clear, about 0.6 ns after the next CLK rise, so nothing needs the capture at CLK fall itself. Fix: the capture flops are clocked by a delay cell and a buffer after CLK fall (0.47 ns at ss 1.08 V 85 C on transistors, seq_smoke deck), more than their setup at every corner, and the benches read a decision as captured if it landed by CLK fall. MATCH stays valid 1.23 ns after CLK fall at ss 1.08 V 85 C.

## 7. Trim window

**Windows cut off at code 0.** With the faster detector and capture, every die's timing edge at 1.08 V 85 C fell below code 0, and its window was set by the miss step alone: in the first sign-off run of this design, mismatch samples trimmed to windows of 0 to 1 codes (ss 1.08 V 85 C, ss 1.08 V -40 C and ff 1.32 V 85 C, samples 1 and 2), and sample 2 at ss -40 C read one wrong flag at its code 0, where the cold search is slowest. Fix: VREF raised from 0.35 V to 0.40 V, the top of the plan's range. The miss step then runs at 0.20 V, which lifts the window's top edge by about 50 mV / (R_stack I_unit), seven codes at ss, while a matched line needs 12% longer to reach VREF + dSE. On those two samples the windows became 0 to 11 (ff) and 1 to 9 (ss -40 C), the codes 5, the margins 256 and 258 mV, with no wrong flag (trim bench, run outside the sign-off on the same dies). The cold timing slack at the tester's code is 9 ps there, against the 0.15 ns aimed at.

**The whole macro at ss 1.08 V -40 C ran too long.** At the other four corners the macro's 24 cycles take 18 to 23 CPU-minutes (70 to 85 ms per iteration, about 650 iterations a cycle); at ss 1.08 V -40 C the run had not finished after 44 CPU-minutes, on the first cut as on this design. Run without batch mode, which prints the transient's progress, the deck had not begun its transient after 17 CPU-minutes: the time went to the operating point, inside one routine of the sparse solver (a sampling profile), not to device evaluation. The same deck at 85 C solved its operating point in 95 s. At -40 C the conductance of nodes between off devices (latch tails, stack nodes) falls below ngspice's pivot tolerance of 1e-13 S, and the solver kept reordering the matrix. Fix: pivtol 1e-18 in every deck's options. The operating point then takes 45 s at -40 C (a 1 pS shunt on every node, rshunt 1e12, gave the same, but changes the circuit), and the whole macro at ss 1.08 V -40 C ran in 19.8 CPU-minutes (16,130 iterations at 70.7 ms) with 0 wrong flags and a search delay of 2.235 ns (signoff sim of commit 1a856eb with the pivot tolerance of commit 1f11f88).

## 8. Drawn channel

**The drawn latch too slow at ss 1.08 V -40 C.** With the extracted channel in every row of the trim slice (channel bench), the plain die read 3 wrong flags at the tester's code at ss 1.08 V -40 C, with the latest decision 0.08 to 0.20 ns past the capture's deadline, where the schematic had 0.158 ns to spare. After SE the matched side of the latch fell in 426 ps against 273 ps on the schematic. The cause was wiring on the latch's own nodes: 12 to 13 fF on mb and xb and 7 to 9 fF on dn and dp, because the latch's devices were spread over three rows and mb and xb ran on 14 um Metal3 risers in adjacent columns. The extraction with its wiring capacitance removed was faster than the schematic (0.248 ns of slack), so the devices were not the cause. Fix: the latch redrawn as two short core rows and an integrator row, mirrored about the cell's middle, with the pairs' risers placed first and free columns beside them: mb 5.7 fF, xb 6.1 fF, dn 3.9 fF, dp 4.0 fF. The plain die then read no wrong flag, with 0.010 ns of slack at ss 1.08 V -40 C (channel bench, by hand, on the layout of this commit).

**A compact latch with an offset.** The first compact drawing moved the miss guard's trip by -35 mV and shrank the tester's window to 1 to 4 codes: dp coupled 1.11 fF to the tail against 0.48 fF on dn, and mb coupled to se and seb. Fix: mirrored rows, clock and input tracks of equal length on both sides, alternating levels where a pair's tracks cross, and VREF and ML between VSS shields.

**Trip points coarser on the drawn channel at -40 C (open).** Near its trip point the drawn latch sets its flag after CLK fall, while the bisection's current already runs, so a step comes out partial or reversed; the trip points still straddle, within about 5 mV instead of 1.25 mV.

## 9. Real-number model

**Clock delays dropped without a word.** The first comparison of the model with the transistors read 16.9 % (1.237 ns against 1.488 ns at typical). The SDF of the sequencer's clock cells carried the corner's name as its VOLTAGE entry, which is not a number. Icarus rejected the whole file with an error line but exited 0, so the sequencer ran with no clock-cell delay and CLK to SEN (0.207 ns) was missing. Fix: the SDF holds no VOLTAGE entry, and every Icarus run of the project fails on an SDF error line. The model then read 1.447 ns, 2.75 % from the transistors (signoff sim of the model bench, typical).

**Measured clock delays and back-to-back writes in RTL.** With the clock-cell delays from the block simulations, two writes in a row set the valid bit of the second write's address in the first write's cycle, and the model's first run read MATCH[0] = 0 for a matching word. The valid bits' gated clock comes 0.29 ns after CLK fall on transistors (inverter and clock gate), and WCLK falls 0.19 ns after it. The RTL's address latches and row decoder have no delay, so SEL moves with WCLK, ahead of the valid clock. On transistors the latch and decoder hold SEL back, and the whole-macro bench writes sixteen words back to back with no wrong flag. The clock and data delays are therefore not consistent in RTL. Fix: the model bench leaves an idle cycle between its two writes, and the sequencer's logic bench, which writes back to back, keeps the rounded typical delays of tests/seq/tcam_seq_delays.sdf (valid clock ahead of WCLK's fall). On transistors (benches/blocks/seq_valid.sp, the sequencer's gate netlist with the macro bench's pin timing) SEL_1 rises 1.16 ns after the valid clock at typical, 0.75 ns at ff 1.32 V -40 C and 1.87 ns at ss 1.08 V 85 C, and the bits read 1 and 0 after the first write.

**A latch trip point set by its neighbours.** The first latch deck of the model's parameters gave all twelve latches one VREF node behind 100 Ohm and 15.55 fF, without the bias block's decoupling. Their kick-back moved that node with every decision, so the fitted trip point sat 25 mV above VREF at typical and 70 mV at ff 1.32 V 85 C, and at sf 85 C a level's flag changed between passes as the levels beside it changed. Fix: a VREF branch for each latch from one source. The trip point is then -1.7 mV at typical, within the few mV of the sa block bench.

**The sequencer deck's operating point.** With 93 flops and latches, the model's clock-cell deck reached its operating point by gmin or source stepping, and in the window record's first run it failed at three points (ss at -40 C and 1.20 V, ff at 25 C and 1.20 V and at 85 C and 1.08 V; a singular matrix at a capture flop's slave node, or 'source stepping failed'). These are the deck's first runs at those points, and the same failure as the seq_smoke deck's at ff 1.08 V 85 C (datasheet, section 10). Fix: the deck starts from zero (uic) with its supply ramped in 1 ns, 3 ns before the reset cycle; all 45 points then ran.

**The margin's tail is mismatch, not process.** The long Monte Carlo (200 dies from the kit's statistical models, global and local together) put the one-mismatch margin at code 12 and 1.08 V 85 C at 94.8 mV worst and 191.7 mV mean with a 26.5 mV sigma, where the response surface's 3-sigma vector predicted 160.6 mV. The surfaces span the four corner shifts of the whole die and so carry no device mismatch, while the margin's spread comes from the stack, source and latch devices of single words. The delay and power surfaces came within 7.3 % and 1.8 %. Not fixed: the surfaces would need mismatch terms (or the margin a Monte Carlo of its own) to predict it. The specification's margin row is judged at each die's trimmed code on four samples a corner. The kit's statistical file also draws the PMOS mobility term with a malformed gauss() call, so it stays at its mean on every seed; the record says so.

## 10. Whole-macro run cost and power-up

**Every storage latch at its balance point.** The whole macro's operating point left all 544 storage latches of the seventeen stored rows at 0.574 V with 3.79 mA through the array at typical, and they regenerated together by round-off 0.35 to 0.76 ns into the transient. The run passed that burst by luck with the schematic channel and stopped on 'timestep too small' with the drawn channel under the array. Fix: the array's supply pin ramps from 0 V over 1 ns after the operating point, and the first edge comes 4 ns later. Each cell then settles on its own asymmetry: x and y carry the gates of the 1.2 um compare devices, so xb and yb rise first and every cell comes up storing don't-care. On the first 20 ns at typical all 544 latches were resolved within 1 ns, the array's current fell to 8 nA, and the unwritten reserved row held x = y = 0. The macro bench reads every latch's four nodes at the first edge and the reserved row's decision in every search.

**A behavioural probe that doubled the matrix fill-in.** The first check of the power-up counted the latches near balance with one behavioural source a row, each reading the 64 nodes of its row. The matrix's fill-in rose from 65,858 to 120,674 non-zeros and its factor time by half, so an iteration cost 20 % more. Fix: the cell nodes are saved and measured once at the first edge, which leaves the matrix as it was.

**Where a whole-macro run spends its time.** Measured on the macro bench at typical (gate netlist, schematic channel): 32,240 equations and about 9,300 devices (array 4,608, sequencer 3,124, channels 1,008, drivers 486, bias and SE generator 85). Over its first 20 ns the device evaluation took 65 % of the time, the LU factor 25 % and the solves 7 %. The whole run took 16,849 iterations over 3,754 accepted time points, 4.5 iterations a point: 148 points in a write cycle and 165 in a search, of which 100 a cycle are the 50 ps largest step through the quiet part of the cycle. Write cycles, 16 of the 24, therefore cost nearly as much as searches. A largest step of 100 ps or 200 ps cut the iterations of the first 60 ns (reset and ten writes) by 9 % and 11 %, and those of the slice's trim sweep not at all (29,607, 29,377 and 29,962 iterations at 50, 100 and 150 ps); 200 ps had stopped the slice's detector at ff 1.32 V 85 C and sf 1.08 V -40 C, so the step stays. KLU failed the operating point on a singular matrix at a sequencer cell's PSP noise node, then its gmin stepping, and was not pursued.

**CPU time depends on the runs beside it.** The same trim deck took 99.9 CPU-seconds with one other run on the machine, 119.3 with about eight and 139 with about nine. The whole macro at typical ran at 134 ms an iteration (2,342 CPU-seconds) with several whole-macro runs beside it, against 70 to 85 ms in CI runs where it met mostly slice decks. A whole-macro run under such load passed signoff's 45-minute limit. Fix: the macro, macro250 and power benches have 80 minutes, and each ngspice run a CPU-time limit (75 minutes) in place of the bench's own wall-clock time-out. The CI's CPU figure is the one printed by its own run, whatever the load.

**The sequencer's inner logic in Icarus.** Of the sequencer's 246 cells (3,124 transistors), every cell that drives a pin, reads FLAG or DONE, or meets an analog node stays on transistors, with the clock cells those read and the flops on their clocks: 114 cells, 1,778 transistors. The other 132 cells (1,346 transistors: the command decode and flops, the valid bits and their clock gate, the address latches, the load enable and the row decode's inner gates) run as a d_cosim core of the same gate netlist, with 44 nets into it and 71 out of it through bridges (synth/partition.py writes both parts from the synthesised netlist). On the macro pattern at typical the mixed run took 15,921 iterations against 16,781 and about 36 % less CPU time an iteration, 40 % less in all for two runs started together; at ss 1.08 V -40 C 31 % less. Wrong flags were 0 in both; the slowest decision moved by -1.1 ps (typical) and -4.1 ps (ss cold), the slowest MATCH pin by -12 and -17 ps, VBP's excursion by -0.02 mV, and VREF's by -0.01 mV (typical) and +0.48 mV (ss cold, where its peak is the same and its starting level 0.45 mV lower). The mixed runs are slightly fast because a bridge has no input capacitance, so the moved cells' gate load leaves CLK, the inverted clock, WCLK and the pins (CLK reaches 50 % 3.4 ps earlier). Three traps: ngspice cuts trtol to 1 for the whole circuit once an XSPICE device is in it, so the mixed netlist sets xtrtol back to 7; d_cosim drives no output during the operating point, so the core's outputs start at 0 and the valid bits are unknown until the first reset, as on silicon; and the Icarus link cannot restart inside one ngspice process, so a deck with the core runs one transient. Every whole-macro bench but function_typical's run (the macro bench at typical) and the power bench takes the mixed sequencer; those two keep the whole gate netlist on transistors.

**The power run in parts.** One ngspice run of the power bench's 27 cycles took 27 to 30 CPU-minutes, and 50 with several whole-macro runs beside it, over the 25 that a run may take; its writes alone took more than 25 on a loaded machine. Fix: the writes run in two parts, each resumed from the state that the one before saved (ngspice's snsave and snload), and the searches run in two halves side by side from the state after the writes. Each half repeats the search before its first measured one as a lead-in, because a search right after the writes drew 5.3 % more than one after a search and moved the average by 0.65 %. Against an unbroken run of the same deck the split gave 1.622 mW against 1.621 mW (each branch within 0.2 %), the same flags and decisions 3 to 6 ps earlier. The restart is not exact on the whole macro: on its first step every latch side held at VDD dips 0.14 mV and VBP moves 0.04 mV, where a pause and resume inside one process matched to 0.001 ps and small PSP decks with a MIM bias node restarted exactly; the cause was not found. A resumed deck carries no .control section (snload runs the deck's own one from time 0 and then fails its load), ends at the saved deck's stop time, and reports a failed load without the word error ("expected 257936, but got 258208"), so the bench reads those lines too. The snapshot is 5.7 MB; loading it takes about 23 s, mostly parsing the deck.

**A save line too long.** The power-up measures put 1,088 cell nodes beside the 100 saved waveforms on one save line of 25,000 characters, which ngspice refused with 'save: too many args.' and no error. It then kept every one of the 32,000 nodes, about 1.5 GB a whole-macro run, and spent about a minute on the measures. The clean-clone CI run of commit dc29151 ran that way. Fix: save commands of at most 100 vectors, and the benches fail a run whose log says 'too many args'.
