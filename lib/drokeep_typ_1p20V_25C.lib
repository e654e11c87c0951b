/*
 drokeep_typ_1p20V_25C: dk_col4_conv, Drokeep domino read column, characterized by drokeep.char (ngspice, mos_tt, 1.2 V, 25 C)
 from the extracted netlist.  Generated file: edit drokeep/char, not this text.
 Units and thresholds as sg13g2_stdcell; internal energy = VDD*(Q_VDD+Q_VSS)/2 - C*VDD^2/2.
 Constraints: data slew 0.08 ns by CLK slew, OUT load 0.008 pF, bisection resolution 0.78125 ps,
 setup rise: clk-to-out delay at most 10 % over an early datum; setup fall and hold: OUT under
 10 % of VDD.  Leakage states: precharge, evaluate with every leg off, evaluate with OUT high.
*/
library (drokeep_typ_1p20V_25C) {
  comment : "Drokeep dk_col4_conv, drokeep_typ_1p20V_25C";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (drokeep_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : drokeep_typ_1p20V_25C;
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
    cell_leakage_power : 86.3148;
    leakage_power () {
      value : 96.2287;
      when : "!CLK";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 88.2988;
      when : "CLK&!((A0&B0)|(A1&B1)|(A2&B2)|(A3&B3))";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 74.417;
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
            "0.178863, 0.203808, 0.280259", \
            "0.203891, 0.228907, 0.305562", \
            "0.2684, 0.294248, 0.372105" \
          );
        }
        rise_transition (dk_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.0485802, 0.0698764, 0.155676", \
            "0.0485588, 0.0699548, 0.155581", \
            "0.050093, 0.0712742, 0.156039" \
          );
        }
        cell_fall (dk_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.189548, 0.228732, 0.367868", \
            "0.211271, 0.250414, 0.389757", \
            "0.312245, 0.351133, 0.490702" \
          );
        }
        fall_transition (dk_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.0698988, 0.112802, 0.290887", \
            "0.0700198, 0.112793, 0.290884", \
            "0.0707612, 0.113287, 0.290879" \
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
            "0.021744, 0.0224119, 0.0239863", \
            "0.0215902, 0.0222674, 0.0238937", \
            "0.0217325, 0.0224561, 0.0242664" \
          );
        }
        fall_power (dk_power_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.0231636, 0.0232923, 0.0234059", \
            "0.0222023, 0.022323, 0.0224663", \
            "0.0216868, 0.0217572, 0.0219282" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00935304;
      rise_capacitance : 0.00974008;
      fall_capacitance : 0.008966;
      max_transition : 0.32;
      internal_power () {
        when : "!((A0&B0)|(A1&B1)|(A2&B2)|(A3&B3))";
        related_pg_pin : "VDD";
        rise_power (dk_passive_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.00281116, 0.00280923, 0.00281034");
        }
        fall_power (dk_passive_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("-0.00136401, -0.00164154, -0.00183237");
        }
      }
    }
    pin (A0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00179523;
      rise_capacitance : 0.00179916;
      fall_capacitance : 0.00179131;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0125, -0.0390625, -0.0953125" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.15625, -0.18125, -0.244531" \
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
            "-0.114063, -0.1125, -0.142969" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0017944;
      rise_capacitance : 0.00179844;
      fall_capacitance : 0.00179035;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0125, -0.0390625, -0.0953125" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.15625, -0.18125, -0.244531" \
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
            "-0.114063, -0.1125, -0.142969" \
          );
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00179444;
      rise_capacitance : 0.00179848;
      fall_capacitance : 0.00179039;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0125, -0.0390625, -0.0953125" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.15625, -0.18125, -0.244531" \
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
            "-0.114063, -0.1125, -0.142969" \
          );
        }
      }
    }
    pin (A3) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00179873;
      rise_capacitance : 0.0018029;
      fall_capacitance : 0.00179457;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0125, -0.0390625, -0.0953125" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.15625, -0.18125, -0.244531" \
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
            "-0.114063, -0.1125, -0.142969" \
          );
        }
      }
    }
    pin (B0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00186719;
      rise_capacitance : 0.00201433;
      fall_capacitance : 0.00172005;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.00390625, -0.03125, -0.0859375" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.145313, -0.170313, -0.233594" \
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
            "-0.121094, -0.119531, -0.153125" \
          );
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00186665;
      rise_capacitance : 0.00201379;
      fall_capacitance : 0.00171951;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.00390625, -0.03125, -0.0859375" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.145313, -0.170313, -0.233594" \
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
            "-0.121094, -0.119531, -0.153125" \
          );
        }
      }
    }
    pin (B2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00186673;
      rise_capacitance : 0.00201387;
      fall_capacitance : 0.00171958;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.00390625, -0.03125, -0.0859375" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.145313, -0.170313, -0.233594" \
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
            "-0.121094, -0.119531, -0.153125" \
          );
        }
      }
    }
    pin (B3) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00186758;
      rise_capacitance : 0.00201483;
      fall_capacitance : 0.00172033;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.00390625, -0.03125, -0.0859375" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.145313, -0.170313, -0.233594" \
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
            "-0.121094, -0.119531, -0.153125" \
          );
        }
      }
    }
  }
}
