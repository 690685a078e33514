library (plovt_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1,ff);
  nom_voltage : 1.2;
  power_lut_template (power_template_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("100, 200");
    index_2 ("10, 100");
  }
  power_lut_template (passive_power_template_2) {
    variable_1 : input_transition_time;
    index_1 ("100, 400");
  }
  cell (sg13g2_dlhq_1) {
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      internal_power () {
        when : "!GATE & !Q";
        rise_power (passive_power_template_2) {
          values ("40, 60");
        }
        fall_power (passive_power_template_2) {
          values ("50, 70");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      internal_power () {
        related_pin : "D";
        rise_power (power_template_2x2) {
          values ("560, 990", "700, 1100");
        }
      }
    }
    leakage_power () {
      when : "!D & GATE & !Q";
      value : 0.06;
    }
  }
}
