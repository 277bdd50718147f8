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
    index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
    index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
  }
  power_lut_template (energy_template_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
    index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
  }
  cell (lsup_x1) {
    area : 90.72;
    cell_leakage_power : 539.63;
    is_level_shifter : true;
    level_shifter_type : LH;
    leakage_power () {
      when : "A";
      value : 669.173;
    }
    leakage_power () {
      when : "!A";
      value : 410.087;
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
      capacitance : 0.0162416;
      rise_capacitance : 0.0162551;
      fall_capacitance : 0.016228;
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
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.349027, 0.439607, 0.696171, 1.01454, 1.64571", \
            "0.38154, 0.472117, 0.728659, 1.04703, 1.6782", \
            "0.475684, 0.566129, 0.822366, 1.14064, 1.77184", \
            "0.677427, 0.76746, 1.02252, 1.34028, 1.97147", \
            "1.20846, 1.3002, 1.55011, 1.86413, 2.49293" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0843492, 0.167759, 0.488906, 0.932332, 1.82483", \
            "0.0845192, 0.167774, 0.488894, 0.932323, 1.82483", \
            "0.0846872, 0.167611, 0.488785, 0.932237, 1.82479", \
            "0.0842356, 0.16703, 0.488485, 0.932038, 1.82471", \
            "0.0948542, 0.17513, 0.489189, 0.93181, 1.82462" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "1.39043, 1.51554, 1.79929, 2.05272, 2.45459", \
            "1.40524, 1.5303, 1.81402, 2.06743, 2.46929", \
            "1.46836, 1.5934, 1.87706, 2.13044, 2.53228", \
            "1.58544, 1.7104, 1.99409, 2.24745, 2.64928", \
            "1.7839, 1.90885, 2.19249, 2.44585, 2.84768" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.183559, 0.277699, 0.485114, 0.693572, 1.07956", \
            "0.18369, 0.277781, 0.485162, 0.693619, 1.07959", \
            "0.183838, 0.277882, 0.485217, 0.693658, 1.07962", \
            "0.183804, 0.277846, 0.48522, 0.693669, 1.07964", \
            "0.183817, 0.277818, 0.48523, 0.693702, 1.07964" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.195958, 0.192564, 0.192408, 0.193731, 0.194995", \
            "0.195444, 0.192053, 0.191897, 0.193221, 0.194495", \
            "0.19435, 0.190976, 0.190733, 0.19203, 0.193344", \
            "0.195898, 0.192521, 0.191733, 0.192769, 0.194093", \
            "0.221197, 0.215891, 0.210812, 0.209517, 0.209321" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.330032, 0.3185, 0.296369, 0.285786, 0.276751", \
            "0.327946, 0.316006, 0.293782, 0.283161, 0.2741", \
            "0.326297, 0.313624, 0.29118, 0.280569, 0.271481", \
            "0.327234, 0.313961, 0.29137, 0.280733, 0.271655", \
            "0.330682, 0.31719, 0.294521, 0.283875, 0.27479" \
          );
        }
      }
    }
  }
}
