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
    area : 152.4096;
    cell_leakage_power : 549.714;
    leakage_power () {
      value : 567.393;
      when : "!CLK";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 612.544;
      when : "CLK&!((A0&B0)|(A1&B1)|(A2&B2)|(A3&B3))";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 469.206;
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
            "0.342466, 0.387493, 0.516229", \
            "0.368753, 0.413947, 0.5429", \
            "0.452931, 0.498163, 0.628059" \
          );
        }
        rise_transition (dk_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.0864793, 0.119894, 0.250038", \
            "0.0863228, 0.119758, 0.25005", \
            "0.0866878, 0.120045, 0.250006" \
          );
        }
        cell_fall (dk_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.334885, 0.402025, 0.638816", \
            "0.355599, 0.422743, 0.659831", \
            "0.461052, 0.527739, 0.764962" \
          );
        }
        fall_transition (dk_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.118126, 0.190054, 0.490764", \
            "0.118203, 0.190059, 0.49074", \
            "0.118192, 0.19019, 0.490729" \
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
            "0.0180739, 0.0186966, 0.0201075", \
            "0.0179541, 0.0185884, 0.0200271", \
            "0.0179217, 0.0185524, 0.0200804" \
          );
        }
        fall_power (dk_power_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.0222741, 0.0223826, 0.0224896", \
            "0.0215237, 0.0216326, 0.0217596", \
            "0.0208572, 0.0209364, 0.0210695" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00900918;
      rise_capacitance : 0.00939741;
      fall_capacitance : 0.00862095;
      max_transition : 0.32;
      internal_power () {
        when : "!((A0&B0)|(A1&B1)|(A2&B2)|(A3&B3))";
        related_pg_pin : "VDD";
        rise_power (dk_passive_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.00216501, 0.00216733, 0.00217155");
        }
        fall_power (dk_passive_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("-0.000882357, -0.00111023, -0.0012844");
        }
      }
    }
    pin (A0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00169095;
      rise_capacitance : 0.00169748;
      fall_capacitance : 0.00168442;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0398438, -0.0695313, -0.148438" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.269531, -0.296094, -0.379687" \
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
            "-0.219531, -0.213281, -0.245312" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00169001;
      rise_capacitance : 0.00169667;
      fall_capacitance : 0.00168336;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0398438, -0.0695313, -0.148438" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.269531, -0.296094, -0.379687" \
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
            "-0.219531, -0.213281, -0.245312" \
          );
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00169005;
      rise_capacitance : 0.0016967;
      fall_capacitance : 0.0016834;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0398438, -0.0695313, -0.148438" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.269531, -0.296094, -0.379687" \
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
            "-0.219531, -0.213281, -0.245312" \
          );
        }
      }
    }
    pin (A3) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00169481;
      rise_capacitance : 0.00170157;
      fall_capacitance : 0.00168805;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0398438, -0.0695313, -0.147656" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.269531, -0.296094, -0.379687" \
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
            "-0.219531, -0.213281, -0.245312" \
          );
        }
      }
    }
    pin (B0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00179322;
      rise_capacitance : 0.00193979;
      fall_capacitance : 0.00164666;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0257813, -0.0554687, -0.132812" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.254687, -0.28125, -0.365625" \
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
            "-0.233594, -0.226562, -0.258594" \
          );
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00179269;
      rise_capacitance : 0.00193925;
      fall_capacitance : 0.00164612;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0257813, -0.0554687, -0.132812" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.254687, -0.28125, -0.365625" \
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
            "-0.233594, -0.226562, -0.258594" \
          );
        }
      }
    }
    pin (B2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00179274;
      rise_capacitance : 0.00193931;
      fall_capacitance : 0.00164618;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0257813, -0.0554687, -0.132812" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.254687, -0.28125, -0.365625" \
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
            "-0.233594, -0.226562, -0.258594" \
          );
        }
      }
    }
    pin (B3) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00179353;
      rise_capacitance : 0.00194014;
      fall_capacitance : 0.00164692;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0257813, -0.0554687, -0.132812" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.254687, -0.28125, -0.365625" \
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
            "-0.233594, -0.226562, -0.259375" \
          );
        }
      }
    }
  }
}
