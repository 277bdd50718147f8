library (flat_enable) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
    index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
  }
  cell (lsup_en_x1) {
    pin (A) {
      direction : input;
    }
    pin (EN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(A&EN)";
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          values ( \
            "0.4, 0.4, 0.4, 0.4, 0.4", \
            "0.4, 0.4, 0.4, 0.4, 0.4", \
            "0.4, 0.4, 0.4, 0.4, 0.4", \
            "0.4, 0.4, 0.4, 0.4, 0.4", \
            "0.4, 0.4, 0.4, 0.4, 0.4" \
          );
        }
        cell_fall (delay_template_5x5) {
          values ( \
            "0.8, 0.8, 0.8, 0.8, 0.8", \
            "0.8, 0.8, 0.8, 0.8, 0.8", \
            "0.8, 0.8, 0.8, 0.8, 0.8", \
            "0.8, 0.8, 0.8, 0.8, 0.8", \
            "0.8, 0.8, 0.8, 0.8, 0.8" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          values ( \
            "0.2, 0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2, 0.2", \
            "0.2, 0.2, 0.2, 0.2, 0.2" \
          );
        }
        cell_fall (delay_template_5x5) {
          values ( \
            "1.0, 1.0, 1.0, 1.0, 1.0", \
            "1.0, 1.0, 1.0, 1.0, 1.0", \
            "1.0, 1.0, 1.0, 1.0, 1.0", \
            "1.0, 1.0, 1.0, 1.0, 1.0", \
            "1.0, 1.0, 1.0, 1.0, 1.0" \
          );
        }
      }
    }
  }
}
