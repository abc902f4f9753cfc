/* written by rdx12t.liberty from the ngspice measurements of rdx12t.characterise
   on the netlists of signoff extract; change the generators, not this file */
library (rdx12t_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (rdx12t_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : rdx12t_slow_1p08V_125C;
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
    cell_leakage_power : 303.455;
    leakage_power () {
      value : 131.915;
      when : "!A";
    }
    leakage_power () {
      value : 474.996;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00353793;
      rise_capacitance : 0.00353775;
      rise_capacitance_range (0.00353587, 0.00353946);
      fall_capacitance : 0.00353812;
      fall_capacitance_range (0.00353678, 0.00353993);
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
            "0.0281162, 0.194029, 0.491738, 0.802279, 1.31981", \
            "0.0748726, 0.26432, 0.562572, 0.873295, 1.39095", \
            "0.126353, 0.472913, 0.776352, 1.08708, 1.60479", \
            "0.158668, 0.675548, 1.06239, 1.37301, 1.89046", \
            "0.191464, 0.946217, 1.53839, 1.93764, 2.46314" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0190167, 0.25359, 0.679753, 1.12446, 1.86565", \
            "0.0507247, 0.253585, 0.679749, 1.12446, 1.86565", \
            "0.118179, 0.321718, 0.68442, 1.12446, 1.86565", \
            "0.182535, 0.479827, 0.768643, 1.14896, 1.86565", \
            "0.28778, 0.741556, 1.07114, 1.3592, 1.95529" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0260857, 0.1669, 0.419798, 0.683635, 1.12337", \
            "0.0736351, 0.239256, 0.492561, 0.756536, 1.19635", \
            "0.132775, 0.450249, 0.712214, 0.975941, 1.41565", \
            "0.176042, 0.653259, 1.00567, 1.26993, 1.70888", \
            "0.230716, 0.935207, 1.47658, 1.84028, 2.29819" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.0151818, 0.202095, 0.541762, 0.896218, 1.48698", \
            "0.045439, 0.202097, 0.541762, 0.896218, 1.48698", \
            "0.111641, 0.277041, 0.550455, 0.896218, 1.48698", \
            "0.176189, 0.429488, 0.644263, 0.93139, 1.48749", \
            "0.281815, 0.679148, 0.950264, 1.15892, 1.60133" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "0.00355589, 0.00384036, 0.00385951, 0.00386417, 0.00386697", \
            "0.00343974, 0.00368031, 0.00378919, 0.00382278, 0.00384499", \
            "0.00396684, 0.00365415, 0.00370877, 0.00375452, 0.00379583", \
            "0.00490038, 0.00397322, 0.00381189, 0.00379498, 0.00380485", \
            "0.00698892, 0.00501577, 0.00438726, 0.00416912, 0.00402817" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.18, 0.3");
          values ( \
            "-0.000468895, -0.000198588, -0.000182864, -0.000179168, -0.000177039", \
            "-0.000631321, -0.000343259, -0.000247448, -0.000219959, -0.000202291", \
            "-7.33536e-05, -0.000370517, -0.000309997, -0.00027089, -0.000238838", \
            "0.000893833, -3.31533e-05, -0.000190684, -0.000210343, -0.000209582", \
            "0.00302405, 0.00109099, 0.000433628, 0.000206414, 5.44991e-05" \
          );
        }
      }
    }
  }
  cell (rdx12t_tiehi) {
    area : 4.8384;
    cell_leakage_power : 5.18981;
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
  cell (rdx12t_tielo) {
    area : 4.8384;
    cell_leakage_power : 3.98613;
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
