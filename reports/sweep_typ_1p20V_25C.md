Written by `python -m plovt.sweep --plan plans/default.json --corner typ_1p20V_25C --lib 'lib/{corner}/plovt_{corner}.lib' --out reports/sweep_typ_1p20V_25C.md --jobs 5` on 2026-12-20 23:32 UTC at commit 26366346aca2fa08cfb1b3560a54ea08f400599d.

The library lib/typ_1p20V_25C/plovt_typ_1p20V_25C.lib comes from run 20261220T231332-70bfa93.
Every grid cell of each constraint table, on the table's own index, is bisected at two points a quarter of the cell in from opposite corners. The error is the library value minus the measured one, so a negative error is optimistic.

0 of 522 points miss by more than 8 ps.

## Tables left out of the library

| cell | constraint | reason |
|---|---|---|
| sg13g2_dfrbp_1 | hold_rising_D_rise | the table misses 4 ps at the centre of the cell at D slew 703 ps and CLK slew 112 ps with 5 lines on each axis (it gives -172.1 ps, the cell needs -176.1 ps, run 20261220T231332-70bfa93); a trial with a cap of 8 needed 8 lines on the D axis and 6 on the CLK axis, past the 50 KB size rule |

The command prints every point. The table below gives the worst point of each constraint table, and the least and greatest error.

## Worst per constraint

| cell | constraint | constrained slew (ps) | related slew (ps) | library - measured (ps) | least (ps) | greatest (ps) | points past 8 ps |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | setup_rising_D_rise | 2351.85 | 1574.10 | 3.00 | -3.00 | 3.00 | 0 of 72 |
| sg13g2_dfrbp_1 | setup_rising_D_fall | 454.14 | 703.02 | 3.00 | -1.50 | 3.00 | 0 of 60 |
| sg13g2_dfrbp_1 | hold_rising_D_fall | 205.26 | 174.15 | 4.00 | -2.50 | 4.00 | 0 of 60 |
| sg13g2_dfrbp_1 | recovery_rising_RESET_B_rise | 2351.85 | 703.02 | 3.00 | -2.00 | 3.00 | 0 of 60 |
| sg13g2_dfrbp_1 | removal_rising_RESET_B_rise | 205.26 | 49.71 | -2.50 | -2.50 | 2.00 | 0 of 60 |
| sg13g2_dlhq_1 | setup_falling_D_rise | 236.37 | 49.71 | 4.50 | -3.00 | 4.50 | 0 of 50 |
| sg13g2_dlhq_1 | setup_falling_D_fall | 236.37 | 703.02 | 3.50 | -3.00 | 3.50 | 0 of 50 |
| sg13g2_dlhq_1 | hold_falling_D_rise | 236.37 | 49.71 | -4.00 | -4.00 | 3.00 | 0 of 60 |
| sg13g2_dlhq_1 | hold_falling_D_fall | 236.37 | 703.02 | -3.00 | -3.00 | 2.50 | 0 of 50 |
