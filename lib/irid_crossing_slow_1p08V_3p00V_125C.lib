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
      capacitance : 0.00869783;
      rise_capacitance : 0.00870191;
      fall_capacitance : 0.00869376;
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
            "0.158239, 0.258913, 0.420048, 0.614053, 1.00211", \
            "0.183493, 0.279444, 0.441035, 0.635272, 1.02347", \
            "0.261157, 0.341171, 0.501691, 0.696148, 1.08453", \
            "0.42127, 0.497187, 0.656375, 0.850659, 1.23909", \
            "0.718458, 0.794893, 0.956357, 1.15292, 1.54272" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.111877, 0.12192, 0.298723, 0.572526, 1.12817", \
            "0.106345, 0.120759, 0.298616, 0.57253, 1.12818", \
            "0.0854499, 0.11322, 0.298203, 0.572518, 1.12818", \
            "0.085459, 0.112882, 0.298065, 0.57249, 1.12819", \
            "0.0919307, 0.11643, 0.303467, 0.578057, 1.13141" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.591938, 0.638448, 0.772539, 0.938646, 1.26896", \
            "0.457452, 0.503164, 0.636771, 0.802493, 1.13256", \
            "0.469688, 0.515465, 0.648704, 0.814216, 1.14424", \
            "0.550449, 0.596228, 0.729311, 0.894774, 1.22483", \
            "0.736397, 0.782592, 0.916306, 1.08241, 1.41318" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0327922, 0.0732198, 0.238803, 0.459347, 0.902271", \
            "0.0333447, 0.0734518, 0.238846, 0.459361, 0.902279", \
            "0.033807, 0.0735956, 0.238904, 0.459363, 0.902276", \
            "0.0338736, 0.0737131, 0.238904, 0.459373, 0.902282", \
            "0.0346152, 0.0745521, 0.239941, 0.460902, 0.903293" \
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
            "0.0313485, 0.0306, 0.0304063, 0.0303626, 0.0303371", \
            "0.0316831, 0.0309736, 0.0308673, 0.0308595, 0.030855", \
            "0.03546, 0.034876, 0.0347944, 0.0348183, 0.0348418", \
            "0.0495611, 0.0489177, 0.0486886, 0.0486918, 0.0487243", \
            "0.0777985, 0.0770953, 0.0767364, 0.0766707, 0.0766732" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0536504, 0.0539702, 0.0543439, 0.0544901, 0.0545511", \
            "0.0314597, 0.0316593, 0.031959, 0.0320374, 0.0320568", \
            "0.0250469, 0.0252329, 0.0254652, 0.0255286, 0.0255391", \
            "0.0233293, 0.023508, 0.023714, 0.023763, 0.0237874", \
            "0.0231385, 0.023301, 0.0234818, 0.0235338, 0.0235644" \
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
            "-0.00746217, -0.00746056, -0.00746172, -0.00746168, -0.00746234", \
            "-0.00865773, -0.00865732, -0.00865799, -0.00865773, -0.00865775", \
            "-0.00625401, -0.00625382, -0.00625382, -0.00625383, -0.00625385", \
            "0.00294112, 0.00294111, 0.00294097, 0.00294093, 0.00294089", \
            "0.0311817, 0.0311816, 0.0311815, 0.0311816, 0.0311815" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.061943, 0.0619163, 0.061951, 0.061917, 0.0619171", \
            "0.0587434, 0.0587463, 0.0587794, 0.0587441, 0.0587465", \
            "0.0619019, 0.0618848, 0.0618849, 0.061902, 0.0618833", \
            "0.0720096, 0.0720017, 0.0720093, 0.0720019, 0.0720092", \
            "0.100903, 0.100905, 0.100902, 0.100902, 0.100905" \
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
      capacitance : 0.00237983;
      rise_capacitance : 0.00238106;
      fall_capacitance : 0.0023786;
      max_transition : 1.5;
      level_shifter_data_pin : true;
      input_voltage_range (1.08, 1.32);
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      capacitance : 0.0350428;
      rise_capacitance : 0.0351626;
      fall_capacitance : 0.034923;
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
            "0.654773, 0.751306, 1.01342, 1.33211, 1.96349", \
            "0.687297, 0.783853, 1.04597, 1.36466, 1.99604", \
            "0.767547, 0.864122, 1.12624, 1.44492, 2.0763", \
            "0.927701, 1.02424, 1.28633, 1.605, 2.23637", \
            "1.22089, 1.31742, 1.5795, 1.89816, 2.52953" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0927607, 0.180091, 0.49515, 0.935054, 1.82626", \
            "0.0929701, 0.180226, 0.495182, 0.935065, 1.82626", \
            "0.09332, 0.180197, 0.4952, 0.935054, 1.82626", \
            "0.0933289, 0.180239, 0.495167, 0.935036, 1.82625", \
            "0.093074, 0.180195, 0.495148, 0.935029, 1.82624" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "1.67257, 1.8037, 2.10048, 2.36436, 2.77995", \
            "1.70395, 1.83508, 2.13187, 2.39575, 2.81134", \
            "1.78139, 1.91254, 2.20932, 2.47322, 2.8888", \
            "1.92931, 2.06041, 2.35717, 2.62104, 3.03663", \
            "2.22048, 2.35151, 2.64815, 2.91198, 3.32755" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.194847, 0.294258, 0.509624, 0.722264, 1.11087", \
            "0.194989, 0.294312, 0.509662, 0.72229, 1.11089", \
            "0.195097, 0.294402, 0.509715, 0.722335, 1.11092", \
            "0.195132, 0.294425, 0.509697, 0.722326, 1.1109", \
            "0.195136, 0.294425, 0.50968, 0.722346, 1.11091" \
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
            "0.0250048, 0.0250048, 0.0250048, 0.0250048, 0.0250049", \
            "0.0249371, 0.024937, 0.0249371, 0.0249371, 0.0249371", \
            "0.0248683, 0.0248683, 0.0248682, 0.0248682, 0.0248683", \
            "0.024908, 0.0249081, 0.024908, 0.024908, 0.0249081", \
            "0.0255915, 0.025591, 0.025591, 0.025591, 0.025591" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0287906, 0.0287688, 0.028763, 0.0287631, 0.0287631", \
            "0.0286726, 0.0286576, 0.0286564, 0.028653, 0.028653", \
            "0.0285277, 0.0285172, 0.0285143, 0.0285159, 0.0285148", \
            "0.0285905, 0.0285868, 0.0285865, 0.0285858, 0.0285864", \
            "0.0293621, 0.0293621, 0.0293617, 0.0293617, 0.0293619" \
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
            "0.222699, 0.218021, 0.21562, 0.216106, 0.216963", \
            "0.222699, 0.218016, 0.215615, 0.216106, 0.216963", \
            "0.222604, 0.217916, 0.215519, 0.216006, 0.216863", \
            "0.22225, 0.217567, 0.21518, 0.215675, 0.216533", \
            "0.222139, 0.217465, 0.215068, 0.215564, 0.216422" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.342034, 0.334151, 0.311889, 0.300011, 0.289741", \
            "0.343515, 0.334515, 0.311883, 0.300002, 0.289733", \
            "0.34592, 0.334998, 0.311741, 0.299859, 0.289587", \
            "0.347412, 0.334581, 0.31072, 0.29883, 0.288555", \
            "0.348368, 0.334614, 0.310451, 0.298545, 0.288264" \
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
            "0.449707, 0.546065, 0.807976, 1.12664, 1.75799", \
            "0.466228, 0.562584, 0.824496, 1.14315, 1.77451", \
            "0.474435, 0.570705, 0.832227, 1.15069, 1.78204", \
            "0.467848, 0.566735, 0.827352, 1.14439, 1.7749", \
            "0.394486, 0.499761, 0.767326, 1.08298, 1.71197" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.092434, 0.179595, 0.494792, 0.934838, 1.82615", \
            "0.0925678, 0.179716, 0.494839, 0.934851, 1.82616", \
            "0.092965, 0.179814, 0.494852, 0.934838, 1.82615", \
            "0.098968, 0.186038, 0.496044, 0.934846, 1.8261", \
            "0.11249, 0.203185, 0.506603, 0.938829, 1.82756" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.621634, 0.72218, 0.95433, 1.16375, 1.5039", \
            "0.611026, 0.713358, 0.949501, 1.16179, 1.50374", \
            "0.661252, 0.764509, 1.00286, 1.21716, 1.5607", \
            "0.815606, 0.918807, 1.15721, 1.37181, 1.71586", \
            "1.27156, 1.37378, 1.60956, 1.823, 2.16632" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.116228, 0.191145, 0.371534, 0.556934, 0.931481", \
            "0.120127, 0.196357, 0.378403, 0.563373, 0.935296", \
            "0.121943, 0.198926, 0.38253, 0.567864, 0.938374", \
            "0.121925, 0.199034, 0.382987, 0.568734, 0.939217", \
            "0.128034, 0.203032, 0.384354, 0.569077, 0.939229" \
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
            "0.00813678, 0.00813711, 0.00813693, 0.00813674, 0.00813674", \
            "0.00813791, 0.00813783, 0.00813767, 0.00813771, 0.0081377", \
            "0.00813498, 0.00813488, 0.00813486, 0.00813485, 0.00813485", \
            "0.00813672, 0.00813636, 0.00813635, 0.00813635, 0.00813641", \
            "0.0081353, 0.00813531, 0.00813531, 0.00813531, 0.00813531" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "-0.0077535, -0.0077726, -0.00777482, -0.00777635, -0.00777871", \
            "-0.00779056, -0.00778968, -0.00776314, -0.00779309, -0.00779533", \
            "-0.00776216, -0.00777598, -0.00777749, -0.0077652, -0.00778193", \
            "-0.00774829, -0.0077536, -0.00774887, -0.00775637, -0.00775279", \
            "-0.0076746, -0.00766989, -0.00767168, -0.00767299, -0.00767343" \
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
            "0.207821, 0.203197, 0.200912, 0.201456, 0.202323", \
            "0.206989, 0.202348, 0.200049, 0.200596, 0.201463", \
            "0.208757, 0.204104, 0.201577, 0.202006, 0.202883", \
            "0.224094, 0.218525, 0.214198, 0.213745, 0.214113", \
            "0.276503, 0.269078, 0.26138, 0.258874, 0.257722" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.383348, 0.374747, 0.364817, 0.361392, 0.358466", \
            "0.370234, 0.361347, 0.350742, 0.346964, 0.343811", \
            "0.370388, 0.361327, 0.350256, 0.346409, 0.343117", \
            "0.384216, 0.375135, 0.363898, 0.359961, 0.356728", \
            "0.443642, 0.433708, 0.420463, 0.415575, 0.411691" \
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
