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
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 514.054;
    leakage_power () {
      value : 479.728;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 474.186;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 602.466;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 478.752;
      when : "!CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 572.912;
      when : "!CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 565.699;
      when : "!CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 453.529;
      when : "CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 453.094;
      when : "CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 560.284;
      when : "CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 452.554;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 516.523;
      when : "CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 558.923;
      when : "CLK&D&RESET_B&Q&!Q_N";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00346179;
      rise_capacitance : 0.00346179;
      fall_capacitance : 0.00330094;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (ifstac_mpw) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.108144, 0.296914, 0.45155, 0.609785");
        }
        fall_constraint (ifstac_mpw) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.133245, 0.259448, 0.35526, 0.442919");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00138186;
      rise_capacitance : 0.00136989;
      fall_capacitance : 0.00138186;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "RESET_B";
        sdf_cond : "RESET_B == 1'b1";
        rise_constraint (ifstac_constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0441258, 0, 0.0301184, 0.0648545", \
            "-0.159001, -0.130799, -0.101024, -0.0657287", \
            "-0.223185, -0.225399, -0.197323, -0.162975", \
            "-0.275287, -0.31566, -0.296137, -0.264702" \
          );
        }
        fall_constraint (ifstac_constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0217336, 0.0766467, 0.142097, 0.212502", \
            "-0.160632, -0.0800413, -0.0172603, 0.0543681", \
            "-0.241719, -0.202555, -0.149717, -0.0824812", \
            "-0.320133, -0.331078, -0.29415, -0.235507" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "RESET_B";
        sdf_cond : "RESET_B == 1'b1";
        rise_constraint (ifstac_constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.119205, 0.0464773, 0.00540586, -0.0365669", \
            "0.28131, 0.19327, 0.145697, 0.100622", \
            "0.418568, 0.313732, 0.257348, 0.2067", \
            "0.562302, 0.443871, 0.377625, 0.321146" \
          );
        }
        fall_constraint (ifstac_constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.119205, -0.00733852, -0.0864937, -0.167656", \
            "0.297618, 0.172447, 0.0898552, 0.00568025", \
            "0.451775, 0.329469, 0.248379, 0.163969", \
            "0.623017, 0.497428, 0.42135, 0.339312" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00387262;
      rise_capacitance : 0.00377938;
      fall_capacitance : 0.00387262;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        when : "D";
        sdf_cond : "D == 1'b1";
        rise_constraint (ifstac_constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.128426, 0.0554466, 0.014673, -0.0269077", \
            "0.282125, 0.199127, 0.155343, 0.111982", \
            "0.427835, 0.332515, 0.282186, 0.235519", \
            "0.605769, 0.500674, 0.444206, 0.391863" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        when : "D";
        sdf_cond : "D == 1'b1";
        rise_constraint (ifstac_constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.101423, -0.0415849, -0.00695039, 0.0317373", \
            "-0.250325, -0.182208, -0.145697, -0.107113", \
            "-0.382271, -0.30764, -0.268387, -0.227569", \
            "-0.539534, -0.463346, -0.422344, -0.382131" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (ifstac_mpw) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.113164, 0.440357, 0.653757, 0.869933");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.178305, 0.244679, 0.287927, 0.359111, 0.478076, 0.676228, 1.00643", \
            "0.211262, 0.277635, 0.320885, 0.392065, 0.51103, 0.709182, 1.03938", \
            "0.237691, 0.304061, 0.347311, 0.418494, 0.53746, 0.735609, 1.06581", \
            "0.27743, 0.343809, 0.387059, 0.458241, 0.57721, 0.775366, 1.10557", \
            "0.334559, 0.400931, 0.444181, 0.515371, 0.634341, 0.832502, 1.16271", \
            "0.415219, 0.481613, 0.524865, 0.59607, 0.715056, 0.913224, 1.24344", \
            "0.526734, 0.593408, 0.636663, 0.707884, 0.826886, 1.02507, 1.3553" \
          );
        }
        rise_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0190143, 0.102541, 0.164504, 0.267351, 0.439822, 0.727467, 1.20699", \
            "0.0190177, 0.102539, 0.164507, 0.267353, 0.439823, 0.727468, 1.20699", \
            "0.0190165, 0.102538, 0.164503, 0.267352, 0.439822, 0.727467, 1.20699", \
            "0.0190593, 0.102541, 0.164508, 0.267354, 0.439823, 0.727468, 1.20699", \
            "0.0191129, 0.102543, 0.164508, 0.267353, 0.439823, 0.727467, 1.20699", \
            "0.0193773, 0.102564, 0.164518, 0.267356, 0.439826, 0.727469, 1.20699", \
            "0.0204915, 0.102656, 0.164558, 0.267376, 0.439833, 0.72747, 1.20699" \
          );
        }
        cell_fall (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.159066, 0.214124, 0.248628, 0.305311, 0.400027, 0.557789, 0.820658", \
            "0.192712, 0.247771, 0.282274, 0.338958, 0.433676, 0.591435, 0.854302", \
            "0.219378, 0.274437, 0.308941, 0.365627, 0.46034, 0.618102, 0.880973", \
            "0.258044, 0.313103, 0.34761, 0.404289, 0.499012, 0.656766, 0.919634", \
            "0.311094, 0.366152, 0.400657, 0.457338, 0.552058, 0.709824, 0.972689", \
            "0.380557, 0.435614, 0.470121, 0.52681, 0.621517, 0.779286, 1.04215", \
            "0.469775, 0.524819, 0.559326, 0.616012, 0.71073, 0.86849, 1.13136" \
          );
        }
        fall_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0151809, 0.0780448, 0.123833, 0.200118, 0.328211, 0.541873, 0.898023", \
            "0.0151812, 0.0780487, 0.123833, 0.200117, 0.328211, 0.541873, 0.898022", \
            "0.0151908, 0.0780449, 0.123833, 0.200118, 0.328212, 0.541873, 0.898023", \
            "0.0151903, 0.07804, 0.123832, 0.200117, 0.32821, 0.541873, 0.898023", \
            "0.015192, 0.0780455, 0.123834, 0.200117, 0.328211, 0.541873, 0.898023", \
            "0.0151883, 0.0780493, 0.123833, 0.200118, 0.328211, 0.541873, 0.898022", \
            "0.0151897, 0.078041, 0.123823, 0.200113, 0.32821, 0.541873, 0.898023" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.23516, 0.291886, 0.326515, 0.383252, 0.477978, 0.635719, 0.898581", \
            "0.268139, 0.324871, 0.3595, 0.416239, 0.510954, 0.668701, 0.931561", \
            "0.296676, 0.353404, 0.388029, 0.444774, 0.539492, 0.697239, 0.960096", \
            "0.339066, 0.395791, 0.430422, 0.487163, 0.581883, 0.739628, 1.00249", \
            "0.398667, 0.455403, 0.490035, 0.546779, 0.641503, 0.799245, 1.06211", \
            "0.482734, 0.539483, 0.574117, 0.630863, 0.725584, 0.883333, 1.1462", \
            "0.602319, 0.659112, 0.693756, 0.750506, 0.845232, 1.00299, 1.26586" \
          );
        }
        fall_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0176236, 0.0789384, 0.124386, 0.200418, 0.328331, 0.541901, 0.898028", \
            "0.0176205, 0.0789374, 0.124385, 0.200416, 0.328331, 0.541901, 0.898028", \
            "0.0176213, 0.0789377, 0.124385, 0.200418, 0.328331, 0.541901, 0.898029", \
            "0.0176341, 0.0789375, 0.124386, 0.200418, 0.32833, 0.541901, 0.898028", \
            "0.0176741, 0.0789444, 0.124388, 0.200421, 0.328331, 0.541901, 0.898028", \
            "0.0177118, 0.0789588, 0.124395, 0.200422, 0.328334, 0.541901, 0.898029", \
            "0.0178523, 0.0789799, 0.124402, 0.200425, 0.328336, 0.541901, 0.898029" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (ifstac_power) {
          values ( \
            "0.0253321, 0.0258742, 0.00519195", \
            "0.0251282, 0.0256674, 0.0103213", \
            "0.0343094, 0.0348108, 0.0341496" \
          );
        }
        fall_power (ifstac_power) {
          values ( \
            "0.025815, 0.0264171, 0.0260673", \
            "0.0260392, 0.0266427, 0.0262382", \
            "0.0352638, 0.0358661, 0.034909" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (ifstac_power) {
          values ( \
            "0.022925, 0.0235209, 0.0231982", \
            "0.0226372, 0.023233, 0.0228553", \
            "0.0250324, 0.025623, 0.0246952" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.122097, 0.20292, 0.247969, 0.320096, 0.439506, 0.637909, 0.968268", \
            "0.155746, 0.236563, 0.281602, 0.353729, 0.473137, 0.671544, 1.00191", \
            "0.1824, 0.263214, 0.308244, 0.380367, 0.499777, 0.69819, 1.02855", \
            "0.221067, 0.301873, 0.346899, 0.419017, 0.53843, 0.736848, 1.06722", \
            "0.274156, 0.354964, 0.39999, 0.472108, 0.591524, 0.789947, 1.12032", \
            "0.343721, 0.424459, 0.46948, 0.541599, 0.66102, 0.859451, 1.18984", \
            "0.433029, 0.513641, 0.558617, 0.630711, 0.75012, 0.948551, 1.27895" \
          );
        }
        rise_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0251892, 0.110821, 0.170482, 0.271252, 0.442445, 0.729627, 1.20906", \
            "0.0251866, 0.110822, 0.170483, 0.271252, 0.442446, 0.729627, 1.20906", \
            "0.0251937, 0.110827, 0.170486, 0.271254, 0.442445, 0.729627, 1.20906", \
            "0.0252091, 0.110829, 0.170485, 0.271252, 0.442446, 0.729626, 1.20906", \
            "0.0252396, 0.110855, 0.170505, 0.271257, 0.442444, 0.729621, 1.20906", \
            "0.0252914, 0.110848, 0.170501, 0.27126, 0.442445, 0.729622, 1.20905", \
            "0.0255151, 0.110738, 0.17039, 0.271177, 0.442398, 0.729599, 1.20905" \
          );
        }
        cell_fall (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.137108, 0.225018, 0.264452, 0.323657, 0.419292, 0.577395, 0.840449", \
            "0.170079, 0.257973, 0.29742, 0.356629, 0.452262, 0.610365, 0.873425", \
            "0.196563, 0.284423, 0.32389, 0.383112, 0.478756, 0.636866, 0.899928", \
            "0.236182, 0.324205, 0.363721, 0.422976, 0.51864, 0.676758, 0.939828", \
            "0.292946, 0.38126, 0.420867, 0.480187, 0.575888, 0.734032, 0.997115", \
            "0.371853, 0.46169, 0.501504, 0.560937, 0.656674, 0.814842, 1.07794", \
            "0.477999, 0.573073, 0.613531, 0.673262, 0.769085, 0.92727, 1.19038" \
          );
        }
        fall_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0317224, 0.100051, 0.140664, 0.211227, 0.335148, 0.546957, 0.902685", \
            "0.0317294, 0.100062, 0.140668, 0.211229, 0.335148, 0.546956, 0.902685", \
            "0.0317598, 0.100103, 0.140687, 0.211238, 0.33515, 0.546957, 0.902685", \
            "0.0320485, 0.100323, 0.140817, 0.211295, 0.335168, 0.546959, 0.902685", \
            "0.0327512, 0.100695, 0.141059, 0.21143, 0.335226, 0.546982, 0.902689", \
            "0.0352371, 0.101867, 0.141784, 0.21178, 0.335341, 0.547006, 0.902698", \
            "0.0413572, 0.105606, 0.144214, 0.213024, 0.335809, 0.547124, 0.902723" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.191123, 0.286569, 0.333073, 0.405759, 0.525338, 0.723807, 1.0542", \
            "0.224093, 0.319536, 0.366043, 0.438735, 0.558314, 0.756784, 1.08717", \
            "0.252633, 0.348061, 0.394568, 0.46726, 0.586848, 0.785325, 1.11571", \
            "0.294918, 0.390386, 0.436895, 0.509598, 0.629198, 0.827683, 1.15808", \
            "0.354344, 0.44992, 0.496439, 0.569163, 0.688786, 0.887285, 1.21769", \
            "0.437942, 0.533761, 0.580289, 0.653014, 0.77265, 0.971176, 1.30161", \
            "0.556232, 0.652828, 0.699393, 0.772126, 0.891777, 1.09033, 1.42079" \
          );
        }
        rise_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0362115, 0.120043, 0.176822, 0.275291, 0.445229, 0.732019, 1.21139", \
            "0.0362098, 0.12005, 0.176821, 0.27529, 0.445229, 0.732018, 1.21139", \
            "0.0362133, 0.120055, 0.176825, 0.275291, 0.445228, 0.732018, 1.21138", \
            "0.0363611, 0.120108, 0.176859, 0.275304, 0.445232, 0.732018, 1.21138", \
            "0.0365585, 0.120267, 0.176973, 0.275364, 0.445259, 0.732026, 1.21139", \
            "0.0371451, 0.120514, 0.177099, 0.275412, 0.445265, 0.732033, 1.21139", \
            "0.0387119, 0.121067, 0.177405, 0.275538, 0.445296, 0.732029, 1.21139" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (ifstac_power) {
          values ( \
            "0.0257676, 0.0262565, 0.00707875", \
            "0.0259925, 0.0264671, 0.0123088", \
            "0.0352114, 0.0356521, 0.0351284" \
          );
        }
        fall_power (ifstac_power) {
          values ( \
            "0.025283, 0.0258034, 0.0258608", \
            "0.0250732, 0.0255661, 0.0256465", \
            "0.0341871, 0.0343721, 0.0345317" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (ifstac_power) {
          values ( \
            "0.0228417, 0.0232341, 0.000565988", \
            "0.0225545, 0.0229364, 0.00596437", \
            "0.0249358, 0.0252022, 0.0244956" \
          );
        }
      }
    }
  }
}
