Written by `python -m plovt.sweep --plan plans/default.json --corner typ_1p20V_25C --lib 'lib/{corner}/plovt_{corner}.lib' --out reports/sweep_typ_1p20V_25C_dfrbpq_2_dllrq_1.md --cells sg13g2_dfrbpq_2,sg13g2_dllrq_1 --jobs 6` on 2026-12-21 01:02 UTC at commit 209300e6b8be602eae29045624431b6d653e776e.

The library lib/typ_1p20V_25C/plovt_typ_1p20V_25C.lib comes from run 20261221T002620-cd68ae6.
Every grid cell of each constraint table, on the table's own index, is bisected at two points a quarter of the cell in from opposite corners. The error is the library value minus the measured one, so a negative error is optimistic.

0 of 722 points miss by more than 8 ps.

The command prints every point. The table below gives the worst point of each constraint table, and the least and greatest error.

## Worst per constraint

| cell | constraint | constrained slew (ps) | related slew (ps) | library - measured (ps) | least (ps) | greatest (ps) | points past 8 ps |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_2 | setup_rising_D_rise | 2351.85 | 1574.10 | 2.50 | -2.50 | 2.50 | 0 of 72 |
| sg13g2_dfrbpq_2 | setup_rising_D_fall | 1169.67 | 703.02 | 3.50 | -1.50 | 3.50 | 0 of 60 |
| sg13g2_dfrbpq_2 | hold_rising_D_rise | 2351.85 | 49.71 | -8.00 | -8.00 | 3.00 | 0 of 70 |
| sg13g2_dfrbpq_2 | hold_rising_D_fall | 205.26 | 174.15 | 4.00 | -3.00 | 4.00 | 0 of 60 |
| sg13g2_dfrbpq_2 | recovery_rising_RESET_B_rise | 2351.85 | 703.02 | 3.00 | -1.50 | 3.00 | 0 of 60 |
| sg13g2_dfrbpq_2 | removal_rising_RESET_B_rise | 2351.85 | 49.71 | -2.50 | -2.50 | 1.50 | 0 of 60 |
| sg13g2_dllrq_1 | setup_rising_D_rise | 703.02 | 236.37 | -3.00 | -3.00 | 3.00 | 0 of 60 |
| sg13g2_dllrq_1 | setup_rising_D_fall | 236.37 | 49.71 | 4.50 | -3.00 | 4.50 | 0 of 50 |
| sg13g2_dllrq_1 | hold_rising_D_rise | 236.37 | 703.02 | -4.00 | -4.00 | 3.00 | 0 of 50 |
| sg13g2_dllrq_1 | hold_rising_D_fall | 236.37 | 49.71 | -3.50 | -3.50 | 3.00 | 0 of 60 |
| sg13g2_dllrq_1 | recovery_rising_RESET_B_rise | 236.37 | 1574.10 | 3.00 | -2.50 | 3.00 | 0 of 60 |
| sg13g2_dllrq_1 | removal_rising_RESET_B_rise | 49.71 | 1169.67 | 3.50 | -3.00 | 3.50 | 0 of 60 |
