library (ifstac_typ) {
  comment : "Ifstac: tables from this project's own ngspice runs via current-source models; header units and thresholds read from the kit's sg13g2_stdcell_typ_1p20V_25C.lib. Timing checks by bisection on ngspice runs to 1 ps: setup/recovery/hold are the smallest separation at which the output still switches as the late (hold) or early (setup, recovery) edge order says with at most 10% pushout of its delay over edges far apart; removal and a latch's hold, where the wanted output holds, allow a 10% VDD glitch; min_pulse_width is the narrowest pulse meeting the same pushout. internal_power = supply energy - C*VDD^2 on a rising output (none on a falling one), less leakage.";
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
    cell_leakage_power : 367.156;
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
      value : 345.61;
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
      value : 358.676;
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
            "-0.0731039, 0.0130462, 0.0718207, 0.1235", \
            "-0.207109, -0.136005, -0.0751331, -0.0186637", \
            "-0.29655, -0.247229, -0.191804, -0.13515", \
            "-0.383607, -0.359479, -0.311044, -0.259512" \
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
            "0.0902273, 0.0489234, 0.0548309, 0.0669243", \
            "0.242986, 0.189366, 0.193417, 0.204489", \
            "0.358331, 0.295456, 0.298055, 0.308062", \
            "0.47537, 0.404921, 0.407437, 0.417814" \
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
          values ("0.100255, 0.267476, 0.376926, 0.484056");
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
            "-0.081007, 0.00489234, 0.0633258, 0.11453", \
            "-0.202217, -0.128196, -0.0680259, -0.0129834", \
            "-0.284966, -0.228953, -0.172485, -0.117262", \
            "-0.365669, -0.332701, -0.283219, -0.232263" \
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
            "0.0954961, 0.0538158, 0.0594645, 0.0717539", \
            "0.258479, 0.205635, 0.209662, 0.220718", \
            "0.385361, 0.323377, 0.325652, 0.335887", \
            "0.517456, 0.44874, 0.450169, 0.460633" \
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
            "0.0716671, 0.140388, 0.18376, 0.255017, 0.374043, 0.572242, 0.902472", \
            "0.100041, 0.16858, 0.212013, 0.283339, 0.402417, 0.600651, 0.930903", \
            "0.123103, 0.192877, 0.236327, 0.307689, 0.426804, 0.625071, 0.955343", \
            "0.156905, 0.229858, 0.273706, 0.345143, 0.464235, 0.662497, 0.992774", \
            "0.202057, 0.281647, 0.325507, 0.397182, 0.516732, 0.714982, 1.04516", \
            "0.260961, 0.354077, 0.398697, 0.470478, 0.589834, 0.788358, 1.11895", \
            "0.340437, 0.455565, 0.503866, 0.577436, 0.698155, 0.897434, 1.228" \
          );
        }
        rise_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0185625, 0.104207, 0.166134, 0.269075, 0.441659, 0.729359, 1.20889", \
            "0.0187617, 0.104227, 0.16614, 0.269075, 0.441659, 0.729359, 1.20889", \
            "0.0211463, 0.104576, 0.166218, 0.269084, 0.441659, 0.729359, 1.20889", \
            "0.0258936, 0.106686, 0.167553, 0.269786, 0.441804, 0.72936, 1.20889", \
            "0.0347917, 0.1103, 0.16981, 0.271552, 0.443205, 0.730207, 1.209", \
            "0.0485763, 0.120069, 0.175753, 0.274599, 0.445211, 0.731959, 1.21049", \
            "0.0680823, 0.142283, 0.192391, 0.285764, 0.452515, 0.736648, 1.21359" \
          );
        }
        cell_fall (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0596587, 0.116026, 0.152221, 0.210906, 0.3053, 0.462817, 0.725534", \
            "0.0925138, 0.148834, 0.18514, 0.24387, 0.338317, 0.495871, 0.75861", \
            "0.11885, 0.176763, 0.213187, 0.271797, 0.366266, 0.523843, 0.7866", \
            "0.155281, 0.217001, 0.254149, 0.312537, 0.406889, 0.56441, 0.82714", \
            "0.20272, 0.271602, 0.309884, 0.367852, 0.46213, 0.619634, 0.88224", \
            "0.262622, 0.344301, 0.384985, 0.441733, 0.535369, 0.692568, 0.955261", \
            "0.336602, 0.439186, 0.483373, 0.538132, 0.630873, 0.787488, 1.04977" \
          );
        }
        fall_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014852, 0.0809036, 0.127988, 0.203564, 0.329573, 0.540951, 0.897081", \
            "0.0152493, 0.0809661, 0.127997, 0.203556, 0.329535, 0.54095, 0.897081", \
            "0.0184888, 0.0817343, 0.128181, 0.203552, 0.329396, 0.540947, 0.897081", \
            "0.0244074, 0.0849478, 0.130077, 0.204515, 0.329375, 0.540943, 0.897082", \
            "0.0337091, 0.0912271, 0.133772, 0.206636, 0.330047, 0.541385, 0.897242", \
            "0.0471952, 0.103282, 0.140813, 0.209977, 0.330055, 0.541905, 0.897846", \
            "0.0670504, 0.123917, 0.153679, 0.21578, 0.329771, 0.541944, 0.898142" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (ifstac_power) {
          values ( \
            "0.0112514, 0.0118367, -0.00520638", \
            "0.0111234, 0.01158, -0.000679271", \
            "0.0243955, 0.0239618, 0.0235469" \
          );
        }
        fall_power (ifstac_power) {
          values ( \
            "0.027231, 0.0277959, 0.012294", \
            "0.0275687, 0.0279833, 0.0104911", \
            "0.041779, 0.0411162, 0.00242085" \
          );
        }
      }
    }
  }
}
