# tcam16x16 design notes

Each entry is a design failure met while building the macro, with its cause and the fix that was kept.

## 1. Array and drivers

**Match-line capacitance above the plan.** The first compare stack (0.6 um for both devices) gave C_ML = 68 fF and R_stack C_ML = 183 ps at typical, against about 40 to 50 fF and 150 ps planned. In every cell the conducting search device's channel and the inner stack node hang on the match line, about 2.8 fF a cell. Fix: a narrow search device at the match line and a wide storage device at ground (0.6 um and 1.2 um), giving 144 ps at typical with C_ML = 75 fF and R_stack = 1.9 kOhm (ml_load bench).

**Compare stack saturating at ss, 1.08 V, 85 C.** A 0.5 um stack went into saturation above about 40 uA (R_stack 4.5 kOhm at 10 uA, 10.8 kOhm at 50 uA), because of the high current density at low gate drive. The wide storage device fixes it: 2.7 to 3.6 kOhm from 20 to 60 uA.

## 2. Sequencer

**Port order changed by the reader.** Yosys's read_slang put ADDR first in the port list, so the SPICE subcircuit no longer matched the macro top. Fix: the RTL is read with read_verilog -sv, and json2spice.py checks the order against its --order list.

**Supply node read as a parameter.** On a subcircuit call with more than about 100 nodes, ngspice reads a later node named like a parameter as that parameter. The sequencer's supply sits at position 161, so a node called vdd there left every cell unpowered with no error. Fix: no supply node of a generated netlist or bench is named vdd (tests/test_netlists.py checks the generated ones).

**One tie cell per constant.** Synthesis made 37 tiehi cells. Fix: one shared cell.

**Weak inverted clock.** The synthesised inv_1 drove 34 clock pins. Fix: an instantiated inv_4.
