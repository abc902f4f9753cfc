/* written by rdx12t.liberty from the ngspice measurements of rdx12t.characterise
   on the netlists of signoff extract; change the generators, not this file */
library (rdx12t_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 2.5074;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (rdx12t_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : rdx12t_typ_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
  }
  cell (rdx12t_inv_1) {
    area : 4.8384;
    cell_leakage_power : 57.9978;
    leakage_power () {
      value : 37.4812;
      when : "!A";
    }
    leakage_power () {
      value : 78.5144;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00365642;
      rise_capacitance : 0.00365633;
      rise_capacitance_range (0.00365457, 0.00365739);
      fall_capacitance : 0.00365651;
      fall_capacitance_range (0.00365451, 0.00365746);
      max_transition : 2.5074;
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
            "0.0202776, 0.126425, 0.316436, 0.514622, 0.844894", \
            "0.0524259, 0.193475, 0.38384, 0.582173, 0.912554", \
            "0.0828067, 0.364288, 0.587797, 0.786051, 1.11634", \
            "0.100262, 0.50209, 0.831255, 1.05843, 1.38881", \
            "0.114742, 0.676173, 1.16436, 1.50457, 1.92543" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0121987, 0.163869, 0.439571, 0.7273, 1.20684", \
            "0.0425657, 0.167059, 0.439576, 0.727297, 1.20684", \
            "0.0942324, 0.270605, 0.472617, 0.732584, 1.20685", \
            "0.145723, 0.405165, 0.609918, 0.818858, 1.23253", \
            "0.233421, 0.609668, 0.910028, 1.11993, 1.44487" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0186823, 0.103089, 0.254282, 0.412015, 0.674902", \
            "0.0527011, 0.173712, 0.325118, 0.482942, 0.745885", \
            "0.0913395, 0.34588, 0.539449, 0.696844, 0.959513", \
            "0.119597, 0.489584, 0.7812, 0.980133, 1.24547", \
            "0.1554, 0.682132, 1.12114, 1.42233, 1.79191" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.00929294, 0.121747, 0.326487, 0.540176, 0.896335", \
            "0.0377741, 0.126854, 0.326486, 0.540175, 0.896335", \
            "0.088918, 0.230775, 0.368445, 0.551341, 0.896335", \
            "0.140656, 0.355976, 0.513337, 0.650138, 0.936929", \
            "0.228939, 0.552244, 0.79044, 0.952369, 1.1715" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.00434117, 0.00479019, 0.00482837, 0.0048389, 0.00484609", \
            "0.00450526, 0.00454623, 0.00469578, 0.00475313, 0.00479401", \
            "0.00614926, 0.0049889, 0.00479117, 0.00477355, 0.00478612", \
            "0.00869538, 0.00629197, 0.00550105, 0.0052319, 0.00506088", \
            "0.0140778, 0.00974771, 0.00781796, 0.00696791, 0.00627519" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "-0.000811717, -0.000379575, -0.000347496, -0.000339904, -0.000335185", \
            "-0.000741679, -0.000596054, -0.000457045, -0.000411108, -0.00038", \
            "0.000871737, -0.000243366, -0.000380354, -0.000386368, -0.000376003", \
            "0.00340398, 0.000979054, 0.00025851, 3.00103e-05, -0.000115634", \
            "0.00877586, 0.00432413, 0.00243452, 0.00164038, 0.00101101" \
          );
        }
      }
    }
  }
  cell (rdx12t_tiehi) {
    area : 4.8384;
    cell_leakage_power : 15.6154;
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
  cell (rdx12t_tielo) {
    area : 4.8384;
    cell_leakage_power : 20.4679;
    pin (L_LO) {
      direction : output;
      function : "0";
    }
  }
  cell (rdx12t_tap) {
    area : 7.2576;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
  }
  cell (rdx12t_fill_1) {
    area : 2.4192;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
  }
}
