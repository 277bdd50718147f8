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
  cell (lsdn_x1) {
    area : 61.6896;
    cell_leakage_power : 590.087;
    is_level_shifter : true;
    level_shifter_type : HL;
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 386.5;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 52.8061;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 729.579;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 11.2882;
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
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      capacitance : 0.00815983;
      rise_capacitance : 0.00816417;
      fall_capacitance : 0.0081555;
      max_transition : 1.5;
      level_shifter_data_pin : true;
      input_voltage_range (3, 3.6);
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.18;
      output_voltage_range (1.08, 1.32);
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.158588, 0.258528, 0.41967, 0.613713, 1.00179", \
            "0.18415, 0.27965, 0.441192, 0.63547, 1.02369", \
            "0.261712, 0.34141, 0.501879, 0.696373, 1.08479", \
            "0.421664, 0.496964, 0.656138, 0.850441, 1.23889", \
            "0.718633, 0.794569, 0.95608, 1.15267, 1.5425" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.110934, 0.121392, 0.298779, 0.572632, 1.12827", \
            "0.106018, 0.120328, 0.298626, 0.572624, 1.12827", \
            "0.0854458, 0.11262, 0.298149, 0.572596, 1.12827", \
            "0.0846901, 0.112299, 0.29809, 0.572593, 1.12827", \
            "0.090986, 0.115691, 0.303506, 0.578156, 1.1315" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.583365, 0.630552, 0.765018, 0.931125, 1.26142", \
            "0.455154, 0.501532, 0.635504, 0.801233, 1.13131", \
            "0.469337, 0.515671, 0.649307, 0.81486, 1.14491", \
            "0.552654, 0.599003, 0.732501, 0.898008, 1.22809", \
            "0.741398, 0.788211, 0.922299, 1.08843, 1.41918" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0335446, 0.0740139, 0.239104, 0.459494, 0.902389", \
            "0.0335961, 0.0740353, 0.239127, 0.459499, 0.90239", \
            "0.0337005, 0.074039, 0.239122, 0.459502, 0.902391", \
            "0.0337995, 0.0741598, 0.239131, 0.459502, 0.902393", \
            "0.0345097, 0.0749056, 0.240177, 0.460967, 0.903355" \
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
            "0.0314243, 0.0306889, 0.0305083, 0.0304686, 0.0304481", \
            "0.0318516, 0.0311466, 0.0310474, 0.0310415, 0.031043", \
            "0.0356227, 0.0350437, 0.0349666, 0.0349933, 0.0350208", \
            "0.0496505, 0.0490197, 0.0487896, 0.0487928, 0.0488283", \
            "0.0778784, 0.0771893, 0.0768364, 0.0767707, 0.0767742" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0513704, 0.0516924, 0.052057, 0.0522068, 0.0522633", \
            "0.0303472, 0.0305427, 0.0308261, 0.0309125, 0.0309332", \
            "0.0242524, 0.0244408, 0.0246703, 0.0247289, 0.0247474", \
            "0.0228616, 0.0230448, 0.0232487, 0.023299, 0.0233248", \
            "0.0229664, 0.02313, 0.0233124, 0.0233655, 0.0233953" \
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
            "-0.00543346, -0.00543321, -0.00543301, -0.00543297, -0.00543295", \
            "-0.00663574, -0.00663584, -0.00663596, -0.00663598, -0.006636", \
            "-0.00426071, -0.00426073, -0.0042608, -0.00426082, -0.00426084", \
            "0.00490391, 0.0049039, 0.00490387, 0.00490387, 0.00490385", \
            "0.0331075, 0.0331075, 0.0331075, 0.0331075, 0.0331075" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0606007, 0.0606015, 0.0606021, 0.0606022, 0.0606023", \
            "0.0574302, 0.0574302, 0.0574303, 0.0574303, 0.0574303", \
            "0.0605031, 0.0605032, 0.0605032, 0.0605032, 0.0605032", \
            "0.0705756, 0.0705787, 0.0705783, 0.070576, 0.0705779", \
            "0.0994391, 0.0994388, 0.0994391, 0.0994382, 0.0994388" \
          );
        }
      }
    }
  }
  cell (lsup_en_x1) {
    area : 130.637;
    cell_leakage_power : 1066.95;
    is_level_shifter : true;
    level_shifter_type : LH;
    leakage_power () {
      when : "A&EN";
      related_pg_pin : VDD;
      value : 620.133;
    }
    leakage_power () {
      when : "A&EN";
      related_pg_pin : VDDH;
      value : 296.04;
    }
    leakage_power () {
      when : "A&!EN";
      related_pg_pin : VDD;
      value : 620.133;
    }
    leakage_power () {
      when : "A&!EN";
      related_pg_pin : VDDH;
      value : 169.634;
    }
    leakage_power () {
      when : "!A&EN";
      related_pg_pin : VDD;
      value : 1038.13;
    }
    leakage_power () {
      when : "!A&EN";
      related_pg_pin : VDDH;
      value : 327.671;
    }
    leakage_power () {
      when : "!A&!EN";
      related_pg_pin : VDD;
      value : 1038.13;
    }
    leakage_power () {
      when : "!A&!EN";
      related_pg_pin : VDDH;
      value : 157.919;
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
      capacitance : 0.0023862;
      rise_capacitance : 0.00238694;
      fall_capacitance : 0.00238546;
      max_transition : 1.5;
      level_shifter_data_pin : true;
      input_voltage_range (1.08, 1.32);
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      capacitance : 0.034268;
      rise_capacitance : 0.0343849;
      fall_capacitance : 0.0341511;
      max_transition : 1.5;
      level_shifter_enable_pin : true;
      input_voltage_range (3, 3.6);
    }
    pin (Y) {
      direction : output;
      function : "A & EN";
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
            "0.653336, 0.74893, 1.01012, 1.32807, 1.95866", \
            "0.685875, 0.781468, 1.04266, 1.36061, 1.99119", \
            "0.76608, 0.86166, 1.12284, 1.44079, 2.07138", \
            "0.925725, 1.02128, 1.28242, 1.60037, 2.23094", \
            "1.21539, 1.31093, 1.57205, 1.88999, 2.52057" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0953362, 0.181759, 0.495686, 0.934993, 1.82691", \
            "0.0953414, 0.181751, 0.495683, 0.934991, 1.82687", \
            "0.095366, 0.181736, 0.495663, 0.934982, 1.82686", \
            "0.0952906, 0.181668, 0.495619, 0.934956, 1.82685", \
            "0.0952453, 0.181641, 0.4956, 0.934946, 1.82685" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "1.67749, 1.80748, 2.10421, 2.36846, 2.78468", \
            "1.70891, 1.8389, 2.13558, 2.39988, 2.8161", \
            "1.78633, 1.91632, 2.21304, 2.47728, 2.89352", \
            "1.9337, 2.06363, 2.36031, 2.62455, 3.04077", \
            "2.22116, 2.351, 2.64754, 2.91175, 3.32795" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.199329, 0.29755, 0.512883, 0.725802, 1.11472", \
            "0.1993, 0.297565, 0.512891, 0.725848, 1.11476", \
            "0.199343, 0.297552, 0.512988, 0.72579, 1.11472", \
            "0.199312, 0.297571, 0.512881, 0.725879, 1.1147", \
            "0.199298, 0.297561, 0.512826, 0.725758, 1.11477" \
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
            "0.024344, 0.024344, 0.024344, 0.024344, 0.0243441", \
            "0.0242739, 0.0242738, 0.0242739, 0.0242739, 0.0242739", \
            "0.0241991, 0.0241992, 0.0241992, 0.0241992, 0.0241993", \
            "0.0242721, 0.0242721, 0.0242721, 0.024272, 0.0242721", \
            "0.0249587, 0.0249587, 0.0249587, 0.0249587, 0.0249587" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.028123, 0.0280982, 0.0280903, 0.02809, 0.02809", \
            "0.0280131, 0.027991, 0.0279855, 0.0279851, 0.0279849", \
            "0.0278684, 0.0278546, 0.0278517, 0.0278513, 0.0278513", \
            "0.0279487, 0.0279453, 0.0279437, 0.0279429, 0.0279433", \
            "0.0287343, 0.0287341, 0.0287336, 0.0287336, 0.0287334" \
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
            "0.22585, 0.22149, 0.219738, 0.220586, 0.221683", \
            "0.225844, 0.221474, 0.219733, 0.220586, 0.221673", \
            "0.225744, 0.22137, 0.219618, 0.220466, 0.221563", \
            "0.225345, 0.220984, 0.219234, 0.220095, 0.221203", \
            "0.22523, 0.220848, 0.219087, 0.219944, 0.221062" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.343232, 0.334532, 0.31222, 0.300206, 0.289607", \
            "0.344, 0.335157, 0.312193, 0.300205, 0.289599", \
            "0.346328, 0.335474, 0.31206, 0.300057, 0.289449", \
            "0.347731, 0.334894, 0.311054, 0.299031, 0.288412", \
            "0.348545, 0.334935, 0.31081, 0.29874, 0.28811" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.453067, 0.548467, 0.809423, 1.12734, 1.7579", \
            "0.46984, 0.565208, 0.826172, 1.14409, 1.77465", \
            "0.478062, 0.573353, 0.833923, 1.15165, 1.78221", \
            "0.471659, 0.569382, 0.829041, 1.14538, 1.77512", \
            "0.399174, 0.503214, 0.769681, 1.08461, 1.71282" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0949783, 0.181224, 0.495299, 0.934777, 1.82677", \
            "0.095025, 0.181251, 0.495307, 0.934779, 1.82679", \
            "0.0949199, 0.181144, 0.495297, 0.934756, 1.82675", \
            "0.101244, 0.187206, 0.496484, 0.93479, 1.82672", \
            "0.114748, 0.204492, 0.506982, 0.938722, 1.82812" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.624807, 0.723955, 0.954639, 1.16361, 1.5039", \
            "0.614969, 0.715951, 0.950823, 1.16288, 1.50519", \
            "0.665347, 0.767218, 1.00431, 1.21839, 1.56234", \
            "0.819638, 0.9215, 1.15864, 1.37303, 1.71749", \
            "1.27534, 1.37619, 1.61091, 1.82421, 2.16798" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.118371, 0.191784, 0.371061, 0.556845, 0.932346", \
            "0.122228, 0.197146, 0.378232, 0.563686, 0.93648", \
            "0.123906, 0.199626, 0.382303, 0.568189, 0.939597", \
            "0.123957, 0.199803, 0.38284, 0.569064, 0.940445", \
            "0.129945, 0.203717, 0.384316, 0.569511, 0.940504" \
          );
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDD;
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.00941689, 0.00941751, 0.00941831, 0.00941701, 0.0094181", \
            "0.00941256, 0.0094125, 0.0094125, 0.00941249, 0.00941249", \
            "0.00941257, 0.00941254, 0.00941252, 0.00941252, 0.00941252", \
            "0.00941372, 0.0094137, 0.00941368, 0.00941367, 0.00941367", \
            "0.00941383, 0.00941381, 0.00941381, 0.0094138, 0.0094138" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "-0.00904572, -0.00904569, -0.00904752, -0.00904937, -0.00905169", \
            "-0.00904136, -0.00904146, -0.00904322, -0.00904503, -0.0090473", \
            "-0.00905031, -0.00904994, -0.00905148, -0.00905325, -0.00905549", \
            "-0.00902813, -0.00902304, -0.00902441, -0.00903034, -0.00902844", \
            "-0.00894744, -0.00894548, -0.00894492, -0.00894652, -0.00894917" \
          );
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDDH;
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.211743, 0.207442, 0.205798, 0.206696, 0.207803", \
            "0.210986, 0.206663, 0.205011, 0.205906, 0.207023", \
            "0.212831, 0.2085, 0.206609, 0.207386, 0.208503", \
            "0.22815, 0.222931, 0.219258, 0.219155, 0.219773", \
            "0.280607, 0.273579, 0.266542, 0.264374, 0.263462" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.378019, 0.370122, 0.361407, 0.358505, 0.355903", \
            "0.365751, 0.357455, 0.348003, 0.344836, 0.342041", \
            "0.365974, 0.357486, 0.347631, 0.344336, 0.341457", \
            "0.379858, 0.371333, 0.361285, 0.357933, 0.355083", \
            "0.439287, 0.429909, 0.417879, 0.413575, 0.410075" \
          );
        }
      }
    }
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
      capacitance : 0.00238506;
      rise_capacitance : 0.0023858;
      fall_capacitance : 0.00238432;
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
            "0.562974, 0.654055, 0.910478, 1.22785, 1.85837", \
            "0.595461, 0.686542, 0.942965, 1.26034, 1.89085", \
            "0.675682, 0.766756, 1.02317, 1.34054, 1.97105", \
            "0.829216, 0.920259, 1.17665, 1.49402, 2.12453", \
            "1.09541, 1.18644, 1.4428, 1.76017, 2.39068" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.087921, 0.171305, 0.489631, 0.932144, 1.82541", \
            "0.0878371, 0.171314, 0.489619, 0.932141, 1.82543", \
            "0.0878442, 0.171299, 0.489603, 0.932134, 1.82539", \
            "0.0877927, 0.171233, 0.489572, 0.93212, 1.82541", \
            "0.0878547, 0.171223, 0.489583, 0.932119, 1.82537" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "1.50613, 1.6305, 1.91452, 2.16844, 2.57104", \
            "1.53746, 1.66183, 1.94585, 2.19976, 2.60236", \
            "1.6147, 1.73906, 2.02308, 2.27699, 2.67959", \
            "1.75933, 1.88362, 2.16758, 2.42149, 2.82408", \
            "2.03489, 2.15909, 2.44293, 2.69679, 3.09937" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.187288, 0.280657, 0.488197, 0.696945, 1.08322", \
            "0.187327, 0.280639, 0.488222, 0.696981, 1.08318", \
            "0.187284, 0.28066, 0.488189, 0.696926, 1.08317", \
            "0.187318, 0.280636, 0.488138, 0.69694, 1.08315", \
            "0.187282, 0.280644, 0.48814, 0.696899, 1.08323" \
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
            "0.0199902, 0.0199903, 0.0199903, 0.0199903, 0.0199904", \
            "0.0199116, 0.0199115, 0.0199116, 0.0199117, 0.0199117", \
            "0.0198251, 0.0198251, 0.0198252, 0.0198252, 0.0198253", \
            "0.0199212, 0.0199211, 0.0199211, 0.0199211, 0.0199212", \
            "0.0206765, 0.0206765, 0.0206765, 0.0206765, 0.0206764" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.023338, 0.0233198, 0.0233137, 0.0233134, 0.0233134", \
            "0.0232149, 0.0231989, 0.0231951, 0.0231946, 0.0231944", \
            "0.0230667, 0.0230573, 0.0230548, 0.0230544, 0.0230543", \
            "0.0231774, 0.0231757, 0.0231744, 0.0231736, 0.023174", \
            "0.0240251, 0.0240249, 0.0240245, 0.0240245, 0.0240243" \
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
            "0.196325, 0.192961, 0.192875, 0.194287, 0.195666", \
            "0.196312, 0.192949, 0.192867, 0.194277, 0.195655", \
            "0.196179, 0.192818, 0.192736, 0.194147, 0.195525", \
            "0.195877, 0.192521, 0.192448, 0.193867, 0.195245", \
            "0.195897, 0.192534, 0.192439, 0.193856, 0.195245" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.316359, 0.30506, 0.283115, 0.272375, 0.263028", \
            "0.316749, 0.305305, 0.28309, 0.272368, 0.263017", \
            "0.3176, 0.305289, 0.282919, 0.272186, 0.262832", \
            "0.317625, 0.304514, 0.281965, 0.271215, 0.261852", \
            "0.318272, 0.304876, 0.282184, 0.271398, 0.262031" \
          );
        }
      }
    }
  }
}
