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
      capacitance : 0.00850863;
      rise_capacitance : 0.00851346;
      fall_capacitance : 0.00850381;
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
            "0.076239, 0.136133, 0.23895, 0.362858, 0.610551", \
            "0.102768, 0.156678, 0.259454, 0.383541, 0.631362", \
            "0.161496, 0.210806, 0.312394, 0.436425, 0.684265", \
            "0.253309, 0.299308, 0.402058, 0.527964, 0.775758", \
            "0.413156, 0.459363, 0.561508, 0.686015, 0.935622" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0497394, 0.0751185, 0.192423, 0.369895, 0.72941", \
            "0.0476023, 0.0727514, 0.192281, 0.369901, 0.72942", \
            "0.0574514, 0.0727665, 0.192231, 0.369921, 0.729432", \
            "0.0512379, 0.0728233, 0.196285, 0.373062, 0.730519", \
            "0.0538745, 0.0741035, 0.195469, 0.373615, 0.73476" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.31438, 0.343628, 0.424885, 0.524188, 0.721553", \
            "0.264329, 0.293183, 0.373938, 0.472993, 0.670307", \
            "0.309798, 0.338814, 0.4194, 0.518395, 0.715719", \
            "0.393608, 0.422728, 0.503684, 0.602739, 0.800093", \
            "0.603198, 0.633664, 0.716716, 0.816746, 1.01464" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0207785, 0.0454988, 0.144568, 0.277171, 0.544116", \
            "0.0215914, 0.0456992, 0.144645, 0.277188, 0.544134", \
            "0.0225772, 0.0461253, 0.144723, 0.277242, 0.544132", \
            "0.0224212, 0.0465557, 0.145162, 0.277416, 0.544143", \
            "0.0238242, 0.0487731, 0.147609, 0.279343, 0.545584" \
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
            "0.0314453, 0.0307965, 0.030675, 0.0306469, 0.0306302", \
            "0.0331003, 0.0324757, 0.0324659, 0.0324929, 0.0325132", \
            "0.0421588, 0.0412781, 0.0410832, 0.0411018, 0.0411351", \
            "0.0610818, 0.0602163, 0.0597381, 0.0596707, 0.05968", \
            "0.101104, 0.10022, 0.0996508, 0.0994925, 0.0994348" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0499553, 0.0503216, 0.0508076, 0.0509666, 0.0509962", \
            "0.0300626, 0.0303144, 0.0306548, 0.0307207, 0.0307372", \
            "0.027351, 0.0275891, 0.0278652, 0.0279361, 0.0279537", \
            "0.0259935, 0.0261785, 0.0264229, 0.0264844, 0.0265211", \
            "0.0304675, 0.0306196, 0.0308477, 0.0309183, 0.0309619" \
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
            "-0.00774155, -0.00774145, -0.00774127, -0.00774381, -0.00774378", \
            "-0.00816459, -0.00816456, -0.00816495, -0.00816487, -0.0081649", \
            "-0.000395514, -0.000394259, -0.000394572, -0.000394642, -0.000394688", \
            "0.0216315, 0.0216323, 0.0216325, 0.0216326, 0.0216326", \
            "0.0842975, 0.0842979, 0.084298, 0.0842981, 0.0842981" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0743794, 0.0743656, 0.0743654, 0.0743657, 0.0743658", \
            "0.072122, 0.0721262, 0.0721466, 0.072124, 0.0721263", \
            "0.0815952, 0.0815849, 0.0815851, 0.0815962, 0.0815828", \
            "0.10483, 0.104821, 0.104826, 0.104822, 0.104826", \
            "0.168322, 0.16832, 0.168319, 0.168319, 0.168321" \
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
      capacitance : 0.00247484;
      rise_capacitance : 0.00247606;
      fall_capacitance : 0.00247363;
      max_transition : 1.5;
      level_shifter_data_pin : true;
      input_voltage_range (1.08, 1.32);
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      capacitance : 0.0360127;
      rise_capacitance : 0.0361463;
      fall_capacitance : 0.0358791;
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
            "0.354777, 0.407796, 0.568925, 0.770879, 1.1709", \
            "0.386447, 0.439502, 0.600631, 0.802574, 1.20259", \
            "0.464289, 0.51734, 0.678463, 0.880391, 1.28039", \
            "0.594481, 0.647536, 0.808638, 1.01056, 1.41056", \
            "0.802529, 0.855609, 1.01666, 1.21858, 1.61858" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0496601, 0.100341, 0.307735, 0.587239, 1.14968", \
            "0.0500816, 0.100499, 0.307776, 0.587256, 1.14969", \
            "0.0508398, 0.100838, 0.307779, 0.587254, 1.14969", \
            "0.0508038, 0.100807, 0.307783, 0.58725, 1.14969", \
            "0.0505908, 0.100738, 0.307804, 0.587258, 1.14969" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.964854, 1.04407, 1.22686, 1.39145, 1.65388", \
            "0.994714, 1.07394, 1.25675, 1.42134, 1.68378", \
            "1.0667, 1.14594, 1.32874, 1.49335, 1.75578", \
            "1.1866, 1.26576, 1.44844, 1.61302, 1.87545", \
            "1.38858, 1.46768, 1.65027, 1.81482, 2.07723" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.123242, 0.183364, 0.315967, 0.449778, 0.697977", \
            "0.123408, 0.183474, 0.316028, 0.449816, 0.698002", \
            "0.12363, 0.183638, 0.31611, 0.449849, 0.698042", \
            "0.123568, 0.183629, 0.316128, 0.449895, 0.698056", \
            "0.123637, 0.183643, 0.316128, 0.449876, 0.698057" \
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
            "0.0316278, 0.0316278, 0.0316278, 0.0316278, 0.0316279", \
            "0.0315216, 0.0315212, 0.031521, 0.031521, 0.0315209", \
            "0.0315069, 0.0315085, 0.0315078, 0.0315084, 0.0315089", \
            "0.0320708, 0.0320703, 0.0320702, 0.0320694, 0.0320691", \
            "0.034238, 0.0342378, 0.0342381, 0.0342393, 0.0342403" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0363739, 0.0363694, 0.0363695, 0.0363695, 0.0363696", \
            "0.0361753, 0.0361748, 0.0361792, 0.0361749, 0.0361748", \
            "0.0361555, 0.0361536, 0.0361522, 0.0361539, 0.0361571", \
            "0.036857, 0.0368564, 0.0368568, 0.036856, 0.0368568", \
            "0.0394512, 0.0394516, 0.039451, 0.039451, 0.0394513" \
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
            "0.262732, 0.259712, 0.260941, 0.26332, 0.26548", \
            "0.262729, 0.259711, 0.260934, 0.26331, 0.26546", \
            "0.262309, 0.259311, 0.260546, 0.26292, 0.26508", \
            "0.261924, 0.258897, 0.260136, 0.26251, 0.26465", \
            "0.262254, 0.259201, 0.260365, 0.26274, 0.2649" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.431844, 0.414559, 0.383651, 0.36833, 0.354868", \
            "0.431807, 0.414507, 0.383597, 0.368274, 0.354813", \
            "0.431253, 0.41392, 0.383006, 0.367669, 0.354186", \
            "0.430399, 0.413022, 0.382059, 0.366712, 0.353237", \
            "0.432991, 0.415581, 0.384555, 0.369182, 0.355703" \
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
            "0.230038, 0.282946, 0.444043, 0.645953, 1.04594", \
            "0.23791, 0.290813, 0.451818, 0.653696, 1.0537", \
            "0.229502, 0.282811, 0.442578, 0.643887, 1.04368", \
            "0.182108, 0.238267, 0.399283, 0.600352, 0.999617", \
            "0.0207, 0.0832378, 0.249317, 0.449748, 0.848692" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0494868, 0.100068, 0.307547, 0.58711, 1.14962", \
            "0.0498989, 0.100212, 0.307574, 0.587121, 1.14963", \
            "0.052894, 0.101913, 0.307737, 0.58711, 1.14962", \
            "0.057429, 0.108324, 0.310626, 0.588407, 1.14981", \
            "0.069456, 0.123839, 0.319057, 0.593272, 1.15323" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.398304, 0.460618, 0.606993, 0.740993, 0.960686", \
            "0.401361, 0.465063, 0.614598, 0.751017, 0.972274", \
            "0.46688, 0.530859, 0.681068, 0.818335, 1.04052", \
            "0.638491, 0.702288, 0.85211, 0.98925, 1.21148", \
            "1.09764, 1.16578, 1.3188, 1.45547, 1.67668" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0755304, 0.121801, 0.23543, 0.354407, 0.596538", \
            "0.0790541, 0.126342, 0.241233, 0.359911, 0.599844", \
            "0.0798799, 0.127233, 0.242722, 0.361957, 0.601481", \
            "0.0798563, 0.12721, 0.242716, 0.361988, 0.601608", \
            "0.0962769, 0.144361, 0.25243, 0.366338, 0.602933" \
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
            "0.0136576, 0.0136576, 0.0136569, 0.0136565, 0.0136569", \
            "0.0136758, 0.0136754, 0.0136753, 0.0136756, 0.0136758", \
            "0.01366, 0.0136575, 0.0136583, 0.0136586, 0.0136585", \
            "0.0136439, 0.0136442, 0.0136435, 0.0136435, 0.0136437", \
            "0.0136539, 0.0136534, 0.0136539, 0.0136541, 0.0136541" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "-0.0131178, -0.0131324, -0.0131266, -0.0131347, -0.0131365", \
            "-0.0131677, -0.0131658, -0.0131402, -0.0131677, -0.0131693", \
            "-0.0131169, -0.0131299, -0.0131309, -0.0131189, -0.0131343", \
            "-0.0130761, -0.0130805, -0.0130749, -0.0130814, -0.0130774", \
            "-0.0129361, -0.0129304, -0.0129299, -0.0129301, -0.0129288" \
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
            "0.24412, 0.241188, 0.242576, 0.245, 0.24712", \
            "0.243708, 0.240756, 0.242021, 0.24441, 0.24656", \
            "0.25525, 0.251409, 0.250825, 0.25255, 0.25447", \
            "0.29088, 0.285572, 0.282195, 0.28261, 0.28385", \
            "0.404438, 0.395915, 0.387, 0.38398, 0.38259" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.476671, 0.46573, 0.45307, 0.448741, 0.444895", \
            "0.459738, 0.448167, 0.434224, 0.429373, 0.425174", \
            "0.468342, 0.456598, 0.442197, 0.437331, 0.43306", \
            "0.505367, 0.49353, 0.478733, 0.473661, 0.469412", \
            "0.641664, 0.627319, 0.606835, 0.598592, 0.59164" \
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
      capacitance : 0.00247356;
      rise_capacitance : 0.00247484;
      fall_capacitance : 0.00247227;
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
            "0.301921, 0.351982, 0.511445, 0.712868, 1.11275", \
            "0.333587, 0.383681, 0.543132, 0.744551, 1.14443", \
            "0.410631, 0.460776, 0.620216, 0.821613, 1.22148", \
            "0.530671, 0.580819, 0.740218, 0.941608, 1.34147", \
            "0.719469, 0.769587, 0.928909, 1.1303, 1.53017" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.0452638, 0.0943692, 0.304849, 0.585501, 1.14876", \
            "0.045541, 0.0945965, 0.304874, 0.585513, 1.14876", \
            "0.0460779, 0.0947944, 0.304881, 0.58551, 1.14877", \
            "0.045923, 0.0947627, 0.304895, 0.58552, 1.14877", \
            "0.0462309, 0.0947836, 0.304911, 0.58553, 1.14877" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.865242, 0.941221, 1.11661, 1.27523, 1.52984", \
            "0.89503, 0.97103, 1.14643, 1.30506, 1.55966", \
            "0.966181, 1.04218, 1.21756, 1.37619, 1.6308", \
            "1.08249, 1.15838, 1.33369, 1.4923, 1.7469", \
            "1.27322, 1.34902, 1.52423, 1.68279, 1.93739" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.115867, 0.173096, 0.301259, 0.432883, 0.679907", \
            "0.116079, 0.173197, 0.301337, 0.432932, 0.679929", \
            "0.116254, 0.173307, 0.301409, 0.433003, 0.679982", \
            "0.116386, 0.173355, 0.301402, 0.432971, 0.679939", \
            "0.116366, 0.173331, 0.301425, 0.432985, 0.67995" \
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
            "0.0258613, 0.0258613, 0.0258614, 0.0258614, 0.0258615", \
            "0.0257409, 0.0257409, 0.0257403, 0.0257404, 0.0257403", \
            "0.0256934, 0.0256958, 0.0256949, 0.0256955, 0.0256959", \
            "0.0263377, 0.0263365, 0.0263375, 0.0263375, 0.0263372", \
            "0.0286667, 0.0286677, 0.0286657, 0.0286644, 0.0286648" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.030097, 0.0300927, 0.0300928, 0.0300927, 0.0300928", \
            "0.0298772, 0.0298768, 0.029881, 0.0298769, 0.0298764", \
            "0.0298958, 0.0298932, 0.0298939, 0.0298948, 0.0298888", \
            "0.0306314, 0.0306297, 0.0306301, 0.0306291, 0.0306299", \
            "0.0333706, 0.0333711, 0.0333706, 0.0333705, 0.0333709" \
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
            "0.227843, 0.226247, 0.229602, 0.23247, 0.23476", \
            "0.227818, 0.226209, 0.229567, 0.23242, 0.2347", \
            "0.227489, 0.225917, 0.22928, 0.23214, 0.23442", \
            "0.227287, 0.225731, 0.229085, 0.23194, 0.23421", \
            "0.227827, 0.226166, 0.229357, 0.23219, 0.23448" \
          );
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.393803, 0.376792, 0.347682, 0.333966, 0.322049", \
            "0.393745, 0.376722, 0.347618, 0.333906, 0.321978", \
            "0.393069, 0.376039, 0.346918, 0.333198, 0.321275", \
            "0.392959, 0.375879, 0.346711, 0.332972, 0.321046", \
            "0.395844, 0.378735, 0.349505, 0.335749, 0.323827" \
          );
        }
      }
    }
  }
}
