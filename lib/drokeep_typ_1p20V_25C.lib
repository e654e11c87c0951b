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
            "0.206409, 0.234472, 0.315699", \
            "0.231295, 0.259404, 0.340836", \
            "0.295862, 0.324445, 0.406848" \
          );
        }
        rise_transition (dk_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.0540883, 0.0759515, 0.160546", \
            "0.0541045, 0.0759529, 0.16053", \
            "0.0554044, 0.0766549, 0.160777" \
          );
        }
        cell_fall (dk_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.210265, 0.250706, 0.390565", \
            "0.2322, 0.272605, 0.412639", \
            "0.33428, 0.374413, 0.514534" \
          );
        }
        fall_transition (dk_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.0726552, 0.114569, 0.290519", \
            "0.072675, 0.114546, 0.290524", \
            "0.0734025, 0.114993, 0.290591" \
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
            "0.0224032, 0.0231741, 0.0249557", \
            "0.0222388, 0.0230166, 0.0248463", \
            "0.0223589, 0.0231629, 0.0251466" \
          );
        }
        fall_power (dk_power_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.002, 0.008, 0.032");
          values ( \
            "0.027325, 0.027449, 0.0275969", \
            "0.0263996, 0.0265179, 0.0266902", \
            "0.0258672, 0.0259329, 0.0261077" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00931183;
      rise_capacitance : 0.00970425;
      fall_capacitance : 0.00891942;
      max_transition : 0.32;
      internal_power () {
        when : "!((A0&B0)|(A1&B1)|(A2&B2)|(A3&B3))";
        related_pg_pin : "VDD";
        rise_power (dk_passive_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("0.00272769, 0.00272682, 0.0027277");
        }
        fall_power (dk_passive_3) {
          index_1 ("0.02, 0.08, 0.32");
          values ("-0.0012179, -0.00149934, -0.00169684");
        }
      }
    }
    pin (A0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0017078;
      rise_capacitance : 0.00171038;
      fall_capacitance : 0.00170523;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0148437, -0.0414063, -0.0976562" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.175781, -0.200781, -0.264844" \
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
            "-0.136719, -0.135156, -0.167969" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0017069;
      rise_capacitance : 0.0017096;
      fall_capacitance : 0.00170419;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0148437, -0.0414063, -0.0976562" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.175781, -0.200781, -0.264844" \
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
            "-0.136719, -0.135156, -0.167969" \
          );
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00170693;
      rise_capacitance : 0.00170964;
      fall_capacitance : 0.00170422;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0148437, -0.0414063, -0.0976562" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.175781, -0.200781, -0.264844" \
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
            "-0.136719, -0.135156, -0.167969" \
          );
        }
      }
    }
    pin (A3) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00171172;
      rise_capacitance : 0.00171453;
      fall_capacitance : 0.0017089;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.0148437, -0.0414063, -0.0976562" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.175781, -0.200781, -0.264844" \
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
            "-0.136719, -0.135156, -0.167969" \
          );
        }
      }
    }
    pin (B0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00181309;
      rise_capacitance : 0.00195771;
      fall_capacitance : 0.00166847;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.00703125, -0.0335938, -0.0882813" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.164844, -0.189844, -0.253906" \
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
            "-0.14375, -0.142188, -0.176563" \
          );
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00181255;
      rise_capacitance : 0.00195718;
      fall_capacitance : 0.00166793;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.00703125, -0.0335938, -0.0882813" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.164844, -0.189844, -0.253906" \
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
            "-0.14375, -0.142188, -0.176563" \
          );
        }
      }
    }
    pin (B2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00181261;
      rise_capacitance : 0.00195723;
      fall_capacitance : 0.00166798;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.00703125, -0.0335938, -0.0882813" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.164844, -0.189844, -0.253906" \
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
            "-0.14375, -0.142188, -0.176563" \
          );
        }
      }
    }
    pin (B3) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00181346;
      rise_capacitance : 0.00195817;
      fall_capacitance : 0.00166874;
      max_transition : 0.32;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.00703125, -0.0335938, -0.0882813" \
          );
        }
        fall_constraint (dk_constraint_1x3) {
          index_1 ("0.08");
          index_2 ("0.02, 0.08, 0.32");
          values ( \
            "-0.164844, -0.189844, -0.253906" \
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
            "-0.14375, -0.142188, -0.176563" \
          );
        }
      }
    }
  }
}
