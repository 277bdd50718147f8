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
      capacitance : 0.00815971;
      rise_capacitance : 0.00816337;
      fall_capacitance : 0.00815605;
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
            "0.15865, 0.258606, 0.419746, 0.613792, 1.00187", \
            "0.183963, 0.279391, 0.440955, 0.635225, 1.02344", \
            "0.261321, 0.341026, 0.50153, 0.696013, 1.08442", \
            "0.421139, 0.496593, 0.655778, 0.850081, 1.23852", \
            "0.718096, 0.794167, 0.955686, 1.15227, 1.5421" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.110964, 0.121383, 0.298736, 0.572613, 1.12825", \
            "0.105837, 0.120332, 0.298643, 0.572617, 1.12826", \
            "0.0856555, 0.112952, 0.298244, 0.572606, 1.12826", \
            "0.0849825, 0.112569, 0.298147, 0.572584, 1.12827", \
            "0.0913291, 0.116122, 0.303559, 0.578165, 1.1315" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.583497, 0.630673, 0.765139, 0.931244, 1.26154", \
            "0.455085, 0.501479, 0.635433, 0.801161, 1.13123", \
            "0.469286, 0.515723, 0.649321, 0.81486, 1.14491", \
            "0.55267, 0.599097, 0.732549, 0.898049, 1.22812", \
            "0.74141, 0.788324, 0.922382, 1.08849, 1.41925" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0334636, 0.0739477, 0.239085, 0.459481, 0.902376", \
            "0.0338134, 0.0741522, 0.239115, 0.459487, 0.902386", \
            "0.0345364, 0.0742992, 0.239189, 0.459497, 0.902387", \
            "0.0344934, 0.0744452, 0.239188, 0.45951, 0.902395", \
            "0.035374, 0.0752375, 0.240239, 0.460983, 0.903361" \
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
            "0.0314337, 0.0306976, 0.030518, 0.0304786, 0.0304551", \
            "0.0318085, 0.0311065, 0.0310078, 0.0310025, 0.031", \
            "0.0355576, 0.0349802, 0.0349035, 0.0349303, 0.0349548", \
            "0.0495886, 0.0489529, 0.0487256, 0.0487298, 0.0487623", \
            "0.0778258, 0.077136, 0.0767824, 0.0767177, 0.0767202" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0513918, 0.0517089, 0.0520812, 0.0522237, 0.0522803", \
            "0.0303255, 0.0305213, 0.0308153, 0.0308915, 0.0309118", \
            "0.024243, 0.0244255, 0.0246545, 0.0247183, 0.0247313", \
            "0.0228559, 0.023035, 0.0232405, 0.0232904, 0.0233165", \
            "0.0229706, 0.0231273, 0.0233088, 0.0233612, 0.0233923" \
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
            "-0.00543696, -0.00543837, -0.00543737, -0.00543815, -0.00543732", \
            "-0.00663695, -0.00663674, -0.00663718, -0.00663702, -0.00663704", \
            "-0.00425823, -0.00425809, -0.00425811, -0.00425813, -0.00425815", \
            "0.00490426, 0.00490427, 0.00490415, 0.00490413, 0.0049041", \
            "0.0331069, 0.0331068, 0.0331068, 0.0331069, 0.0331068" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0606251, 0.0606137, 0.060635, 0.0606142, 0.0606143", \
            "0.0574023, 0.0574052, 0.0574215, 0.0574028, 0.0574053", \
            "0.0605042, 0.0604951, 0.0604952, 0.0605042, 0.0604936", \
            "0.0705798, 0.070576, 0.0705802, 0.0705762, 0.0705801", \
            "0.0994382, 0.0994389, 0.0994373, 0.0994373, 0.0994389" \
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
      capacitance : 0.00238604;
      rise_capacitance : 0.00238725;
      fall_capacitance : 0.00238483;
      max_transition : 1.5;
      level_shifter_data_pin : true;
      input_voltage_range (1.08, 1.32);
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      capacitance : 0.0342615;
      rise_capacitance : 0.0343788;
      fall_capacitance : 0.0341443;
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
            "0.653341, 0.748929, 1.01011, 1.32807, 1.95865", \
            "0.685865, 0.78147, 1.04266, 1.36062, 1.9912", \
            "0.76614, 0.861752, 1.12294, 1.4409, 2.07147", \
            "0.925795, 1.02136, 1.28252, 1.60047, 2.23104", \
            "1.21548, 1.31102, 1.57217, 1.8901, 2.52068" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0952898, 0.181723, 0.495655, 0.934971, 1.8268", \
            "0.0954808, 0.181811, 0.495684, 0.934978, 1.82681", \
            "0.0957721, 0.181955, 0.495708, 0.934988, 1.82681", \
            "0.095681, 0.181933, 0.495669, 0.93496, 1.8268", \
            "0.0955232, 0.181906, 0.495654, 0.934949, 1.82679" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "1.6775, 1.80749, 2.10422, 2.36848, 2.7847", \
            "1.70887, 1.83886, 2.1356, 2.39986, 2.81608", \
            "1.78631, 1.91632, 2.21307, 2.47733, 2.89355", \
            "1.93372, 2.06366, 2.36035, 2.6246, 3.04081", \
            "2.22117, 2.35103, 2.64761, 2.91182, 3.32802" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.199281, 0.297536, 0.512801, 0.725719, 1.11462", \
            "0.199398, 0.297595, 0.512822, 0.725749, 1.11464", \
            "0.199567, 0.297701, 0.512901, 0.725786, 1.11465", \
            "0.199503, 0.297696, 0.512874, 0.725784, 1.11467", \
            "0.199609, 0.297653, 0.51288, 0.725794, 1.11467" \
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
            "0.0243415, 0.0243415, 0.0243415, 0.0243415, 0.0243416", \
            "0.024273, 0.0242729, 0.024273, 0.0242731, 0.0242731", \
            "0.0242052, 0.0242053, 0.0242053, 0.0242053, 0.0242054", \
            "0.0242636, 0.0242636, 0.0242636, 0.0242636, 0.0242637", \
            "0.02496, 0.0249596, 0.0249596, 0.0249596, 0.0249596" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0281268, 0.0280947, 0.0280855, 0.0280855, 0.0280856", \
            "0.0280057, 0.0279822, 0.0279784, 0.0279749, 0.0279749", \
            "0.027868, 0.0278523, 0.0278479, 0.0278495, 0.0278483", \
            "0.0279504, 0.0279449, 0.0279441, 0.0279434, 0.027944", \
            "0.0287342, 0.0287341, 0.0287337, 0.0287337, 0.0287339" \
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
            "0.225888, 0.221513, 0.219737, 0.220586, 0.221693", \
            "0.225889, 0.221506, 0.219731, 0.220576, 0.221683", \
            "0.225779, 0.221391, 0.219618, 0.220466, 0.221573", \
            "0.225383, 0.221, 0.219241, 0.220085, 0.221193", \
            "0.22523, 0.220855, 0.219089, 0.219944, 0.221052" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.342085, 0.334476, 0.312281, 0.300223, 0.289599", \
            "0.343598, 0.334853, 0.312275, 0.300215, 0.289591", \
            "0.346062, 0.335357, 0.312134, 0.300071, 0.289445", \
            "0.347632, 0.334965, 0.311109, 0.299037, 0.288407", \
            "0.348642, 0.335011, 0.310835, 0.298745, 0.288109" \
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
            "0.453099, 0.548489, 0.809454, 1.12737, 1.75793", \
            "0.469851, 0.565223, 0.826192, 1.1441, 1.77467", \
            "0.478068, 0.573411, 0.833991, 1.15172, 1.78227", \
            "0.471658, 0.56942, 0.82911, 1.14543, 1.77517", \
            "0.399154, 0.503239, 0.769738, 1.08466, 1.71286" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0949233, 0.181172, 0.495268, 0.934755, 1.82671", \
            "0.0952015, 0.181309, 0.495306, 0.93477, 1.82671", \
            "0.0953069, 0.181271, 0.495341, 0.934759, 1.82671", \
            "0.101656, 0.187451, 0.49652, 0.934784, 1.82668", \
            "0.115115, 0.204685, 0.507052, 0.938716, 1.82811" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.624818, 0.723945, 0.954614, 1.16358, 1.50386", \
            "0.614908, 0.715913, 0.950802, 1.16287, 1.50519", \
            "0.665301, 0.767175, 1.0043, 1.21839, 1.56236", \
            "0.819577, 0.921482, 1.15865, 1.37305, 1.71752", \
            "1.27535, 1.3762, 1.61093, 1.82424, 2.16802" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.118267, 0.191733, 0.371007, 0.556798, 0.932311", \
            "0.12232, 0.197202, 0.378287, 0.563712, 0.93649", \
            "0.124156, 0.199744, 0.382398, 0.568222, 0.939605", \
            "0.124341, 0.200022, 0.382908, 0.569124, 0.940472", \
            "0.13031, 0.203883, 0.384394, 0.569584, 0.940533" \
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
            "0.00941516, 0.00941507, 0.00941527, 0.00941488, 0.00941527", \
            "0.00941635, 0.00941626, 0.00941611, 0.00941614, 0.00941614", \
            "0.00941326, 0.00941315, 0.00941312, 0.00941312, 0.00941312", \
            "0.00941497, 0.00941459, 0.00941457, 0.00941458, 0.00941464", \
            "0.00941354, 0.00941354, 0.00941354, 0.00941354, 0.00941355" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "-0.00902921, -0.00904173, -0.00904411, -0.00904562, -0.00904798", \
            "-0.00906016, -0.00905939, -0.00903942, -0.0090629, -0.00906513", \
            "-0.00903783, -0.00904866, -0.00905028, -0.0090411, -0.00905472", \
            "-0.00902381, -0.00902794, -0.00902458, -0.0090308, -0.00902851", \
            "-0.00894952, -0.0089455, -0.00894693, -0.00894827, -0.00894926" \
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
            "0.211758, 0.207452, 0.205796, 0.206686, 0.207803", \
            "0.211008, 0.206685, 0.205014, 0.205906, 0.207023", \
            "0.21285, 0.208513, 0.206614, 0.207386, 0.208503", \
            "0.228148, 0.222934, 0.219258, 0.219155, 0.219763", \
            "0.280608, 0.27358, 0.266542, 0.264374, 0.263452" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.378063, 0.37013, 0.361419, 0.358517, 0.355917", \
            "0.365686, 0.35739, 0.347986, 0.344768, 0.341973", \
            "0.365997, 0.357483, 0.347625, 0.344356, 0.341449", \
            "0.379867, 0.37132, 0.361284, 0.357931, 0.355082", \
            "0.439283, 0.42991, 0.417875, 0.413574, 0.410077" \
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
      capacitance : 0.00238486;
      rise_capacitance : 0.00238604;
      fall_capacitance : 0.00238369;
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
            "0.562975, 0.654051, 0.91047, 1.22785, 1.85836", \
            "0.59546, 0.68655, 0.942975, 1.26035, 1.89086", \
            "0.675779, 0.766874, 1.0233, 1.34067, 1.97118", \
            "0.829302, 0.920383, 1.17679, 1.49415, 2.12466", \
            "1.09551, 1.18655, 1.44293, 1.76029, 2.39079" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.087799, 0.171272, 0.489597, 0.932123, 1.82534", \
            "0.0879648, 0.171404, 0.489624, 0.932132, 1.82534", \
            "0.0884662, 0.171429, 0.489663, 0.932141, 1.82535", \
            "0.0883153, 0.171356, 0.48962, 0.932121, 1.82534", \
            "0.0883893, 0.171465, 0.48962, 0.932121, 1.82534" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "1.50616, 1.63052, 1.91455, 2.16846, 2.57106", \
            "1.53742, 1.66178, 1.94582, 2.19974, 2.60233", \
            "1.61469, 1.73905, 2.0231, 2.27702, 2.67962", \
            "1.75933, 1.88365, 2.16763, 2.42154, 2.82413", \
            "2.03495, 2.15912, 2.44299, 2.69686, 3.09944" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.187262, 0.280625, 0.488108, 0.696857, 1.08308", \
            "0.187404, 0.280692, 0.488138, 0.696885, 1.0831", \
            "0.187519, 0.280781, 0.488171, 0.696926, 1.08313", \
            "0.187466, 0.280829, 0.488199, 0.696935, 1.08312", \
            "0.187584, 0.280712, 0.488212, 0.696925, 1.08314" \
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
            "0.0199872, 0.0199872, 0.0199873, 0.0199873, 0.0199874", \
            "0.0199116, 0.0199115, 0.0199117, 0.0199117, 0.0199117", \
            "0.019836, 0.0198359, 0.0198361, 0.0198361, 0.0198362", \
            "0.0199296, 0.0199296, 0.0199296, 0.0199296, 0.0199297", \
            "0.0206766, 0.0206769, 0.0206769, 0.0206769, 0.0206769" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0233396, 0.0233143, 0.0233088, 0.0233088, 0.0233089", \
            "0.0232066, 0.0231892, 0.0231884, 0.0231849, 0.0231849", \
            "0.0230642, 0.0230531, 0.0230505, 0.023052, 0.0230515", \
            "0.0231802, 0.0231767, 0.0231767, 0.023176, 0.0231766", \
            "0.0240249, 0.0240251, 0.0240247, 0.0240247, 0.0240249" \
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
            "0.196333, 0.192964, 0.192874, 0.194277, 0.195666", \
            "0.196322, 0.192953, 0.192863, 0.194267, 0.195655", \
            "0.196188, 0.19282, 0.192736, 0.194147, 0.195525", \
            "0.195884, 0.192522, 0.192447, 0.193857, 0.195235", \
            "0.195904, 0.192537, 0.192442, 0.193856, 0.195235" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.315884, 0.305157, 0.283156, 0.272383, 0.263023", \
            "0.316588, 0.305293, 0.283142, 0.27237, 0.263009", \
            "0.317579, 0.305354, 0.282962, 0.272186, 0.262822", \
            "0.317686, 0.304614, 0.281999, 0.271217, 0.261849", \
            "0.318342, 0.304925, 0.282196, 0.2714, 0.262031" \
          );
        }
      }
    }
  }
}
