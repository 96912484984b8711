/* Test library with an unknown time unit */
library (bad_unit) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1ohm";
  time_unit : "1fortnight";
  voltage_unit : "1V";
  voltage_map (vdd, 1.25);
  voltage_map (iovdd, 3.1);
  voltage_map (iovss, 0);
  voltage_map (vss, 0);
  input_threshold_pct_rise : 45;
  input_threshold_pct_fall : 55;
  output_threshold_pct_rise : 40;
  output_threshold_pct_fall : 60;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 0.5;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.25;
  operating_conditions (bad_unit) {
    process : 1;
    temperature : 27;
    voltage : 1.25;
  }
  default_operating_conditions : bad_unit;
  input_voltage (pad) {
    vih : 2.1;
    vil : 0.8;
    vimax : 3.4;
    vimin : -0.3;
  }
  input_voltage (core) {
    vih : 0.9;
    vil : 0.35;
    vimax : 1.35;
    vimin : -0.1;
  }
  output_voltage (pad) {
    voh : 2.7;
    vol : 0.4;
    vomax : 3.2;
    vomin : -0.2;
  }
  output_voltage (core) {
    voh : 1.1;
    vol : 0.15;
    vomax : 1.3;
    vomin : -0.05;
  }
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("100, 200, 400");
  }
  lu_table_template (load_first_3x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("100, 200, 400");
    index_2 ("10, 100");
  }
  cell (toy_out) {
    pad_cell : true;
    area : 900;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "c2p";
      drive_current : 8;
      output_voltage : "pad";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 1500;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("20, 80");
          index_2 ("150, 300, 600");
          values ( \
            "11, 12, 14", \
            "15, 17, 20" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("10, 100");
          index_2 ("100, 200, 400");
          values ( \
            "21, 22, 24", \
            "25, 27, 30" \
          );
        }
        cell_fall (delay_2x3) {
          values ( \
            "31, 32, 34", \
            "35, 37, 40" \
          );
        }
        fall_transition (delay_2x3) {
          index_1 ("10, 100");
          index_2 ("100, 200, 400");
          values ( \
            "41, 42, 44", \
            "45, 47, 50" \
          );
        }
      }
    }
    pin (c2p) {
      direction : "input";
      capacitance : 12.5;
      input_voltage : "core";
    }
  }
  cell (toy_swapped) {
    area : 900;
    pin (pad) {
      direction : output;
      function : "c2p";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        cell_rise (load_first_3x2) {
          values ( \
            "1, 2", \
            "3, 4", \
            "5, 6" \
          );
        }
      }
    }
    pin (c2p) {
      direction : input;
      capacitance : 7;
    }
  }
  cell (toy_tri) {
    area : 900;
    pin (pad) {
      direction : output;
      function : "c2p";
      three_state : "c2p_en'";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ( \
            "1, 2, 3", \
            "4, 5, 6" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_2x3) {
          values ( \
            "7, 8, 9", \
            "10, 11, 12" \
          );
        }
      }
    }
    pin (c2p) {
      direction : input;
    }
    pin (c2p_en) {
      direction : input;
    }
  }
}
