/* Made-up numbers in the layout of the kit's Liberty, for the kit_power tests. */
library (reference_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  power_lut_template (power_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.01, 0.05, 0.2");
  }
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.4");
  }
  cell (sg13g2_dfrbp_2) {
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    leakage_power () {
      value : 900;
      when : "!CLK&!D&RESET_B&!Q*Q_N";
    }
    leakage_power () {
      value : 950;
      when : "CLK&D&RESET_B&Q&!Q_N";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
    pin (CLK) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
  cell (sg13g2_dfrbp_1) {
    /* a stray } in a comment */
    cell_leakage_power : 150;
    leakage_power () {
      value : 100;
      when : "!CLK&!D&RESET_B&!Q*Q_N";
    }
    leakage_power () {
      value : 200;
      when : "CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 300;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x3) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.05, 0.2");
          values ( \
            "1.0, 2.0, 4.0", \
            "2.0, 3.0, 5.0" \
          );
        }
        fall_power (power_2x3) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.05, 0.2");
          values ( \
            "1.5, 2.5, 4.5", \
            "2.5, 3.5, 5.5" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (power_2x3) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.05, 0.2");
          values ( \
            "0.8, 1.6, 3.2", \
            "1.2, 2.0, 3.6" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      internal_power () {
        when : "(D * RESET_B * Q * !Q_N)";
        rise_power (passive_2) {
          index_1 ("0.1, 0.4");
          values ("0.5, 0.8");
        }
        fall_power (passive_2) {
          index_1 ("0.1, 0.4");
          values ("0, 0.6");
        }
      }
      internal_power () {
        rise_power (passive_2) {
          values ("0.2, 0.3");
        }
        fall_power (passive_2) {
          values ("0.1, 0.4");
        }
      }
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
  }
  cell (sg13g2_dlhq_1) {
    pin (D) {
      direction : "input";
    }
  }
}
