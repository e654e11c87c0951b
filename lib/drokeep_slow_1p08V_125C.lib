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
            "0.294394, 0.334197, 0.454969", \
            "0.320741, 0.360702, 0.481685", \
            "0.405835, 0.44608, 0.568075" \
          );
        }
        rise_transition (dk_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.0771066, 0.109898, 0.242001", \
            "0.0771317, 0.109862, 0.241975", \
            "0.0774677, 0.110136, 0.241944" \
          );
        }
        cell_fall (dk_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.301322, 0.366802, 0.602852", \
            "0.321815, 0.387309, 0.623703", \
            "0.426987, 0.491927, 0.728656" \
          );
        }
        fall_transition (dk_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.114471, 0.188116, 0.491829", \
            "0.114429, 0.188133, 0.4918", \
            "0.114478, 0.188123, 0.491724" \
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
            "0.0174786, 0.0180029, 0.0192374", \
            "0.0173612, 0.0178996, 0.0191615", \
            "0.0173521, 0.017901, 0.0192692" \
          );
        }
        fall_power (dk_power_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.0188964, 0.0190044, 0.0190808", \
            "0.0181244, 0.0182324, 0.0183322", \
            "0.0174373, 0.0175128, 0.0176351" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00904987;
      rise_capacitance : 0.00943176;
      fall_capacitance : 0.00866799;
      max_transition : 0.32;
      internal_power () {
        when : "!((A0&B0)|(A1&B1)|(A2&B2)|(A3&B3))";
        related_pg_pin : "VDD";
        rise_power (dk_passive_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.00223068, 0.00223265, 0.00223732");
        }
        fall_power (dk_passive_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("-0.00100142, -0.00122562, -0.0013948");
        }
      }
    }
    pin (A0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00177857;
      rise_capacitance : 0.00178688;
      fall_capacitance : 0.00177027;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0351562, -0.065625, -0.144531" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.235156, -0.261719, -0.346875" \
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
            "-0.178906, -0.173438, -0.20625" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00177772;
      rise_capacitance : 0.00178614;
      fall_capacitance : 0.00176931;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0351562, -0.065625, -0.144531" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.235156, -0.261719, -0.346875" \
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
            "-0.179688, -0.173438, -0.20625" \
          );
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00177776;
      rise_capacitance : 0.00178619;
      fall_capacitance : 0.00176934;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0351562, -0.065625, -0.144531" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.235156, -0.261719, -0.346875" \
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
            "-0.179688, -0.173438, -0.20625" \
          );
        }
      }
    }
    pin (A3) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00178204;
      rise_capacitance : 0.00179058;
      fall_capacitance : 0.0017735;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0351562, -0.065625, -0.144531" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.235156, -0.261719, -0.346875" \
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
            "-0.179688, -0.173438, -0.20625" \
          );
        }
      }
    }
    pin (B0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00184646;
      rise_capacitance : 0.00199501;
      fall_capacitance : 0.00169792;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0210938, -0.0515625, -0.128906" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.220312, -0.246875, -0.332031" \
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
            "-0.192969, -0.186719, -0.221094" \
          );
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00184592;
      rise_capacitance : 0.00199446;
      fall_capacitance : 0.00169737;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0210938, -0.0515625, -0.128906" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.220312, -0.246875, -0.332031" \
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
            "-0.192969, -0.186719, -0.221094" \
          );
        }
      }
    }
    pin (B2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00184599;
      rise_capacitance : 0.00199454;
      fall_capacitance : 0.00169744;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0210938, -0.0515625, -0.128906" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.220312, -0.246875, -0.332031" \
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
            "-0.192969, -0.186719, -0.221094" \
          );
        }
      }
    }
    pin (B3) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00184678;
      rise_capacitance : 0.00199539;
      fall_capacitance : 0.00169817;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0210938, -0.0515625, -0.128906" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.220312, -0.246875, -0.332031" \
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
            "-0.192969, -0.186719, -0.221094" \
          );
        }
      }
    }
  }
}
