library (enable) {
  cell (lsup_en_x1) {
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      level_shifter_data_pin : true;
    }
    pin (EN) {
      direction : input;
      level_shifter_enable_pin : true;
    }
    pin (Y) {
      direction : output;
      function : "A & EN";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.1, 0.11, 0.12, 0.13, 0.14", \
            "0.15, 0.16, 0.17, 0.18, 0.19", \
            "0.2, 0.21, 0.33, 0.23, 0.24", \
            "0.25, 0.26, 0.27, 0.28, 0.29", \
            "0.3, 0.31, 0.32, 0.33, 0.34" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.01, 0.045, 0.09, 0.18");
          values ( \
            "0.5, 0.51, 0.52, 0.53, 0.54", \
            "0.55, 0.56, 0.57, 0.58, 0.59", \
            "0.6, 0.61, 0.99, 0.63, 0.64", \
            "0.65, 0.66, 0.67, 0.68, 0.69", \
            "0.7, 0.71, 0.72, 0.73, 0.74" \
          );
        }
      }
    }
  }
}
