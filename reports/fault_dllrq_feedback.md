# Latch-feedback fault of sg13g2_dllrq_1

The planted fault `tests/faults/dllrq_feedback.patch` makes `plovt/kit.py` hand the decks a copy of the
cell netlist in which XN6 of sg13g2_dllrq_1 has a channel length of 260 nm for 130 nm. XN6 is the NMOS of the
feedback inverter that drives `qint` from `qint_b` while the latch is closed, in series with XN5. The changed
library was built once with the patch applied to commit 95599ee, by
`plovt characterise plans/default.json --cells sg13g2_dllrq_1 --corners typ_1p20V_25C --fresh --jobs 4`
(run 20261221T012757-95599ee, 2,786 transients, 581 s on 8 cores beside another run; its record gives the
commit as 95599ee with a modified tree, which is the patch). The base is the committed library of run
20261221T012755-95599ee, built from the same commit without the patch. The same pair of builds from commit
cd68ae6 (runs 20261221T002626 and 20261221T002620) gave the same shifts to the last digit.

The weaker pull-down of the feedback moves the tables that depend on `qint` being held low while RESET_B
is released around the closing GATE_N edge:

- recovery_rising rises by 6.0 to 38.0 ps over the table, and removal_rising falls by 4.3 to 34.6 ps;
- the RESET_B min_pulse_width falls by up to 67.8 ps (14.4%) at the largest slew and by nothing at the first;
- the leakage of every state with Q low rises by 52.5 pW (43.7 pA at 1.2 V), 15 to 17%;
- delays move by at most 16.5 ps (4.7%), setup and hold by at most 5.1 ps.

At the three points per table that the unseen bench draws (plan seed 7), recovery_rising moves by +28.1,
+31.3 and +12.2 ps and removal_rising by -6.7, -27.0 and -28.4 ps, so five of those points lie more than
8 ps from the kit's cell. That is the check the fault is held to: its `[[fault]]` entry in
`signoff/plovt.toml` rebuilds only these two tables with the patch (`make fault-dllrq-feedback`), merges them
into the committed library and expects the spec row `dllrq_1_constraint_misses` to fail. The leakage shift
stays under the bench's 50 pA floor, and the bench draws no pulse-width point yet, so neither would catch
the fault on its own.

The section below is the output of the command it names, unedited except for its heading levels.

## Table shift

- Base: `lib/typ_1p20V_25C/sg13g2_dllrq_1.lib`, run 20261221T012755-95599ee
- Changed: `build/fault_measure/sg13g2_dllrq_1.lib`, run 20261221T012757-95599ee
- Written by `python -m plovt.shift --cell sg13g2_dllrq_1 --base lib/typ_1p20V_25C/sg13g2_dllrq_1.lib --base-run 20261221T012755-95599ee --changed build/fault_measure/sg13g2_dllrq_1.lib --changed-run 20261221T012757-95599ee --out reports/fault_dllrq_feedback.md`

A change is the changed value less the base value, at the index points that both tables hold. Least is the smallest magnitude of the change over those points. A relative change is in percent of the magnitude of the base value.

### Summary

| Kind | Tables | Largest change | Change in | Largest relative | Relative in |
|---|---|---|---|---|---|
| delay | 6 | +16.53 ps | Q RESET_B preset cell_rise | +4.678% | Q RESET_B preset cell_rise |
| transition | 6 | -4.447 ps | Q RESET_B clear fall_transition | -4.633% | Q RESET_B clear fall_transition |
| setup_rising | 2 | +5.1 ps | D GATE_N setup_rising rise_constraint | +45.9% | D GATE_N setup_rising rise_constraint |
| hold_rising | 2 | -4.65 ps | D GATE_N hold_rising rise_constraint | -157.9% | D GATE_N hold_rising rise_constraint |
| recovery_rising | 1 | +37.98 ps | RESET_B GATE_N recovery_rising rise_constraint | +2538% | RESET_B GATE_N recovery_rising rise_constraint |
| removal_rising | 1 | -34.64 ps | RESET_B GATE_N removal_rising rise_constraint | -1056% | RESET_B GATE_N removal_rising rise_constraint |
| min_pulse_width | 2 | -67.83 ps | RESET_B RESET_B min_pulse_width fall_constraint | -14.4% | RESET_B RESET_B min_pulse_width fall_constraint |
| output internal power | 6 | +0.804 fJ | Q RESET_B power fall_power | +4.291% | Q RESET_B power fall_power |
| input power | 22 | -0.06 fJ | GATE_N power fall_power when D & !RESET_B & !Q | -0.4472% | GATE_N power fall_power when D & !RESET_B & !Q |
| capacitance | 9 | -0.0001 fF | RESET_B rise_capacitance | -0.002953% | RESET_B rise_capacitance |
| leakage | 11 | +52.48 pW | leakage_power when D & !GATE_N & !RESET_B & !Q | +17.45% | leakage_power when !D & GATE_N & RESET_B & !Q |

### Tables

| Kind | Pin | Related pin | Type | Table | Points | Change | Least | At | Base | Changed | Relative | Relative at |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| delay | Q | RESET_B | preset | cell_rise | 80 | +16.53 ps | 3.627 ps | slew 2507.4 ps, load 12.2 fF | 431.98 ps | 448.51 ps | +4.678% | slew 18.6 ps, load 1 fF |
| delay | Q | RESET_B | clear | cell_fall | 80 | +15.02 ps | 1.883 ps | slew 2507.4 ps, load 108 fF | 646.77 ps | 661.79 ps | +3.292% | slew 2507.4 ps, load 1 fF |
| delay | Q | GATE_N | falling_edge | cell_rise | 49 | +4.43 ps | 3.62 ps | slew 2507.4 ps, load 180 fF | 989.48 ps | 993.91 ps | +1.832% | slew 18.6 ps, load 1 fF |
| delay | Q | D | combinational | cell_rise | 49 | +4.22 ps | 3.86 ps | slew 2507.4 ps, load 39 fF | 572.33 ps | 576.55 ps | +2.153% | slew 18.6 ps, load 1 fF |
| delay | Q | GATE_N | falling_edge | cell_fall | 49 | +3.32 ps | 1.97 ps | slew 2507.4 ps, load 180 fF | 892.43 ps | 895.75 ps | +1.485% | slew 18.6 ps, load 23.4 fF |
| delay | Q | D | combinational | cell_fall | 49 | +3.3 ps | 2.06 ps | slew 2507.4 ps, load 300 fF | 1051.4 ps | 1054.7 ps | +1.464% | slew 18.6 ps, load 23.4 fF |
| transition | Q | RESET_B | clear | fall_transition | 80 | -4.447 ps | 0 ps | slew 2507.4 ps, load 12.2 fF | 101.76 ps | 97.313 ps | -4.633% | slew 1885.2 ps, load 12.2 fF |
| transition | Q | RESET_B | preset | rise_transition | 80 | -0.95 ps | 0 ps | slew 2507.4 ps, load 39 fF | 191.56 ps | 190.61 ps | +2.497% | slew 18.6 ps, load 1 fF |
| transition | Q | GATE_N | falling_edge | fall_transition | 49 | +0.73 ps | 0 ps | slew 329.4 ps, load 1 fF | 16.49 ps | 17.22 ps | +4.427% | slew 329.4 ps, load 1 fF |
| transition | Q | D | combinational | fall_transition | 49 | +0.691 ps | 0 ps | slew 329.4 ps, load 1 fF | 15.868 ps | 16.559 ps | +4.355% | slew 329.4 ps, load 1 fF |
| transition | Q | D | combinational | rise_transition | 49 | +0.455 ps | 0 ps | slew 329.4 ps, load 1 fF | 20.686 ps | 21.141 ps | +2.2% | slew 329.4 ps, load 1 fF |
| transition | Q | GATE_N | falling_edge | rise_transition | 49 | +0.451 ps | 0 ps | slew 96.6 ps, load 1 fF | 20.989 ps | 21.44 ps | +2.149% | slew 96.6 ps, load 1 fF |
| setup_rising | D | GATE_N | setup_rising | rise_constraint | 42 | +5.1 ps | 0.32 ps | D slew 143.04 ps, GATE_N slew 18.6 ps | 127.46 ps | 132.56 ps | +45.9% | D slew 18.6 ps, GATE_N slew 267.48 ps |
| setup_rising | D | GATE_N | setup_rising | fall_constraint | 36 | -4.28 ps | 0 ps | D slew 18.6 ps, GATE_N slew 2507.4 ps | 297.75 ps | 293.47 ps | -1.437% | D slew 18.6 ps, GATE_N slew 2507.4 ps |
| hold_rising | D | GATE_N | hold_rising | rise_constraint | 36 | -4.65 ps | 1.145 ps | D slew 143.04 ps, GATE_N slew 18.6 ps | -117.8 ps | -122.45 ps | -157.9% | D slew 18.6 ps, GATE_N slew 267.48 ps |
| hold_rising | D | GATE_N | hold_rising | fall_constraint | 42 | +1.26 ps | 0.36 ps | D slew 267.48 ps, GATE_N slew 2507.4 ps | -145.46 ps | -144.2 ps | +1.337% | D slew 18.6 ps, GATE_N slew 2507.4 ps |
| recovery_rising | RESET_B | GATE_N | recovery_rising | rise_constraint | 42 | +37.98 ps | 5.98 ps | RESET_B slew 2507.4 ps, GATE_N slew 2507.4 ps | -80.898 ps | -42.915 ps | +2538% | RESET_B slew 516.36 ps, GATE_N slew 143.04 ps |
| removal_rising | RESET_B | GATE_N | removal_rising | rise_constraint | 42 | -34.64 ps | 4.25 ps | RESET_B slew 2507.4 ps, GATE_N slew 267.48 ps | -55.362 ps | -90.002 ps | -1056% | RESET_B slew 1263 ps, GATE_N slew 267.48 ps |
| min_pulse_width | RESET_B | RESET_B | min_pulse_width | fall_constraint | 8 | -67.83 ps | 0 ps | RESET_B slew 2507.4 ps | 470.91 ps | 403.08 ps | -14.4% | RESET_B slew 2507.4 ps |
| min_pulse_width | GATE_N | GATE_N | min_pulse_width | fall_constraint | 7 | +5.5 ps | 0.44 ps | GATE_N slew 18.6 ps | 95 ps | 100.5 ps | +5.789% | GATE_N slew 18.6 ps |
| output internal power | Q | RESET_B | power | fall_power | 80 | +0.804 fJ | 0.694 fJ | slew 1885.2 ps, load 1 fF | 21.299 fJ | 22.103 fJ | +4.291% | slew 329.4 ps, load 1 fF |
| output internal power | Q | D | power | fall_power | 49 | +0.748 fJ | 0.731 fJ | slew 329.4 ps, load 300 fF | 20.555 fJ | 21.303 fJ | +3.883% | slew 96.6 ps, load 1 fF |
| output internal power | Q | GATE_N | power | fall_power | 49 | +0.734 fJ | 0.724 fJ | slew 174 ps, load 180 fF | 22.837 fJ | 23.571 fJ | +3.314% | slew 96.6 ps, load 1 fF |
| output internal power | Q | RESET_B | power | rise_power | 80 | -0.13 fJ | 0.0003 fJ | slew 2507.4 ps, load 180 fF | 13.1 fJ | 12.97 fJ | -0.9924% | slew 2507.4 ps, load 180 fF |
| output internal power | Q | GATE_N | power | rise_power | 49 | +0.063 fJ | 0 fJ | slew 329.4 ps, load 108 fF | 23.506 fJ | 23.569 fJ | +0.268% | slew 329.4 ps, load 108 fF |
| output internal power | Q | D | power | rise_power | 49 | +0.024 fJ | 0.005 fJ | slew 18.6 ps, load 1 fF | 15.42 fJ | 15.444 fJ | +0.1582% | slew 96.6 ps, load 1 fF |
| input power | GATE_N |  | power, when D & !RESET_B & !Q | fall_power | 7 | -0.06 fJ | 0.019 fJ | slew 18.6 ps | 13.416 fJ | 13.356 fJ | -0.4472% | slew 18.6 ps |
| input power | GATE_N |  | power, when D & RESET_B & Q | rise_power | 7 | -0.02 fJ | 0.0094 fJ | slew 2507.4 ps | 12.582 fJ | 12.562 fJ | -0.2306% | slew 329.4 ps |
| input power | GATE_N |  | power, when !D & !RESET_B & !Q | fall_power | 7 | -0.0045 fJ | 0 fJ | slew 96.6 ps | 9.6148 fJ | 9.6103 fJ | -0.0468% | slew 96.6 ps |
| input power | GATE_N |  | power, when !D & RESET_B & !Q | fall_power | 7 | -0.0045 fJ | 0 fJ | slew 96.6 ps | 9.5878 fJ | 9.5833 fJ | -0.04693% | slew 96.6 ps |
| input power | GATE_N |  | power, when D & !RESET_B & !Q | rise_power | 7 | -0.003 fJ | 0 fJ | slew 2507.4 ps | 17.911 fJ | 17.908 fJ | -0.01675% | slew 2507.4 ps |
| input power | GATE_N |  | power, when !D & !RESET_B & !Q | rise_power | 7 | -0.0013 fJ | 0 fJ | slew 18.6 ps | 5.0994 fJ | 5.0981 fJ | -0.02549% | slew 18.6 ps |
| input power | D |  | power, when !GATE_N & !RESET_B & !Q | rise_power | 7 | -0.001 fJ | 0.0002 fJ | slew 2507.4 ps | 13.029 fJ | 13.028 fJ | -0.007675% | slew 2507.4 ps |
| input power | GATE_N |  | power, when !D & RESET_B & !Q | rise_power | 7 | +0.001 fJ | 0 fJ | slew 2507.4 ps | 12.571 fJ | 12.572 fJ | -0.01008% | slew 18.6 ps |
| input power | RESET_B |  | power, when GATE_N & !D & !Q | fall_power | 7 | -0.0004 fJ | 0 fJ | slew 18.6 ps | 2.0882 fJ | 2.0878 fJ | -0.01916% | slew 18.6 ps |
| input power | RESET_B |  | power, when GATE_N & D & !Q | fall_power | 7 | -0.0003 fJ | 0 fJ | slew 18.6 ps | 2.0891 fJ | 2.0888 fJ | -0.01436% | slew 18.6 ps |
| input power | D |  | power, when GATE_N & !RESET_B & !Q | rise_power | 7 | +0.0003 fJ | 0.0001 fJ | slew 1263 ps | 4.1057 fJ | 4.106 fJ | +0.01496% | slew 96.6 ps |
| input power | D |  | power, when GATE_N & RESET_B & !Q | rise_power | 7 | +0.0003 fJ | 0.0001 fJ | slew 1263 ps | 4.1969 fJ | 4.1972 fJ | +0.01325% | slew 174 ps |
| input power | D |  | power, when GATE_N & !RESET_B & !Q | fall_power | 7 | -0.0002 fJ | 0 fJ | slew 18.6 ps | 4.8379 fJ | 4.8377 fJ | -0.004134% | slew 18.6 ps |
| input power | RESET_B |  | power, when !GATE_N & !D & !Q | fall_power | 7 | -0.0001 fJ | 0 fJ | slew 1263 ps | 2.0571 fJ | 2.057 fJ | -0.004861% | slew 1263 ps |
| input power | RESET_B |  | power, when GATE_N & !D & !Q | rise_power | 7 | +0.0001 fJ | 0 fJ | slew 18.6 ps | -2.053 fJ | -2.0529 fJ | +0.00489% | slew 1263 ps |
| input power | RESET_B |  | power, when GATE_N & D & !Q | rise_power | 7 | -0.0001 fJ | 0 fJ | slew 2507.4 ps | -2.0538 fJ | -2.0539 fJ | -0.004869% | slew 2507.4 ps |
| input power | D |  | power, when GATE_N & RESET_B & !Q | fall_power | 7 | -0.0001 fJ | 0 fJ | slew 18.6 ps | 4.8375 fJ | 4.8374 fJ | -0.002127% | slew 96.6 ps |
| input power | D |  | power, when GATE_N & RESET_B & Q | rise_power | 7 | -1e-05 fJ | 0 fJ | slew 96.6 ps | 0.95083 fJ | 0.95082 fJ | -0.001052% | slew 96.6 ps |
| input power | D |  | power, when !GATE_N & !RESET_B & !Q | fall_power | 7 | 0 fJ | 0 fJ | slew 18.6 ps | 11.985 fJ | 11.985 fJ | 0% | slew 18.6 ps |
| input power | D |  | power, when GATE_N & RESET_B & Q | fall_power | 7 | 0 fJ | 0 fJ | slew 18.6 ps | 4.7654 fJ | 4.7654 fJ | 0% | slew 18.6 ps |
| input power | GATE_N |  | power, when D & RESET_B & Q | fall_power | 7 | 0 fJ | 0 fJ | slew 18.6 ps | 10.237 fJ | 10.237 fJ | 0% | slew 18.6 ps |
| input power | RESET_B |  | power, when !GATE_N & !D & !Q | rise_power | 7 | 0 fJ | 0 fJ | slew 18.6 ps | -2.0473 fJ | -2.0473 fJ | 0% | slew 18.6 ps |
| capacitance | RESET_B |  |  | rise_capacitance | 1 | -0.0001 fF | 0.0001 fF |  | 3.3863 fF | 3.3862 fF | -0.002953% |  |
| capacitance | D |  |  | capacitance | 1 | 0 fF | 0 fF |  | 2.7993 fF | 2.7993 fF | 0% |  |
| capacitance | D |  |  | fall_capacitance | 1 | 0 fF | 0 fF |  | 2.7993 fF | 2.7993 fF | 0% |  |
| capacitance | D |  |  | rise_capacitance | 1 | 0 fF | 0 fF |  | 2.7935 fF | 2.7935 fF | 0% |  |
| capacitance | GATE_N |  |  | capacitance | 1 | 0 fF | 0 fF |  | 3.2263 fF | 3.2263 fF | 0% |  |
| capacitance | GATE_N |  |  | fall_capacitance | 1 | 0 fF | 0 fF |  | 3.2263 fF | 3.2263 fF | 0% |  |
| capacitance | GATE_N |  |  | rise_capacitance | 1 | 0 fF | 0 fF |  | 3.218 fF | 3.218 fF | 0% |  |
| capacitance | RESET_B |  |  | capacitance | 1 | 0 fF | 0 fF |  | 3.3928 fF | 3.3928 fF | 0% |  |
| capacitance | RESET_B |  |  | fall_capacitance | 1 | 0 fF | 0 fF |  | 3.3928 fF | 3.3928 fF | 0% |  |
| leakage |  |  | when D & !GATE_N & !RESET_B & !Q | leakage_power | 1 | +52.48 pW | 52.48 pW |  | 333.49 pW | 385.97 pW | +15.74% |  |
| leakage |  |  | when !D & !GATE_N & RESET_B & !Q | leakage_power | 1 | +52.47 pW | 52.47 pW |  | 349.7 pW | 402.17 pW | +15% |  |
| leakage |  |  | when !D & GATE_N & RESET_B & !Q | leakage_power | 1 | +52.47 pW | 52.47 pW |  | 300.7 pW | 353.17 pW | +17.45% |  |
| leakage |  |  | when D & GATE_N & RESET_B & !Q | leakage_power | 1 | +52.47 pW | 52.47 pW |  | 350.13 pW | 402.6 pW | +14.99% |  |
| leakage |  |  | when !D & !GATE_N & !RESET_B & !Q | leakage_power | 1 | +52.47 pW | 52.47 pW |  | 353.74 pW | 406.21 pW | +14.83% |  |
| leakage |  |  | when D & GATE_N & !RESET_B & !Q | leakage_power | 1 | +52.47 pW | 52.47 pW |  | 354.18 pW | 406.65 pW | +14.81% |  |
| leakage |  |  | when !D & GATE_N & !RESET_B & !Q | leakage_power | 1 | +52.47 pW | 52.47 pW |  | 304.74 pW | 357.21 pW | +17.22% |  |
| leakage |  |  |  | cell_leakage_power | 1 | +43.67 pW | 43.67 pW |  | 337.8 pW | 381.47 pW | +12.93% |  |
| leakage |  |  | when !D & GATE_N & RESET_B & Q | leakage_power | 1 | +32.77 pW | 32.77 pW |  | 329.36 pW | 362.13 pW | +9.95% |  |
| leakage |  |  | when D & GATE_N & RESET_B & Q | leakage_power | 1 | +32.76 pW | 32.76 pW |  | 330.2 pW | 362.96 pW | +9.921% |  |
| leakage |  |  | when D & !GATE_N & RESET_B & Q | leakage_power | 1 | +3.85 pW | 3.85 pW |  | 371.75 pW | 375.6 pW | +1.036% |  |
