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
  cell (lsdn_x1) {
    area : 61.6896;
    cell_leakage_power : 100.214;
    is_level_shifter : true;
    level_shifter_type : HL;
    leakage_power () {
      when : "A";
      related_pg_pin : VDD;
      value : 79.4857;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 0.346897;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 120.519;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 0.0763928;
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
      capacitance : 0.00904668;
      rise_capacitance : 0.00905198;
      fall_capacitance : 0.00904138;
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
            "0.075588, 0.135885, 0.238703, 0.362588, 0.610267", \
            "0.102267, 0.156342, 0.259133, 0.383201, 0.631011", \
            "0.161389, 0.210744, 0.312305, 0.436319, 0.684147", \
            "0.253504, 0.299678, 0.402424, 0.528318, 0.776102", \
            "0.413366, 0.459655, 0.561723, 0.686217, 0.935825" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0499908, 0.0754044, 0.192413, 0.369845, 0.729364", \
            "0.0476681, 0.0729413, 0.192264, 0.369852, 0.729375", \
            "0.0571571, 0.0728133, 0.192193, 0.36987, 0.729387", \
            "0.0514341, 0.0728964, 0.196233, 0.372995, 0.730455", \
            "0.0541316, 0.0741713, 0.195391, 0.37355, 0.734712" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.316119, 0.344929, 0.425912, 0.525207, 0.722568", \
            "0.264084, 0.292507, 0.37299, 0.472021, 0.669321", \
            "0.308898, 0.337486, 0.417783, 0.516749, 0.714056", \
            "0.390899, 0.419665, 0.500328, 0.599385, 0.796721", \
            "0.59951, 0.629605, 0.712473, 0.812537, 1.01044" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0203624, 0.0450186, 0.144358, 0.277076, 0.54405", \
            "0.0212243, 0.0452514, 0.144419, 0.277088, 0.544067", \
            "0.0223154, 0.0457028, 0.144504, 0.277149, 0.54408", \
            "0.022515, 0.0460306, 0.144992, 0.27738, 0.544072", \
            "0.0237863, 0.0480153, 0.14758, 0.279321, 0.545572" \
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
            "0.0312175, 0.0305554, 0.0304177, 0.0303849, 0.0303652", \
            "0.03285, 0.0322161, 0.0322002, 0.0322239, 0.0322402", \
            "0.0419961, 0.0411065, 0.0409042, 0.0409208, 0.0409511", \
            "0.061024, 0.0601496, 0.0596721, 0.0596047, 0.059613", \
            "0.101021, 0.100121, 0.0995458, 0.0993865, 0.0993288" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0515533, 0.0519223, 0.0524122, 0.0525757, 0.0526061", \
            "0.0308748, 0.0311318, 0.0314775, 0.0315422, 0.0315556", \
            "0.0279829, 0.0282318, 0.0285102, 0.0285794, 0.0285937", \
            "0.0262279, 0.0264128, 0.0266573, 0.0267177, 0.026753", \
            "0.0305958, 0.0307481, 0.0309759, 0.0310461, 0.0310893" \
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
            "-0.0101884, -0.0101883, -0.0101928, -0.0101904, -0.0101927", \
            "-0.0105997, -0.0106001, -0.0106001, -0.0106002, -0.0106002", \
            "-0.0027868, -0.00278546, -0.0027858, -0.0027859, -0.00278595", \
            "0.0192818, 0.0192831, 0.0192834, 0.0192835, 0.0192835", \
            "0.0819996, 0.0819997, 0.0819999, 0.0819999, 0.0819999" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.075968, 0.0759357, 0.0759357, 0.075936, 0.0759361", \
            "0.0737704, 0.0737749, 0.0738156, 0.0737728, 0.073775", \
            "0.083311, 0.0832926, 0.0832927, 0.0833136, 0.0832904", \
            "0.106588, 0.106572, 0.106582, 0.106573, 0.106582", \
            "0.170126, 0.170123, 0.17012, 0.17012, 0.170124" \
          );
        }
      }
    }
  }
  cell (lsup_en_x1) {
    area : 130.637;
    cell_leakage_power : 161.383;
    is_level_shifter : true;
    level_shifter_type : LH;
    leakage_power () {
      when : "A&EN";
      related_pg_pin : VDD;
      value : 134.443;
    }
    leakage_power () {
      when : "A&EN";
      related_pg_pin : VDDH;
      value : 3.80773;
    }
    leakage_power () {
      when : "A&!EN";
      related_pg_pin : VDD;
      value : 134.443;
    }
    leakage_power () {
      when : "A&!EN";
      related_pg_pin : VDDH;
      value : 1.0724;
    }
    leakage_power () {
      when : "!A&EN";
      related_pg_pin : VDD;
      value : 183.374;
    }
    leakage_power () {
      when : "!A&EN";
      related_pg_pin : VDDH;
      value : 4.01483;
    }
    leakage_power () {
      when : "!A&!EN";
      related_pg_pin : VDD;
      value : 183.373;
    }
    leakage_power () {
      when : "!A&!EN";
      related_pg_pin : VDDH;
      value : 1.00541;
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
      capacitance : 0.00246863;
      rise_capacitance : 0.00246985;
      fall_capacitance : 0.00246741;
      max_transition : 1.5;
      level_shifter_data_pin : true;
      input_voltage_range (1.08, 1.32);
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      capacitance : 0.036794;
      rise_capacitance : 0.0369307;
      fall_capacitance : 0.0366572;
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
            "0.356051, 0.409583, 0.571257, 0.773686, 1.17418", \
            "0.387718, 0.441288, 0.602959, 0.805385, 1.20587", \
            "0.465563, 0.519132, 0.6808, 0.883201, 1.28368", \
            "0.596897, 0.650449, 0.812097, 1.01449, 1.41497", \
            "0.807671, 0.861231, 1.02282, 1.22521, 1.62569" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0482305, 0.0993968, 0.307478, 0.587287, 1.14928", \
            "0.0485795, 0.0996261, 0.307505, 0.587292, 1.14929", \
            "0.0493574, 0.0998329, 0.307503, 0.587297, 1.14928", \
            "0.0493859, 0.0998333, 0.307481, 0.587279, 1.14927", \
            "0.0493215, 0.0998223, 0.307507, 0.587292, 1.14928" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.962304, 1.04219, 1.22499, 1.38937, 1.65146", \
            "0.99217, 1.07207, 1.25489, 1.41928, 1.68136", \
            "1.06436, 1.14425, 1.32705, 1.49144, 1.75353", \
            "1.18548, 1.26531, 1.44801, 1.61238, 1.87446", \
            "1.3908, 1.47061, 1.65327, 1.8176, 2.07966" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.120528, 0.181366, 0.314038, 0.447694, 0.695743", \
            "0.120755, 0.18148, 0.314113, 0.447747, 0.695766", \
            "0.120931, 0.181664, 0.314174, 0.447796, 0.69581", \
            "0.120977, 0.181653, 0.314176, 0.447811, 0.695813", \
            "0.121015, 0.181558, 0.314204, 0.447799, 0.695813" \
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
            "0.0324339, 0.0324339, 0.0324339, 0.0324339, 0.032434", \
            "0.0323325, 0.0323315, 0.0323326, 0.0323319, 0.0323319", \
            "0.0323034, 0.0323043, 0.0323032, 0.0323039, 0.0323043", \
            "0.0328444, 0.032845, 0.0328446, 0.0328443, 0.0328445", \
            "0.0350038, 0.0350044, 0.0350039, 0.0350045, 0.0350037" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0372088, 0.0372045, 0.0372045, 0.0372044, 0.0372045", \
            "0.037008, 0.0370083, 0.0370124, 0.0370076, 0.0370082", \
            "0.0369653, 0.0369637, 0.0369625, 0.0369648, 0.0369682", \
            "0.037633, 0.0376321, 0.0376324, 0.0376315, 0.0376323", \
            "0.0402322, 0.0402326, 0.0402321, 0.040232, 0.0402324" \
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
            "0.258937, 0.255578, 0.256022, 0.25796, 0.25981", \
            "0.25892, 0.25557, 0.256007, 0.25794, 0.25979", \
            "0.25857, 0.255226, 0.255676, 0.25762, 0.25947", \
            "0.258239, 0.254883, 0.255324, 0.25726, 0.2591", \
            "0.258643, 0.255274, 0.255622, 0.25755, 0.25939" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.43143, 0.413974, 0.383069, 0.367981, 0.354961", \
            "0.431392, 0.41392, 0.383015, 0.367926, 0.354904", \
            "0.430843, 0.413348, 0.382439, 0.367335, 0.354296", \
            "0.430088, 0.412552, 0.381596, 0.366487, 0.353454", \
            "0.432819, 0.415256, 0.38425, 0.369115, 0.356077" \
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
            "0.228178, 0.28161, 0.44326, 0.645654, 1.04611", \
            "0.235945, 0.289378, 0.450934, 0.653298, 1.05377", \
            "0.227534, 0.281402, 0.441694, 0.643467, 1.04373", \
            "0.179691, 0.236479, 0.398081, 0.59964, 0.999365", \
            "0.0177923, 0.0810468, 0.247774, 0.448681, 0.848097" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0480802, 0.099147, 0.3073, 0.58715, 1.14921", \
            "0.0485604, 0.0993631, 0.307313, 0.587158, 1.14921", \
            "0.0514907, 0.101024, 0.307461, 0.587132, 1.1492", \
            "0.0558741, 0.107575, 0.310423, 0.588453, 1.14938", \
            "0.0681858, 0.122955, 0.318858, 0.593314, 1.15283" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.396137, 0.459309, 0.606582, 0.740891, 0.960513", \
            "0.398758, 0.463293, 0.613546, 0.7501, 0.971103", \
            "0.464305, 0.529024, 0.679976, 0.81739, 1.03931", \
            "0.635991, 0.700518, 0.851054, 0.988323, 1.2103", \
            "1.09499, 1.16398, 1.31774, 1.45446, 1.67536" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.074182, 0.12135, 0.235705, 0.354467, 0.595988", \
            "0.0775272, 0.125652, 0.241183, 0.359613, 0.599012", \
            "0.0784759, 0.126479, 0.242724, 0.361692, 0.600675", \
            "0.0784188, 0.126438, 0.242672, 0.361687, 0.600793", \
            "0.0949354, 0.143941, 0.252399, 0.365965, 0.602047" \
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
            "0.0120936, 0.0120931, 0.012093, 0.0120929, 0.0120927", \
            "0.0121119, 0.0121116, 0.0121115, 0.0121117, 0.0121119", \
            "0.0120964, 0.0120939, 0.0120947, 0.0120949, 0.0120949", \
            "0.0120809, 0.012081, 0.0120806, 0.0120806, 0.0120808", \
            "0.0120905, 0.0120902, 0.0120908, 0.0120909, 0.0120909" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "-0.011558, -0.0115808, -0.0115688, -0.0115832, -0.0115849", \
            "-0.0116155, -0.0116136, -0.0115801, -0.0116154, -0.011617", \
            "-0.0115575, -0.011574, -0.011575, -0.0115592, -0.0115784", \
            "-0.0115166, -0.0115222, -0.011515, -0.011523, -0.0115175", \
            "-0.0113773, -0.0113706, -0.0113708, -0.0113708, -0.011369" \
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
            "0.239422, 0.236133, 0.236748, 0.23875, 0.24058", \
            "0.238901, 0.235594, 0.236082, 0.23805, 0.23991", \
            "0.250396, 0.246171, 0.244793, 0.2461, 0.24773", \
            "0.285914, 0.280185, 0.276025, 0.27603, 0.27699", \
            "0.399444, 0.390413, 0.380696, 0.37727, 0.37563" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.482874, 0.471198, 0.457093, 0.452114, 0.447876", \
            "0.464696, 0.452548, 0.437207, 0.431667, 0.427027", \
            "0.473174, 0.460909, 0.445125, 0.439561, 0.434828", \
            "0.510167, 0.497808, 0.481644, 0.475875, 0.471168", \
            "0.646639, 0.631675, 0.609746, 0.600782, 0.59335" \
          );
        }
      }
    }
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
