/* Written by char/characterise.tcl from the extracted netlists. Do not edit. */
library (irid_crossing_slow_1p08V_3p00V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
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
  default_max_transition : 1.5;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VDDH, 3);
  voltage_map (VSS, 0);
  operating_conditions (irid_crossing_slow_1p08V_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : irid_crossing_slow_1p08V_3p00V_125C;
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
    index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
  }
  power_lut_template (energy_template_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
    index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
  }
  cell (lsup_x1) {
    area : 94.3488;
    cell_leakage_power : 1065.31;
    is_level_shifter : true;
    level_shifter_type : LH;
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 620.133;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 194.178;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 1038.13;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 278.173;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
      std_cell_main_rail : true;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDD;
      capacitance : 0.00238288;
      rise_capacitance : 0.0023841;
      fall_capacitance : 0.00238167;
      max_transition : 1.5;
      level_shifter_data_pin : true;
      input_voltage_range (1.08, 1.32);
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      max_capacitance : 0.18;
      output_voltage_range (3, 3.6);
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.563874, 0.655449, 0.912456, 1.23039, 1.86138", \
            "0.59637, 0.687951, 0.944967, 1.26289, 1.89388", \
            "0.676656, 0.768257, 1.02528, 1.34319, 1.97418", \
            "0.831097, 0.922687, 1.17969, 1.4976, 2.12858", \
            "1.10125, 1.19283, 1.44979, 1.7677, 2.39868" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0857394, 0.16977, 0.489173, 0.932034, 1.82469", \
            "0.085953, 0.169871, 0.489203, 0.932039, 1.8247", \
            "0.0863342, 0.169878, 0.489228, 0.932046, 1.8247", \
            "0.0862096, 0.169989, 0.48916, 0.932021, 1.82469", \
            "0.0862117, 0.169989, 0.489158, 0.93202, 1.82469" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "1.49843, 1.62328, 1.90658, 2.15963, 2.56097", \
            "1.5297, 1.65455, 1.93786, 2.19091, 2.59225", \
            "1.60696, 1.73184, 2.01515, 2.26819, 2.66954", \
            "1.7523, 1.8771, 2.16037, 2.4134, 2.81474", \
            "2.03204, 2.15676, 2.4399, 2.6929, 3.09423" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.183243, 0.277136, 0.48423, 0.692534, 1.07845", \
            "0.183353, 0.277202, 0.484266, 0.692557, 1.07846", \
            "0.183568, 0.277335, 0.484323, 0.692586, 1.07849", \
            "0.183486, 0.277255, 0.484324, 0.692612, 1.07848", \
            "0.183478, 0.277266, 0.484332, 0.692619, 1.07849" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0204653, 0.0204654, 0.0204654, 0.0204654, 0.0204655", \
            "0.0203908, 0.0203908, 0.0203908, 0.0203909, 0.0203909", \
            "0.0203114, 0.0203115, 0.0203118, 0.0203118, 0.0203118", \
            "0.0203874, 0.0203875, 0.0203874, 0.0203874, 0.0203875", \
            "0.0211197, 0.02112, 0.02112, 0.02112, 0.0211199" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0239756, 0.023955, 0.0239506, 0.0239506, 0.0239507", \
            "0.0238439, 0.0238302, 0.0238303, 0.0238269, 0.0238269", \
            "0.0236879, 0.0236786, 0.0236769, 0.0236786, 0.0236761", \
            "0.0237835, 0.0237807, 0.0237808, 0.0237801, 0.0237808", \
            "0.0246156, 0.0246157, 0.0246153, 0.0246154, 0.0246156" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.194411, 0.190846, 0.190343, 0.191527, 0.192746", \
            "0.194402, 0.190837, 0.190335, 0.191517, 0.192735", \
            "0.194282, 0.190719, 0.190221, 0.191407, 0.192625", \
            "0.194016, 0.190457, 0.189968, 0.191157, 0.192375", \
            "0.194083, 0.190516, 0.190003, 0.191186, 0.192415" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.312994, 0.302007, 0.280081, 0.269544, 0.260523", \
            "0.313649, 0.302131, 0.280069, 0.26953, 0.260509", \
            "0.31456, 0.302177, 0.279895, 0.269357, 0.260334", \
            "0.314573, 0.301413, 0.278931, 0.268384, 0.259357", \
            "0.315182, 0.301709, 0.279127, 0.268566, 0.259537" \
          );
        }
      }
    }
  }
}
