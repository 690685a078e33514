/* Made-up numbers in the layout of the kit's Liberty, an integrated clock gate. */
library (reference_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.01, 0.1");
  }
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.4");
  }
  cell (sg13g2_slgcp_1) {
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    leakage_power () {
      value : 400;
      when : "!CLK&GATE&SCE&!GCLK";
    }
    leakage_power () {
      value : 500;
      when : "!GATE&SCE&!GCLK";
    }
    leakage_power () {
      value : 300;
      when : "CLK&GATE&!SCE&GCLK";
    }
    statetable ("CLK GATE SCE", "int_GATE") {
      table : "L L L : - : L,\
               L L H : - : H,\
               L H L : - : H,\
               L H H : - : H,\
               H - - : - : N";
    }
    pin (int_GATE) {
      direction : "internal";
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : "output";
      state_function : "CLK * int_GATE";
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) {
          values ( \
            "1.0, 1.2", \
            "1.4, 1.6" \
          );
        }
        fall_power (power_2x2) {
          values ( \
            "0.8, 1.0", \
            "1.2, 1.4" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      internal_power () {
        rise_power (passive_2) {
          values ("0.2, 0.5");
        }
        fall_power (passive_2) {
          values ("0.1, 0.4");
        }
      }
    }
    pin (GATE) {
      direction : "input";
      internal_power () {
        when : "!CLK";
        rise_power (passive_2) {
          values ("0.3, 0.6");
        }
        fall_power (passive_2) {
          values ("0.2, 0.4");
        }
      }
      internal_power () {
        rise_power (passive_2) {
          values ("0.3, 0.6");
        }
        fall_power (passive_2) {
          values ("0.2, 0.4");
        }
      }
    }
    pin (SCE) {
      direction : "input";
    }
  }
}
