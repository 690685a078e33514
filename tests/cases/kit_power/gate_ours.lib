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
    index_2 ("10, 100");
  }
  power_lut_template (passive_power_template_2) {
    variable_1 : input_transition_time;
    index_1 ("100, 400");
  }
  cell (sg13g2_slgcp_1) {
    leakage_power () {
      when : "!CLK&GATE&SCE";
      value : 0.44;
    }
    leakage_power () {
      when : "!CLK&!GATE&SCE";
      value : 0.5;
    }
    leakage_power () {
      when : "CLK&GATE&!SCE&GCLK";
      value : 0.3;
    }
    statetable ("CLK GATE SCE", "int_GATE") {
      table : "L L L : - : L,\
               L L H : - : H,\
               L H L : - : H,\
               L H H : - : H,\
               H - - : - : N";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      internal_power () {
        when : "!GATE&!SCE&!GCLK";
        rise_power (passive_power_template_2) {
          values ("100, 200");
        }
        fall_power (passive_power_template_2) {
          values ("150, 300");
        }
      }
    }
    pin (GATE) {
      direction : input;
      internal_power () {
        when : "!CLK";
        rise_power (passive_power_template_2) {
          values ("330, 660");
        }
        fall_power (passive_power_template_2) {
          values ("200, 400");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_power_template_2) {
          values ("50, 60");
        }
      }
    }
    pin (SCE) {
      direction : input;
    }
    pin (GCLK) {
      direction : output;
      state_function : "CLK & int_GATE";
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_2x2) {
          values ("1100, 1300", "1500, 1700");
        }
        fall_power (power_template_2x2) {
          values ("900, 1000", "1300, 1500");
        }
      }
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
  }
}
