Written by `python -m plovt.sweep --plan plans/default.json --corner typ_1p20V_25C --lib 'lib/{corner}/plovt_{corner}.lib' --out reports/sweep_typ_1p20V_25C.md --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_dllrq_1,sg13g2_dlhq_1,sg13g2_slgcp_1 --jobs 6` on 2026-12-21 14:28 UTC at commit 9ad2b6a8caa2007a0874cb25eefcd51ffa37f25a-dirty.

The library lib/typ_1p20V_25C/plovt_typ_1p20V_25C.lib comes from run 20261221T115158-d5eda1a.
Every grid cell of each constraint table, on the table's own index, is bisected at two points a quarter of the cell in from opposite corners. The error is the library value minus the measured one, so a negative error is optimistic.

0 of 3722 points miss by more than 8 ps.

The command prints every point. The table below gives the worst point of each constraint table, and the least and greatest error.

## Worst per constraint

| cell | constraint | constrained slew (ps) | related slew (ps) | library - measured (ps) | least (ps) | greatest (ps) | points past 8 ps |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | setup_rising_D_rise | 1496.33 | 1574.10 | 3.00 | -2.00 | 3.00 | 0 of 140 |
| sg13g2_dfrbp_1 | setup_rising_D_fall | 49.71 | 454.14 | 1.50 | -1.00 | 1.50 | 0 of 160 |
| sg13g2_dfrbp_1 | hold_rising_D_rise | 796.35 | 174.15 | 4.00 | -2.50 | 4.00 | 0 of 198 |
| sg13g2_dfrbp_1 | hold_rising_D_fall | 2351.85 | 174.15 | 3.00 | -2.00 | 3.00 | 0 of 160 |
| sg13g2_dfrbp_1 | recovery_rising_RESET_B_rise | 205.26 | 2040.75 | -2.50 | -2.50 | 0.50 | 0 of 96 |
| sg13g2_dfrbp_1 | removal_rising_RESET_B_rise | 2351.85 | 703.02 | -2.00 | -2.00 | 1.50 | 0 of 96 |
| sg13g2_dfrbpq_2 | setup_rising_D_rise | 205.26 | 983.01 | -3.00 | -3.00 | 1.00 | 0 of 144 |
| sg13g2_dfrbpq_2 | setup_rising_D_fall | 49.71 | 454.14 | 1.50 | -1.00 | 1.50 | 0 of 160 |
| sg13g2_dfrbpq_2 | hold_rising_D_rise | 2351.85 | 49.71 | -8.00 | -8.00 | 3.00 | 0 of 100 |
| sg13g2_dfrbpq_2 | hold_rising_D_fall | 609.69 | 127.48 | 2.00 | -1.00 | 2.00 | 0 of 128 |
| sg13g2_dfrbpq_2 | recovery_rising_RESET_B_rise | 329.70 | 127.48 | -2.00 | -2.00 | 0.50 | 0 of 96 |
| sg13g2_dfrbpq_2 | removal_rising_RESET_B_rise | 1807.43 | 703.02 | -2.50 | -2.50 | 0.50 | 0 of 120 |
| sg13g2_dllrq_1 | setup_rising_D_rise | 34.16 | 73.04 | -2.00 | -2.00 | 1.50 | 0 of 144 |
| sg13g2_dllrq_1 | setup_rising_D_fall | 236.37 | 1574.10 | 4.00 | -2.50 | 4.00 | 0 of 98 |
| sg13g2_dllrq_1 | hold_rising_D_rise | 65.27 | 34.16 | -1.50 | -1.50 | 1.50 | 0 of 128 |
| sg13g2_dllrq_1 | hold_rising_D_fall | 329.70 | 73.04 | 1.50 | -1.00 | 1.50 | 0 of 112 |
| sg13g2_dllrq_1 | recovery_rising_RESET_B_rise | 1574.10 | 127.48 | -1.50 | -1.50 | 1.00 | 0 of 120 |
| sg13g2_dllrq_1 | removal_rising_RESET_B_rise | 41.93 | 329.70 | -1.50 | -1.50 | 1.50 | 0 of 112 |
| sg13g2_dlhq_1 | setup_falling_D_rise | 49.71 | 73.04 | -2.00 | -2.00 | 1.50 | 0 of 98 |
| sg13g2_dlhq_1 | setup_falling_D_fall | 127.48 | 34.16 | -2.00 | -2.00 | 1.50 | 0 of 144 |
| sg13g2_dlhq_1 | hold_falling_D_rise | 49.71 | 454.14 | 2.50 | -1.00 | 2.50 | 0 of 98 |
| sg13g2_dlhq_1 | hold_falling_D_fall | 88.60 | 796.35 | -1.50 | -1.50 | 1.50 | 0 of 160 |
| sg13g2_slgcp_1 | setup_rising_GATE_rise | 329.70 | 1076.34 | -2.00 | -2.00 | 1.50 | 0 of 112 |
| sg13g2_slgcp_1 | setup_rising_GATE_fall | 205.26 | 57.49 | -2.50 | -2.50 | 1.00 | 0 of 144 |
| sg13g2_slgcp_1 | hold_rising_GATE_rise | 749.68 | 1076.34 | -1.50 | -1.50 | 1.00 | 0 of 108 |
| sg13g2_slgcp_1 | hold_rising_GATE_fall | 205.26 | 174.15 | 2.50 | -2.00 | 2.50 | 0 of 112 |
| sg13g2_slgcp_1 | setup_rising_SCE_rise | 236.37 | 26.38 | -1.50 | -1.50 | 1.50 | 0 of 126 |
| sg13g2_slgcp_1 | setup_rising_SCE_fall | 298.59 | 1169.67 | -2.00 | -2.00 | 1.50 | 0 of 128 |
| sg13g2_slgcp_1 | hold_rising_SCE_rise | 485.25 | 703.02 | -1.50 | -1.50 | 1.50 | 0 of 108 |
| sg13g2_slgcp_1 | hold_rising_SCE_fall | 80.82 | 2351.85 | 3.50 | -2.00 | 3.50 | 0 of 72 |
