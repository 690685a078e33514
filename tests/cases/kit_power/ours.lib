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
    index_1 ("100, 400");
    index_2 ("10, 200");
  }
  power_lut_template (passive_power_template_2) {
    variable_1 : input_transition_time;
    index_1 ("100, 400");
  }
  cell (sg13g2_dfrbp_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      internal_power () {
        when : "RESET_B & D & Q_N'";
        rise_power (passive_power_template_2) {
          values ("600, 800");
        }
        fall_power (passive_power_template_2) {
          values ("300, 660");
        }
      }
      internal_power () {
        when : "!D&RESET_B";
        rise_power (passive_power_template_2) {
          values ("1, 1");
        }
      }
      internal_power () {
        rise_power (passive_power_template_2) {
          values ("220, 300");
        }
        fall_power (passive_power_template_2) {
          values ("100, 500");
        }
      }
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_2x2) {
          values ("1100, 4000", "2000, 5500");
        }
        fall_power (power_template_2x2) {
          index_2 ("30, 100");
          values ("1, 2", "3, 4");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (power_template_2x2) {
          values ("100, 200", "300, 400");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
    cell_leakage_power : 0.155;
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 0.11;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 0.2;
    }
  }
}
