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
      capacitance : 0.00851027;
      rise_capacitance : 0.00851447;
      fall_capacitance : 0.00850607;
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
            "0.0761062, 0.135937, 0.238786, 0.362685, 0.610382", \
            "0.102771, 0.156643, 0.259401, 0.383511, 0.63133", \
            "0.162146, 0.211219, 0.312769, 0.436805, 0.684659", \
            "0.253989, 0.299867, 0.402555, 0.528475, 0.776281", \
            "0.413995, 0.46005, 0.56213, 0.686675, 0.93629" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0496632, 0.0751505, 0.192472, 0.369917, 0.729433", \
            "0.0475221, 0.0726217, 0.192244, 0.369912, 0.729431", \
            "0.0570281, 0.0723169, 0.192099, 0.369895, 0.729431", \
            "0.0507938, 0.0720941, 0.1962, 0.373019, 0.730506", \
            "0.0533227, 0.0734037, 0.195359, 0.373583, 0.734772" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.314279, 0.343554, 0.424808, 0.524109, 0.721472", \
            "0.264335, 0.293208, 0.373988, 0.473048, 0.670369", \
            "0.309844, 0.338687, 0.419315, 0.518331, 0.71567", \
            "0.393553, 0.42258, 0.503599, 0.602657, 0.800015", \
            "0.603163, 0.633524, 0.716612, 0.81666, 1.01456" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0209327, 0.0456013, 0.144591, 0.277195, 0.54413", \
            "0.0210946, 0.0456101, 0.144611, 0.277195, 0.544131", \
            "0.0209794, 0.0456833, 0.144612, 0.277191, 0.544132", \
            "0.0212318, 0.0459611, 0.145067, 0.277398, 0.544133", \
            "0.0227342, 0.0480888, 0.147558, 0.279295, 0.545563" \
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
            "0.0313971, 0.0307497, 0.0306296, 0.0305999, 0.0305852", \
            "0.0331062, 0.0324841, 0.032473, 0.0325019, 0.0325222", \
            "0.0422712, 0.0414281, 0.0412192, 0.0412358, 0.0412691", \
            "0.0612043, 0.0603518, 0.0598761, 0.0598087, 0.059818", \
            "0.101237, 0.100357, 0.0997898, 0.0996315, 0.0995738" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0499277, 0.0502991, 0.0507841, 0.0509433, 0.0509727", \
            "0.0301066, 0.0303501, 0.0306783, 0.0307578, 0.0307743", \
            "0.0273794, 0.0276162, 0.0278943, 0.0279592, 0.027983", \
            "0.0259662, 0.0261857, 0.026431, 0.0264941, 0.0265298", \
            "0.0304416, 0.0306211, 0.0308525, 0.0309233, 0.0309669" \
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
            "-0.00772759, -0.00772749, -0.00772739, -0.00772732, -0.00772732", \
            "-0.00815343, -0.00815352, -0.00815367, -0.00815372, -0.00815376", \
            "-0.000400379, -0.000400392, -0.000400443, -0.000400476, -0.000400501", \
            "0.0216343, 0.0216343, 0.0216343, 0.0216343, 0.0216343", \
            "0.0842975, 0.0842975, 0.0842976, 0.0842976, 0.0842976" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0743518, 0.0743529, 0.0743539, 0.0743541, 0.0743542", \
            "0.0721766, 0.0721766, 0.0721766, 0.0721766, 0.0721767", \
            "0.0815669, 0.0815671, 0.0815671, 0.0815671, 0.0815671", \
            "0.104821, 0.104824, 0.104824, 0.104821, 0.104824", \
            "0.168321, 0.16832, 0.168321, 0.16832, 0.168321" \
          );
        }
      }
    }
  }
  cell (lsup_en_x1) {
    area : 130.637;
    cell_leakage_power : 161.384;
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
      value : 3.80782;
    }
    leakage_power () {
      when : "A&!EN";
      related_pg_pin : VDD;
      value : 134.443;
    }
    leakage_power () {
      when : "A&!EN";
      related_pg_pin : VDDH;
      value : 1.07259;
    }
    leakage_power () {
      when : "!A&EN";
      related_pg_pin : VDD;
      value : 183.374;
    }
    leakage_power () {
      when : "!A&EN";
      related_pg_pin : VDDH;
      value : 4.01476;
    }
    leakage_power () {
      when : "!A&!EN";
      related_pg_pin : VDD;
      value : 183.374;
    }
    leakage_power () {
      when : "!A&!EN";
      related_pg_pin : VDDH;
      value : 1.00536;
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
      capacitance : 0.00247506;
      rise_capacitance : 0.00247582;
      fall_capacitance : 0.00247429;
      max_transition : 1.5;
      level_shifter_data_pin : true;
      input_voltage_range (1.08, 1.32);
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      capacitance : 0.0360253;
      rise_capacitance : 0.0361631;
      fall_capacitance : 0.0358875;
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
            "0.354781, 0.407806, 0.568934, 0.770885, 1.1709", \
            "0.386428, 0.439449, 0.600578, 0.802529, 1.20254", \
            "0.464137, 0.517155, 0.678276, 0.880223, 1.28023", \
            "0.594331, 0.647332, 0.808437, 1.01037, 1.41038", \
            "0.802443, 0.855443, 1.0165, 1.21843, 1.61844" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.04973, 0.100386, 0.307767, 0.58726, 1.1497", \
            "0.04982, 0.100414, 0.307758, 0.587262, 1.14969", \
            "0.0497036, 0.100354, 0.307742, 0.587248, 1.14969", \
            "0.0498001, 0.100375, 0.307723, 0.587233, 1.14969", \
            "0.0498894, 0.100421, 0.307733, 0.587235, 1.14969" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.964833, 1.04405, 1.22684, 1.39143, 1.65386", \
            "0.994755, 1.07398, 1.25677, 1.42136, 1.68379", \
            "1.0668, 1.146, 1.32877, 1.49336, 1.75579", \
            "1.18659, 1.26571, 1.4484, 1.61297, 1.87538", \
            "1.38859, 1.46765, 1.65022, 1.81474, 2.07716" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.123265, 0.183409, 0.315995, 0.4498, 0.697999", \
            "0.123314, 0.183402, 0.315992, 0.449804, 0.698", \
            "0.123326, 0.183398, 0.315987, 0.449803, 0.698003", \
            "0.123289, 0.183409, 0.315994, 0.449807, 0.698006", \
            "0.1233, 0.183399, 0.316005, 0.449822, 0.698013" \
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
            "0.0316333, 0.0316332, 0.0316334, 0.0316333, 0.0316334", \
            "0.0315246, 0.0315245, 0.0315244, 0.0315245, 0.0315246", \
            "0.0315123, 0.0315124, 0.0315125, 0.0315125, 0.0315125", \
            "0.0320578, 0.0320578, 0.0320577, 0.0320577, 0.0320578", \
            "0.0342352, 0.0342352, 0.0342352, 0.0342352, 0.0342352" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0363783, 0.0363781, 0.0363779, 0.0363778, 0.0363779", \
            "0.0361875, 0.0361869, 0.0361867, 0.0361867, 0.0361867", \
            "0.0361601, 0.0361597, 0.0361593, 0.0361593, 0.0361593", \
            "0.03685, 0.0368505, 0.0368503, 0.0368497, 0.03685", \
            "0.0394502, 0.0394501, 0.03945, 0.0394497, 0.0394499" \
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
            "0.262748, 0.25973, 0.260951, 0.26333, 0.26552", \
            "0.262721, 0.259701, 0.26093, 0.26331, 0.2655", \
            "0.262331, 0.259315, 0.260553, 0.26293, 0.26512", \
            "0.261878, 0.258869, 0.260104, 0.26249, 0.26466", \
            "0.262209, 0.259174, 0.260336, 0.26271, 0.26487" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.431808, 0.414504, 0.383655, 0.368338, 0.354875", \
            "0.431748, 0.414479, 0.383607, 0.368292, 0.354829", \
            "0.43123, 0.413902, 0.383027, 0.367706, 0.35424", \
            "0.430393, 0.413019, 0.382078, 0.366735, 0.353259", \
            "0.432982, 0.415576, 0.384553, 0.369181, 0.355703" \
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
            "0.229875, 0.282812, 0.443926, 0.64583, 1.04581", \
            "0.237864, 0.290749, 0.451756, 0.653639, 1.05364", \
            "0.229512, 0.282699, 0.442459, 0.64378, 1.04359", \
            "0.18213, 0.238202, 0.399193, 0.600276, 0.99955", \
            "0.0207565, 0.0832115, 0.249247, 0.449689, 0.848642" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0496504, 0.100167, 0.307579, 0.587133, 1.14965", \
            "0.0496172, 0.100115, 0.30758, 0.587128, 1.14964", \
            "0.0520262, 0.10167, 0.307693, 0.587108, 1.14963", \
            "0.0564254, 0.10799, 0.310552, 0.588389, 1.1498", \
            "0.0687883, 0.123446, 0.319019, 0.593249, 1.15322" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.398307, 0.460621, 0.607, 0.741001, 0.960697", \
            "0.401446, 0.46511, 0.614622, 0.751025, 0.972272", \
            "0.466978, 0.530907, 0.681071, 0.818331, 1.04049", \
            "0.638562, 0.702318, 0.852094, 0.989225, 1.21144", \
            "1.09769, 1.16577, 1.31878, 1.45543, 1.67663" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0756137, 0.121856, 0.235472, 0.354439, 0.596567", \
            "0.078869, 0.126192, 0.241176, 0.359884, 0.599835", \
            "0.0792282, 0.126907, 0.242601, 0.361869, 0.601445", \
            "0.0792073, 0.126887, 0.242582, 0.361884, 0.601566", \
            "0.0958904, 0.144113, 0.252248, 0.366232, 0.60289" \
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
            "0.013656, 0.0136567, 0.0136558, 0.0136553, 0.0136552", \
            "0.0136513, 0.013651, 0.013651, 0.013651, 0.0136511", \
            "0.0136502, 0.0136503, 0.0136504, 0.0136504, 0.0136503", \
            "0.0136519, 0.013652, 0.013652, 0.013652, 0.013652", \
            "0.0136519, 0.0136519, 0.0136519, 0.013652, 0.0136519" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "-0.0131383, -0.0131373, -0.0131378, -0.0131393, -0.0131409", \
            "-0.0131319, -0.0131314, -0.0131321, -0.0131335, -0.0131352", \
            "-0.0131392, -0.0131382, -0.0131391, -0.0131403, -0.013142", \
            "-0.0130816, -0.0130746, -0.0130746, -0.0130808, -0.0130771", \
            "-0.0129335, -0.0129301, -0.0129273, -0.0129279, -0.0129285" \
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
            "0.244106, 0.241174, 0.242561, 0.24498, 0.24713", \
            "0.243729, 0.240779, 0.242043, 0.24443, 0.2466", \
            "0.255262, 0.25141, 0.250808, 0.25254, 0.25448", \
            "0.290872, 0.285567, 0.282199, 0.28262, 0.28387", \
            "0.404429, 0.395907, 0.386988, 0.38396, 0.38259" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.476616, 0.465713, 0.453028, 0.448718, 0.444869", \
            "0.45987, 0.448294, 0.434291, 0.429501, 0.425301", \
            "0.468319, 0.45661, 0.442207, 0.43731, 0.433075", \
            "0.505349, 0.493542, 0.478728, 0.473659, 0.469409", \
            "0.641666, 0.627317, 0.606835, 0.598591, 0.591635" \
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
      value : 2.68611;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDD;
      value : 183.374;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 3.23954;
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
      capacitance : 0.00247391;
      rise_capacitance : 0.00247467;
      fall_capacitance : 0.00247314;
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
            "0.30193, 0.352005, 0.511463, 0.712883, 1.11276", \
            "0.33354, 0.383614, 0.543071, 0.744487, 1.14437", \
            "0.410457, 0.460513, 0.61997, 0.821385, 1.22126", \
            "0.530516, 0.580561, 0.739993, 0.941406, 1.34128", \
            "0.719326, 0.76937, 0.928722, 1.13012, 1.53001" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0453264, 0.0944377, 0.304879, 0.585524, 1.14877", \
            "0.0453589, 0.0944403, 0.304875, 0.585521, 1.14878", \
            "0.0453458, 0.0944189, 0.304862, 0.585515, 1.14877", \
            "0.0454132, 0.0944095, 0.304849, 0.585506, 1.14877", \
            "0.045432, 0.0944522, 0.304856, 0.585509, 1.14877" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.865194, 0.941182, 1.11657, 1.2752, 1.5298", \
            "0.895075, 0.971057, 1.14645, 1.30507, 1.55967", \
            "0.966256, 1.04222, 1.21758, 1.3762, 1.6308", \
            "1.08252, 1.15836, 1.33364, 1.49224, 1.74683", \
            "1.27321, 1.34899, 1.52415, 1.68272, 1.9373" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.115938, 0.17312, 0.301278, 0.43291, 0.679932", \
            "0.115908, 0.173125, 0.301279, 0.432911, 0.679931", \
            "0.115946, 0.173122, 0.301285, 0.432914, 0.679932", \
            "0.11594, 0.17313, 0.301304, 0.432915, 0.679938", \
            "0.115917, 0.173113, 0.301314, 0.43293, 0.679944" \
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
            "0.0258659, 0.0258658, 0.0258659, 0.0258659, 0.025866", \
            "0.0257426, 0.0257427, 0.0257426, 0.0257427, 0.0257428", \
            "0.0257438, 0.0257438, 0.0257439, 0.025744, 0.0257439", \
            "0.0263424, 0.0263423, 0.0263422, 0.0263422, 0.0263423", \
            "0.0286663, 0.0286663, 0.0286663, 0.0286664, 0.0286663" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0301019, 0.0301017, 0.0301015, 0.0301015, 0.0301016", \
            "0.0298883, 0.029888, 0.0298877, 0.0298878, 0.0298877", \
            "0.0298857, 0.0298855, 0.0298853, 0.0298853, 0.0298853", \
            "0.0306339, 0.0306347, 0.030634, 0.0306337, 0.030634", \
            "0.0333666, 0.0333666, 0.0333664, 0.0333663, 0.0333664" \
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
            "0.227859, 0.226263, 0.22961, 0.23247, 0.23479", \
            "0.227832, 0.226232, 0.229584, 0.23245, 0.23477", \
            "0.227446, 0.225858, 0.229219, 0.23208, 0.23439", \
            "0.22724, 0.225643, 0.228985, 0.23185, 0.23415", \
            "0.22778, 0.226128, 0.229352, 0.23221, 0.23451" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.393778, 0.376765, 0.347685, 0.33397, 0.322052", \
            "0.39371, 0.37672, 0.347627, 0.333913, 0.321995", \
            "0.393091, 0.376063, 0.346962, 0.333241, 0.321319", \
            "0.392908, 0.375836, 0.346679, 0.332942, 0.321015", \
            "0.395827, 0.378722, 0.349493, 0.335737, 0.323814" \
          );
        }
      }
    }
  }
}
