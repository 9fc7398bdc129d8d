library (ifstac_typ) {
  comment : "Ifstac: tables from this project's own ngspice runs via current-source models; header units and thresholds read from the kit's sg13g2_stdcell_typ_1p20V_25C.lib. Timing checks by bisection on ngspice runs to 1 ps: setup/recovery/hold are the smallest separation at which the output still switches as the late (hold) or early (setup, recovery) edge order says with at most 10% pushout of its delay over edges far apart; removal and a latch's hold, where the wanted output holds, allow a 10% VDD glitch; min_pulse_width is the narrowest pulse meeting the same pushout. internal_power = supply energy - C*VDD^2 on a rising output (none on a falling one), less leakage, over a window that ends when the output is within 1% of its rail and the supply current back within 50% of the leakage current. Every arc and power table is measured in every state it exists in: a group without `when` holds the greatest over them at each index point; states differing by more than 2% also get a `when` group each.";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  slew_derate_from_library : 1;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (ifstac_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (ifstac_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (ifstac_mpw) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (ifstac_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.001, 0.0648, 0.3");
  }
  cell (sg13g2_slgcp_1) {
    area : 30.8448;
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    cell_leakage_power : 367.155;
    leakage_power () {
      value : 379.06;
      when : "!GATE&!CLK&!SCE&!GCLK";
    }
    leakage_power () {
      value : 323.28;
      when : "!GATE&!CLK&SCE&!GCLK";
    }
    leakage_power () {
      value : 349.081;
      when : "!GATE&CLK&!SCE&!GCLK";
    }
    leakage_power () {
      value : 448.584;
      when : "!GATE&CLK&!SCE&GCLK";
    }
    leakage_power () {
      value : 383.479;
      when : "!GATE&CLK&SCE&!GCLK";
    }
    leakage_power () {
      value : 372.096;
      when : "!GATE&CLK&SCE&GCLK";
    }
    leakage_power () {
      value : 345.6;
      when : "GATE&!CLK&!SCE&!GCLK";
    }
    leakage_power () {
      value : 298.477;
      when : "GATE&!CLK&SCE&!GCLK";
    }
    leakage_power () {
      value : 405.808;
      when : "GATE&CLK&!SCE&!GCLK";
    }
    leakage_power () {
      value : 394.424;
      when : "GATE&CLK&!SCE&GCLK";
    }
    leakage_power () {
      value : 358.678;
      when : "GATE&CLK&SCE&!GCLK";
    }
    leakage_power () {
      value : 347.293;
      when : "GATE&CLK&SCE&GCLK";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    statetable ("GATE CLK SCE", "int_GATE") {
      table : "L L L : - : L, L L H : - : H, L H L : - : N, L H H : - : N, H L L : - : H, H L H : - : H, H H L : - : N, H H H : - : N";
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
    pin (GATE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00274402;
      rise_capacitance : 0.00274402;
      fall_capacitance : 0.00235368;
      clock_gate_enable_pin : true;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SCE";
        sdf_cond : "SCE == 1'b0";
        rise_constraint (ifstac_constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0500531, -0.018754, -0.00772266, -0.00551953", \
            "-0.197325, -0.152924, -0.139605, -0.136326", \
            "-0.301184, -0.252813, -0.23734, -0.232537", \
            "-0.404306, -0.357856, -0.342844, -0.337365" \
          );
        }
        fall_constraint (ifstac_constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0729671, 0.0130462, 0.0718207, 0.123384", \
            "-0.20785, -0.135354, -0.0751331, -0.01863", \
            "-0.297252, -0.247588, -0.191656, -0.13515", \
            "-0.383726, -0.359857, -0.311106, -0.259694" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SCE";
        sdf_cond : "SCE == 1'b0";
        rise_constraint (ifstac_constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0902639, 0.048843, 0.0546054, 0.06685", \
            "0.242936, 0.189274, 0.193315, 0.204522", \
            "0.35846, 0.295345, 0.298261, 0.307584", \
            "0.475754, 0.405127, 0.406743, 0.417744" \
          );
        }
        fall_constraint (ifstac_constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0915445, 0.00652312, -0.0478805, -0.104871", \
            "0.239725, 0.153575, 0.0979777, 0.0381388", \
            "0.352925, 0.265504, 0.211812, 0.153037", \
            "0.46847, 0.380577, 0.329925, 0.272487" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00574433;
      rise_capacitance : 0.00574433;
      fall_capacitance : 0.00540326;
      clock : true;
      clock_gate_clock_pin : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (ifstac_mpw) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.111056, 0.267522, 0.385132, 0.519388");
        }
      }
    }
    pin (SCE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00252179;
      rise_capacitance : 0.00252179;
      fall_capacitance : 0.00239461;
      clock_gate_test_pin : true;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!GATE";
        sdf_cond : "GATE == 1'b0";
        rise_constraint (ifstac_constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0546633, -0.0236463, -0.0123562, -0.0103491", \
            "-0.212817, -0.169193, -0.15585, -0.152555", \
            "-0.328985, -0.281749, -0.265627, -0.260362", \
            "-0.449152, -0.402487, -0.385575, -0.380185" \
          );
        }
        fall_constraint (ifstac_constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0810882, 0.00489234, 0.0633258, 0.11453", \
            "-0.202917, -0.128196, -0.0675438, -0.0129834", \
            "-0.285018, -0.228605, -0.172535, -0.117636", \
            "-0.365724, -0.333226, -0.283584, -0.232762" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!GATE";
        sdf_cond : "GATE == 1'b0";
        rise_constraint (ifstac_constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0955217, 0.0541419, 0.0596668, 0.0719708", \
            "0.258289, 0.2056, 0.209906, 0.220258", \
            "0.384634, 0.323275, 0.326238, 0.336006", \
            "0.517446, 0.448666, 0.450274, 0.460805" \
          );
        }
        fall_constraint (ifstac_constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0994477, 0.014677, -0.0393855, -0.0965918", \
            "0.230756, 0.145766, 0.0908705, 0.0324586", \
            "0.332846, 0.246213, 0.192494, 0.134156", \
            "0.439493, 0.352176, 0.301106, 0.245239" \
          );
        }
      }
    }
    pin (GCLK) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      state_function : "CLK&int_GATE";
      clock_gate_out_pin : true;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0716668, 0.140388, 0.183766, 0.255035, 0.374098, 0.57234, 0.902548", \
            "0.100045, 0.168584, 0.212019, 0.283359, 0.402472, 0.60075, 0.930974", \
            "0.123101, 0.19287, 0.236321, 0.307699, 0.426852, 0.625166, 0.955414", \
            "0.156897, 0.229849, 0.2737, 0.345135, 0.464249, 0.662567, 0.992828", \
            "0.202045, 0.281638, 0.325495, 0.397167, 0.516739, 0.715001, 1.04519", \
            "0.260942, 0.354061, 0.398671, 0.47045, 0.589806, 0.788367, 1.11895", \
            "0.340435, 0.455537, 0.503822, 0.577395, 0.698137, 0.897424, 1.22801" \
          );
        }
        rise_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0185646, 0.104231, 0.166191, 0.269175, 0.441853, 0.729679, 1.20909", \
            "0.018765, 0.104248, 0.166192, 0.269189, 0.441846, 0.729638, 1.20914", \
            "0.0211531, 0.104592, 0.16627, 0.269177, 0.44183, 0.729676, 1.20911", \
            "0.0259, 0.1067, 0.167576, 0.269868, 0.441957, 0.729644, 1.20914", \
            "0.0348025, 0.110323, 0.169856, 0.271638, 0.443297, 0.730497, 1.20918", \
            "0.0485904, 0.120091, 0.175777, 0.274661, 0.445338, 0.732175, 1.21065", \
            "0.0681018, 0.142317, 0.192426, 0.285801, 0.452667, 0.736777, 1.21375" \
          );
        }
        cell_fall (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0596591, 0.116024, 0.152216, 0.210902, 0.305298, 0.462826, 0.725568", \
            "0.0925133, 0.148833, 0.185136, 0.243865, 0.338314, 0.49588, 0.758642", \
            "0.118846, 0.176761, 0.21318, 0.271791, 0.366262, 0.523849, 0.78663", \
            "0.155279, 0.216999, 0.254141, 0.31253, 0.406885, 0.564417, 0.827167", \
            "0.202717, 0.271603, 0.309872, 0.367842, 0.462126, 0.619634, 0.88228", \
            "0.262618, 0.344296, 0.384973, 0.441725, 0.535362, 0.692567, 0.95529", \
            "0.336588, 0.439176, 0.483359, 0.538114, 0.63086, 0.787488, 1.04978" \
          );
        }
        fall_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0148556, 0.0809063, 0.127987, 0.20359, 0.329664, 0.541152, 0.897379", \
            "0.0152537, 0.0809706, 0.127997, 0.203584, 0.329604, 0.541158, 0.897318", \
            "0.0184944, 0.0817378, 0.12818, 0.203586, 0.329454, 0.541136, 0.897407", \
            "0.0244032, 0.084951, 0.130074, 0.204553, 0.329447, 0.541138, 0.897397", \
            "0.0337185, 0.0912322, 0.133769, 0.206675, 0.33009, 0.541598, 0.897578", \
            "0.0472043, 0.103286, 0.140817, 0.210014, 0.330142, 0.542075, 0.89811", \
            "0.0670595, 0.123929, 0.153694, 0.215814, 0.32986, 0.542147, 0.898459" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (ifstac_power) {
          values ( \
            "0.0111998, 0.0117258, 0.0116651", \
            "0.0111817, 0.0116276, 0.0118057", \
            "0.0244399, 0.0240018, 0.0241812" \
          );
        }
        fall_power (ifstac_power) {
          values ( \
            "0.0272318, 0.027776, 0.0278043", \
            "0.0275696, 0.027984, 0.0281165", \
            "0.0417786, 0.0411158, 0.041296" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "!GATE&!SCE";
        fall_power (ifstac_power) {
          values ( \
            "0.0272318, 0.027776, 0.0278043", \
            "0.0275696, 0.027984, 0.0281165", \
            "0.0417786, 0.0411158, 0.041296" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "(GATE) | (SCE)";
        fall_power (ifstac_power) {
          values ( \
            "0.0170571, 0.017675, 0.017694", \
            "0.0173747, 0.0178558, 0.0179957", \
            "0.0317182, 0.0312058, 0.0314006" \
          );
        }
      }
    }
  }
}
