library (rdx12t_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
  }
  cell (rdx12t_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0217, 0.1302, 0.3251, 0.5287, 0.8674", \
            "0.0561, 0.1988, 0.3946, 0.5973, 0.9359", \
            "0.0869, 0.3715, 0.6032, 0.8064, 1.1442", \
            "0.1048, 0.5137, 0.8529, 1.0861, 1.4236", \
            "0.1195, 0.6893, 1.1917, 1.5418, 1.9731" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0124, 0.1653, 0.4402, 0.7281, 1.2077", \
            "0.0433, 0.1689, 0.4417, 0.7296, 1.2091", \
            "0.0951, 0.2738, 0.4745, 0.7338, 1.2104", \
            "0.1466, 0.4079, 0.6117, 0.8203, 1.2339", \
            "0.2352, 0.6118, 0.9127, 1.1213, 1.4526" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0154, 0.0836, 0.2043, 0.3301, 0.5392", \
            "0.0428, 0.1377, 0.2651, 0.3922, 0.6018", \
            "0.0703, 0.2619, 0.4226, 0.5509, 0.7633", \
            "0.0861, 0.3712, 0.6135, 0.7708, 0.9914", \
            "0.0982, 0.5076, 0.8689, 1.1273, 1.4067" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0093, 0.0997, 0.2647, 0.4372, 0.7244", \
            "0.0321, 0.1049, 0.2668, 0.4389, 0.7259", \
            "0.0717, 0.1795, 0.2943, 0.4456, 0.7285", \
            "0.1104, 0.2698, 0.3812, 0.4991, 0.7418", \
            "0.1752, 0.4101, 0.5683, 0.6874, 0.8802" \
          );
        }
      }
    }
  }
}
