/* Written by char/characterise.tcl from the extracted netlists. Do not edit. */
library (irid_crossing_typ_1p20V_3p30V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (irid_crossing_typ_1p20V_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : irid_crossing_typ_1p20V_3p30V_25C;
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
    cell_leakage_power : 161.871;
    is_level_shifter : true;
    level_shifter_type : LH;
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 134.443;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 2.68612;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 183.374;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 3.23964;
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
      capacitance : 0.00247152;
      rise_capacitance : 0.00247299;
      fall_capacitance : 0.00247005;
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
            "0.303042, 0.353378, 0.513242, 0.715013, 1.11517", \
            "0.334704, 0.385085, 0.544934, 0.746698, 1.14684", \
            "0.411813, 0.462223, 0.622065, 0.823814, 1.22395", \
            "0.533273, 0.583673, 0.743473, 0.945213, 1.34535", \
            "0.725024, 0.775386, 0.935099, 1.13685, 1.53699" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0441444, 0.0935709, 0.304659, 0.58543, 1.14832", \
            "0.0445198, 0.0937922, 0.30467, 0.585439, 1.14832", \
            "0.0451178, 0.0939868, 0.304684, 0.585445, 1.14832", \
            "0.0449048, 0.0939803, 0.304671, 0.585437, 1.14832", \
            "0.0453253, 0.0939466, 0.304709, 0.585454, 1.14833" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.860949, 0.937208, 1.11217, 1.27029, 1.52418", \
            "0.890759, 0.967013, 1.142, 1.30012, 1.55401", \
            "0.962115, 1.03834, 1.21334, 1.37146, 1.62535", \
            "1.07987, 1.1561, 1.33097, 1.48908, 1.74296", \
            "1.2743, 1.35037, 1.52518, 1.68325, 1.93712" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.113405, 0.170972, 0.298921, 0.430302, 0.677185", \
            "0.113592, 0.171083, 0.298979, 0.430347, 0.677211", \
            "0.113788, 0.171295, 0.299094, 0.430355, 0.677234", \
            "0.113779, 0.171143, 0.299011, 0.430433, 0.677257", \
            "0.113823, 0.171188, 0.299109, 0.43037, 0.67724" \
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
            "0.0264414, 0.0264414, 0.0264415, 0.0264414, 0.0264415", \
            "0.0263263, 0.0263267, 0.0263255, 0.0263258, 0.0263259", \
            "0.0262726, 0.0262751, 0.0262746, 0.0262753, 0.0262756", \
            "0.0268904, 0.0268899, 0.0268901, 0.0268897, 0.0268895", \
            "0.0292097, 0.0292144, 0.029215, 0.0292168, 0.0292179" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0308879, 0.0308837, 0.0308837, 0.0308836, 0.0308837", \
            "0.0306663, 0.0306666, 0.0306706, 0.0306664, 0.0306664", \
            "0.0306588, 0.0306577, 0.0306564, 0.0306569, 0.0306634", \
            "0.0313759, 0.031375, 0.0313756, 0.0313747, 0.0313755", \
            "0.0341047, 0.0341051, 0.0341046, 0.0341045, 0.0341049" \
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
            "0.225671, 0.223846, 0.226659, 0.22924, 0.23132", \
            "0.225658, 0.223824, 0.226637, 0.2292, 0.23128", \
            "0.225337, 0.223537, 0.226377, 0.22896, 0.23103", \
            "0.225286, 0.223488, 0.226276, 0.22883, 0.2309", \
            "0.225829, 0.223997, 0.226656, 0.22924, 0.23135" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.389879, 0.372787, 0.343851, 0.330436, 0.31894", \
            "0.389802, 0.372715, 0.343779, 0.330359, 0.318866", \
            "0.389183, 0.372071, 0.343126, 0.329687, 0.318173", \
            "0.389079, 0.371934, 0.342945, 0.329509, 0.318004", \
            "0.392163, 0.374988, 0.345944, 0.332489, 0.320987" \
          );
        }
      }
    }
  }
}
