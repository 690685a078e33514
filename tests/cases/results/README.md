# Results cases

These per-cell results files are written by hand for the Liberty writer and reader tests. They do not come from a characterisation run, and their numbers are only plausible, not measured.

- `sg13g2_dfrbp_1.typ_1p20V_25C.json` holds timing only. It stands for a results file without power, leakage or pulse width.
- `sg13g2_dfrbp_1.typ_1p20V_25C.power.json` holds the same timing plus min_pulse_width, internal power and state-dependent leakage.
- `sg13g2_dlhq_1.typ_1p20V_25C.json` is the latch, with one output power group.
- `sg13g2_slgcp_1.typ_1p20V_25C.json` is the integrated clock gate. It has a statetable group, the internal pin int_GATE, the four clock-gate pin roles and every table kind, with passive power under `when` and leakage in its twelve reachable states.
