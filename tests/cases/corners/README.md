# Corner cases

These libraries hold one made-up flip-flop (made_up_dff) for the corners check, which first compares the libraries' cells, groups, `when` conditions and table indices and then reads them side by side in OpenSTA. Their tables are 2x2 (the clock pin's passive power is 1-D) and their numbers are only plausible. The first point of each delay table sits at zero slew and zero load, so OpenSTA reports the CLK to Q rise delay as exactly 0.40 ns at slow and 0.20 ns at fast.

| file | corner | differs from `slow.lib` by |
|---|---|---|
| `slow.lib` | slow | |
| `fast.lib` | fast | values only (halved) |
| `fast_when.lib` | fast | values, and one more CLK to Q arc, a copy under `when : "D"` |
| `fast_no_hold.lib` | fast | values, and no hold_rising arc on D |
| `fast_leakage.lib` | fast | values, and no leakage_power group under `when : "D"` |
| `fast_power_when.lib` | fast | values, and the clock pin's second internal_power group under `when : "D&!Q"` instead of `"D"` |
| `fast_index.lib` | fast | values, and its own index_1 of 0 and 0.4 in the CLK to Q cell_rise table |
| `fast_own_index.lib` | fast | values, and the template's index written out in the CLK to Q cell_rise table |

OpenSTA reads `fast_leakage.lib`, `fast_power_when.lib` and `fast_index.lib` next to `slow.lib` without a warning, so only the comparison fails them. Cases with a cell that is missing from one corner, a truncated or garbled library or a library name read twice are derived from these files inside the tests.
