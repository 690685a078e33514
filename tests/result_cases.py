from plovt.kit import Header, Template

CORNER = "typ_1p20V_25C"

# Grids of the result cases, so that their tables fit the templates and write no index lines
SLEWS = (0.0186, 0.0966, 0.1740, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
PULSE_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)
CASE_TEMPLATES = {
    template.name: template for template in (
        Template("TIMING_DELAY_3x3", "lu_table_template", ("input_net_transition", "total_output_net_capacitance"),
                 ((0.0186, 0.0966, 0.3294), (0.001, 0.0234, 0.0648))),
        Template("CONSTRAINT_2x2", "lu_table_template", ("constrained_pin_transition", "related_pin_transition"),
                 ((0.0186, 0.51636), (0.0186, 0.3294))),
        Template("mpw_CONSTRAINT_4", "lu_table_template", ("constrained_pin_transition",), (PULSE_SLEWS,)),
        Template("POWER_7x7", "power_lut_template", ("input_transition_time", "total_output_net_capacitance"),
                 (SLEWS, LOADS)),
        Template("passive_POWER_7", "power_lut_template", ("input_transition_time",), (SLEWS,)),
    )
}

TYPICAL = Header(
    library="sg13g2_stdcell_typ_1p20V_25C",
    corner=CORNER,
    process="tt",
    nom_process=1,
    nom_voltage=1.2,
    nom_temperature=25,
    time_unit=1e-9,
    capacitive_load_unit=1e-12,
    voltage_unit=1.0,
    current_unit=1e-6,
    leakage_power_unit=1e-12,
    input_threshold_pct_rise=50,
    input_threshold_pct_fall=50,
    output_threshold_pct_rise=50,
    output_threshold_pct_fall=50,
    slew_lower_threshold_pct_rise=20,
    slew_lower_threshold_pct_fall=20,
    slew_upper_threshold_pct_rise=80,
    slew_upper_threshold_pct_fall=80,
    slew_derate_from_library=1,
    templates=CASE_TEMPLATES,
)
