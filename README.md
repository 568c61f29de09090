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

RESULTS_TABLE

## 3. Set-up

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make sim` | builds the sequencer netlist and runs the main job: the whole macro on transistors at the typical corner, trimmed on the slice first, with the writes, searches, wrong flags and search delay printed |
| `make test` | unit tests, the build from source, the sequencer's Icarus bench, then `signoff run` on each configuration in signoff/ |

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
| docs/ | datasheet, review table and design notes |
