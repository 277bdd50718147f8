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
    cell_leakage_power : 60.9607;
    is_level_shifter : true;
    level_shifter_type : LH;
    leakage_power () {
      when : "A";
      value : 81.2005;
    }
    leakage_power () {
      when : "!A";
      value : 40.7209;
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
      capacitance : 0.0171293;
      rise_capacitance : 0.0171424;
      fall_capacitance : 0.0171163;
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
            "0.169887, 0.219542, 0.379706, 0.581733, 0.981931", \
            "0.200712, 0.250375, 0.410453, 0.612471, 1.01268", \
            "0.291717, 0.341155, 0.500404, 0.702214, 1.10253", \
            "0.480883, 0.531043, 0.686714, 0.886902, 1.28654", \
            "0.878586, 0.940812, 1.09991, 1.29605, 1.69214" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0431829, 0.092417, 0.304756, 0.585613, 1.14838", \
            "0.0435599, 0.0926141, 0.304752, 0.585602, 1.14838", \
            "0.0438601, 0.0927162, 0.304642, 0.585516, 1.14835", \
            "0.0487161, 0.0959357, 0.304566, 0.585396, 1.14831", \
            "0.0692494, 0.12174, 0.310557, 0.586126, 1.14842" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.798707, 0.875126, 1.05032, 1.20866, 1.46286", \
            "0.813747, 0.890092, 1.06521, 1.22353, 1.47771", \
            "0.871749, 0.948045, 1.1232, 1.28149, 1.53565", \
            "0.957073, 1.03338, 1.20848, 1.36678, 1.62094", \
            "1.08502, 1.16168, 1.33767, 1.49626, 1.7506" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.113607, 0.171318, 0.29945, 0.43091, 0.677824", \
            "0.113808, 0.171431, 0.299525, 0.430975, 0.677859", \
            "0.11401, 0.17163, 0.299628, 0.430995, 0.677886", \
            "0.114097, 0.171552, 0.299628, 0.43106, 0.67792", \
            "0.115243, 0.173269, 0.301358, 0.432264, 0.678618" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.22761, 0.226144, 0.229612, 0.232329, 0.234419", \
            "0.226984, 0.225504, 0.228882, 0.231599, 0.233709", \
            "0.227601, 0.225968, 0.228395, 0.230949, 0.233219", \
            "0.245875, 0.241823, 0.239558, 0.240229, 0.241679", \
            "0.307825, 0.298476, 0.287734, 0.283159, 0.280338" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.411319, 0.394205, 0.365164, 0.351695, 0.340187", \
            "0.406619, 0.389449, 0.360394, 0.346859, 0.335307", \
            "0.404827, 0.387636, 0.358534, 0.34501, 0.333429", \
            "0.407418, 0.390229, 0.361119, 0.347564, 0.335997", \
            "0.415226, 0.397903, 0.368393, 0.354592, 0.342789" \
          );
        }
      }
    }
  }
}
