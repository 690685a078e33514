/* Made-up numbers in the layout of the kit's Liberty, a latch whose D-to-Q energy is split between D and Q. */
library (reference_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  power_lut_template (power_3x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.01, 0.1");
  }
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.4");
  }
  cell (sg13g2_dlhq_1) {
    leakage_power () {
      value : 50;
      when : "!D&GATE&!Q";
    }
    pin (D) {
      direction : "input";
      internal_power () {
        when : "(!GATE * !Q)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_2) {
          values ("0.05, 0.07");
        }
      }
      internal_power () {
        rise_power (passive_2) {
          values ("0.3, 0.6");
        }
        fall_power (passive_2) {
          values ("0.2, 0.5");
        }
      }
    }
    pin (GATE) {
      direction : "input";
      clock : true;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      internal_power () {
        related_pin : "D";
        rise_power (power_3x2) {
          values ( \
            "0.5, 0.9", \
            "0.6, 1.0", \
            "0.8, 1.2" \
          );
        }
        fall_power (power_3x2) {
          values ( \
            "0.4, 0.8", \
            "0.5, 0.9", \
            "0.7, 1.1" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      enable : "GATE";
      data_in : "D";
    }
  }
}
