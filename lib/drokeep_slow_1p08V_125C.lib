/*
 drokeep_slow_1p08V_125C: dk_col4_conv, Drokeep domino read column, characterized by drokeep.char (ngspice, mos_ss, 1.08 V, 125 C)
 from the extracted netlist.  Generated file: edit drokeep/char, not this text.
 Units and thresholds as sg13g2_stdcell; internal energy = VDD*(Q_VDD+Q_VSS)/2 - C*VDD^2/2.
 Constraints: data slew 0.08 ns by CLK slew, OUT load 0.008 pF, bisection resolution 0.78125 ps,
 setup rise: clk-to-out delay at most 10 % over an early datum; setup fall and hold: OUT under
 10 % of VDD.  Leakage states: precharge, evaluate with every leg off, evaluate with OUT high.
*/
library (drokeep_slow_1p08V_125C) {
  comment : "Drokeep dk_col4_conv, drokeep_slow_1p08V_125C";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (drokeep_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : drokeep_slow_1p08V_125C;
  lu_table_template (dk_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.32");
    index_2 ("0.002, 0.008, 0.032");
  }
  power_lut_template (dk_power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.32");
    index_2 ("0.002, 0.008, 0.032");
  }
  power_lut_template (dk_passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.08, 0.32");
  }
  lu_table_template (dk_constraint_1x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.08");
    index_2 ("0.02, 0.08, 0.32");
  }
  cell (dk_col4_conv) {
    area : 63.504;
    cell_leakage_power : 1109.16;
    leakage_power () {
      value : 1175.28;
      when : "!CLK";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1322.41;
      when : "CLK&!((A0&B0)|(A1&B1)|(A2&B2)|(A3&B3))";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 829.804;
      when : "CLK&((A0&B0)|(A1&B1)|(A2&B2)|(A3&B3))";
      related_pg_pin : "VDD";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (OUT) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.032;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (dk_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.154331, 0.173464, 0.230881", \
            "0.178844, 0.197975, 0.255469", \
            "0.242901, 0.262668, 0.321093" \
          );
        }
        rise_transition (dk_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.0371891, 0.0537169, 0.119266", \
            "0.0372269, 0.0537614, 0.119267", \
            "0.0389651, 0.0553771, 0.120048" \
          );
        }
        cell_fall (dk_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.226172, 0.276965, 0.459811", \
            "0.249899, 0.300696, 0.483466", \
            "0.359137, 0.40896, 0.590365" \
          );
        }
        fall_transition (dk_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.0829848, 0.138929, 0.368324", \
            "0.0830504, 0.138927, 0.36828", \
            "0.0821532, 0.138235, 0.367877" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : "VDD";
        rise_power (dk_power_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.0253374, 0.025714, 0.0264001", \
            "0.0250467, 0.0254196, 0.0261255", \
            "0.0250248, 0.025402, 0.0261759" \
          );
        }
        fall_power (dk_power_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.0215878, 0.0217965, 0.0222371", \
            "0.0207424, 0.0209501, 0.0213858", \
            "0.0202109, 0.020366, 0.0207162" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0110188;
      rise_capacitance : 0.0111263;
      fall_capacitance : 0.0109114;
      max_transition : 0.32;
      internal_power () {
        when : "!((A0&B0)|(A1&B1)|(A2&B2)|(A3&B3))";
        related_pg_pin : "VDD";
        rise_power (dk_passive_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.00323963, 0.00324767, 0.003249");
        }
        fall_power (dk_passive_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("-0.00211502, -0.00236967, -0.00252004");
        }
      }
    }
    pin (A0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00287912;
      rise_capacitance : 0.00292094;
      fall_capacitance : 0.00283731;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.003125, -0.0289063, -0.0835938" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.127344, -0.151563, -0.214063" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0929688, -0.090625, -0.101562" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.002751;
      rise_capacitance : 0.00279767;
      fall_capacitance : 0.00270434;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.00390625, -0.0296875, -0.084375" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.128125, -0.152344, -0.214844" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0921875, -0.0898438, -0.1" \
          );
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00287869;
      rise_capacitance : 0.00292049;
      fall_capacitance : 0.00283688;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.003125, -0.0289063, -0.0835938" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.127344, -0.151563, -0.214063" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0929688, -0.090625, -0.101562" \
          );
        }
      }
    }
    pin (A3) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00275057;
      rise_capacitance : 0.00279723;
      fall_capacitance : 0.00270392;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.00390625, -0.0296875, -0.084375" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.128125, -0.152344, -0.214844" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0921875, -0.0898438, -0.1" \
          );
        }
      }
    }
    pin (B0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00313367;
      rise_capacitance : 0.00342357;
      fall_capacitance : 0.00284377;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.0078125, -0.01875, -0.071875" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.11875, -0.142969, -0.205469" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.100781, -0.0992188, -0.120312" \
          );
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00344026;
      rise_capacitance : 0.00372126;
      fall_capacitance : 0.00315927;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.00859375, -0.0179688, -0.0703125" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.117969, -0.142188, -0.203906" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.101562, -0.1, -0.121875" \
          );
        }
      }
    }
    pin (B2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00316967;
      rise_capacitance : 0.00344919;
      fall_capacitance : 0.00289015;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.0078125, -0.01875, -0.071875" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.11875, -0.142969, -0.205469" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.100781, -0.0992188, -0.121094" \
          );
        }
      }
    }
    pin (B3) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00343965;
      rise_capacitance : 0.00372049;
      fall_capacitance : 0.00315881;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "0.00859375, -0.0179688, -0.0703125" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.117969, -0.142188, -0.203906" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.101562, -0.1, -0.121875" \
          );
        }
      }
    }
  }
}
