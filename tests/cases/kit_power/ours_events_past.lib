library (plovt_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  power_lut_template (power_template_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.01, 0.05, 0.2");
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
        rise_power (power_template_2x3) {
          values ("1.68012, 3.08022, 5.88042", "3.22023, 4.62033, 7.42053");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 140.01;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 340;
    }
  }
}
