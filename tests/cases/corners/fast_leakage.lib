library (made_up_fast) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (fast) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fast;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0, 0.5");
    index_2 ("0, 0.1");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0, 0.5");
    index_2 ("0, 0.5");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0, 0.5");
    index_2 ("0, 0.1");
  }
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0, 0.5");
  }
  cell (made_up_dff) {
    area : 20;
    cell_leakage_power : 100;
    leakage_power () {
      when : "!D";
      value : 100;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      internal_power () {
        when : "!D";
        rise_power (passive_2) {
          values ("0.0020, 0.0024");
        }
        fall_power (passive_2) {
          values ("0.0010, 0.0012");
        }
      }
      internal_power () {
        when : "D";
        rise_power (passive_2) {
          values ("0.0022, 0.0026");
        }
        fall_power (passive_2) {
          values ("0.0011, 0.0013");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.05, 0.04", "0.07, 0.06");
        }
        fall_constraint (constraint_2x2) {
          values ("0.06, 0.05", "0.08, 0.07");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.01, 0.02", "-0.01, 0.00");
        }
        fall_constraint (constraint_2x2) {
          values ("0.02, 0.03", "0.00, 0.01");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1;
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) {
          values ("0.004, 0.005", "0.006, 0.007");
        }
        fall_power (power_2x2) {
          values ("0.003, 0.004", "0.005, 0.006");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.20, 0.40", "0.30, 0.50");
        }
        rise_transition (delay_2x2) {
          values ("0.03, 0.25", "0.05, 0.27");
        }
        cell_fall (delay_2x2) {
          values ("0.18, 0.35", "0.28, 0.45");
        }
        fall_transition (delay_2x2) {
          values ("0.025, 0.21", "0.045, 0.23");
        }
      }
    }
  }
}
