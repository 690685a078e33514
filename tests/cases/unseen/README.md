# Unseen-bench cases

`sg13g2_sdfbbp_1.typ_1p20V_25C.json` is a made-up results file of the scan flip-flop, written by the project's own writer in the tests of the unseen bench, the sweep and kit_power. Its numbers come from simple formulas of slew and load, so they are plausible but neither measured nor taken from the kit's Liberty.

It holds every table that the cell's library will carry, on small grids:

| tables | grid |
|---|---|
| delay and transition of the eight written arcs (the `when : "SCE"` copies are left out) | 3 by 3 |
| output internal power | 3 by 3, on three of the kit's slews and loads |
| input-pin power, one group per passive condition (18) | 3 slews |
| setup, hold, recovery, removal and the two non_seq tables (18) | 2 by 2 |
| min_pulse_width of CLK (high and low), RESET_B and SET_B | 4 slews |
| leakage, every reachable state (80) | |
