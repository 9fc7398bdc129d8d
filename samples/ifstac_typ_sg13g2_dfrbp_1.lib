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
      value : 453.095;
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
          values ("0.108173, 0.296514, 0.451528, 0.609515");
        }
        fall_constraint (ifstac_mpw) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.14837, 0.25936, 0.354958, 0.442726");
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
            "-0.0436874, -0.000652313, 0.0299105, 0.0653336", \
            "-0.159272, -0.131341, -0.101412, -0.0665244", \
            "-0.223333, -0.225436, -0.197292, -0.16335", \
            "-0.275991, -0.316054, -0.296765, -0.264698" \
          );
        }
        fall_constraint (ifstac_constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0214799, 0.0773327, 0.141866, 0.213006", \
            "-0.161025, -0.0803063, -0.0170214, 0.054003", \
            "-0.241679, -0.202546, -0.149842, -0.0819774", \
            "-0.320551, -0.331264, -0.294241, -0.235599" \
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
            "0.118987, 0.0461033, 0.00555582, -0.0366721", \
            "0.280918, 0.192753, 0.145289, 0.100392", \
            "0.418639, 0.313937, 0.256978, 0.206842", \
            "0.562487, 0.443657, 0.378063, 0.321187" \
          );
        }
        fall_constraint (ifstac_constraint) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.119164, -0.00759508, -0.0866658, -0.168", \
            "0.297463, 0.172663, 0.0895337, 0.00557071", \
            "0.451819, 0.329012, 0.248061, 0.164232", \
            "0.622726, 0.497149, 0.420961, 0.339667" \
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
            "0.128282, 0.0556719, 0.0147762, -0.0274138", \
            "0.282331, 0.199434, 0.155556, 0.111724", \
            "0.427435, 0.332474, 0.282119, 0.235029", \
            "0.605542, 0.500332, 0.44361, 0.392048" \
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
          values ("0.112945, 0.440149, 0.65379, 0.869823");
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
            "0.178293, 0.244678, 0.287929, 0.359113, 0.478094, 0.676281, 1.00647", \
            "0.211243, 0.277636, 0.32089, 0.392074, 0.511049, 0.709239, 1.03943", \
            "0.237679, 0.304056, 0.347312, 0.418495, 0.537472, 0.735664, 1.06585", \
            "0.277421, 0.343806, 0.387056, 0.45825, 0.577223, 0.775421, 1.10562", \
            "0.334542, 0.400922, 0.444177, 0.515373, 0.63434, 0.832544, 1.16273", \
            "0.415201, 0.481594, 0.524852, 0.596061, 0.715058, 0.91327, 1.24345", \
            "0.52671, 0.593393, 0.636644, 0.707862, 0.826862, 1.02507, 1.3553" \
          );
        }
        rise_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0190228, 0.102567, 0.164562, 0.267431, 0.439992, 0.727735, 1.20716", \
            "0.0190239, 0.10257, 0.164552, 0.26743, 0.439964, 0.727732, 1.20718", \
            "0.019024, 0.10257, 0.164563, 0.267436, 0.439971, 0.727716, 1.20718", \
            "0.0190651, 0.102573, 0.164562, 0.267447, 0.439966, 0.727744, 1.20718", \
            "0.0191183, 0.102579, 0.16456, 0.267398, 0.439968, 0.727744, 1.20717", \
            "0.0193756, 0.102594, 0.16457, 0.267442, 0.439966, 0.727671, 1.20714", \
            "0.0204988, 0.10268, 0.164601, 0.267427, 0.439947, 0.727637, 1.20713" \
          );
        }
        cell_fall (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.159064, 0.214126, 0.248626, 0.305314, 0.400039, 0.557839, 0.820712", \
            "0.19271, 0.247772, 0.282275, 0.338956, 0.43369, 0.591485, 0.85435", \
            "0.219377, 0.274437, 0.308941, 0.365626, 0.460356, 0.618157, 0.881018", \
            "0.258034, 0.313101, 0.347606, 0.404291, 0.499018, 0.656821, 0.919689", \
            "0.311089, 0.366138, 0.400648, 0.457326, 0.55205, 0.70983, 0.97272", \
            "0.380532, 0.435591, 0.470096, 0.52678, 0.62151, 0.779287, 1.04218", \
            "0.469756, 0.524808, 0.559309, 0.616003, 0.710728, 0.868493, 1.13137" \
          );
        }
        fall_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0151826, 0.0780523, 0.123865, 0.200181, 0.328334, 0.542095, 0.898374", \
            "0.0151821, 0.0780523, 0.123858, 0.200182, 0.328338, 0.542095, 0.898351", \
            "0.0151825, 0.0780503, 0.123865, 0.200181, 0.328339, 0.542122, 0.898349", \
            "0.0151846, 0.0780571, 0.123849, 0.200183, 0.328317, 0.542054, 0.898381", \
            "0.0151895, 0.078053, 0.123848, 0.200155, 0.328289, 0.542094, 0.898336", \
            "0.0151887, 0.0780513, 0.123865, 0.200179, 0.328318, 0.542086, 0.898284", \
            "0.0151933, 0.0780457, 0.123847, 0.200183, 0.32829, 0.542054, 0.898324" \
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
            "0.235168, 0.291912, 0.326535, 0.383281, 0.478004, 0.635762, 0.898648", \
            "0.268148, 0.324883, 0.359511, 0.416242, 0.510975, 0.668735, 0.931622", \
            "0.296776, 0.353405, 0.38805, 0.444793, 0.539527, 0.697284, 0.960162", \
            "0.357198, 0.412049, 0.446538, 0.503227, 0.59795, 0.755733, 1.01864", \
            "0.446694, 0.5016, 0.536089, 0.592787, 0.687525, 0.845303, 1.10821", \
            "0.569124, 0.624117, 0.658621, 0.715326, 0.810061, 0.967829, 1.2307", \
            "0.732757, 0.78785, 0.822371, 0.879081, 0.973817, 1.13161, 1.39451" \
          );
        }
        fall_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0176294, 0.0789548, 0.124403, 0.200445, 0.328432, 0.542092, 0.898354", \
            "0.0176312, 0.0789502, 0.124403, 0.200473, 0.328429, 0.542116, 0.898383", \
            "0.0176305, 0.0789551, 0.124403, 0.20045, 0.328431, 0.542091, 0.898357", \
            "0.0176389, 0.078956, 0.124404, 0.200459, 0.328428, 0.542092, 0.898377", \
            "0.0176705, 0.0789634, 0.124402, 0.200477, 0.328443, 0.542093, 0.898327", \
            "0.0177192, 0.0789696, 0.124416, 0.200477, 0.328434, 0.542034, 0.898348", \
            "0.0178523, 0.0789961, 0.124422, 0.200481, 0.328437, 0.542097, 0.898362" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "!CLK";
        sdf_cond : "CLK == 1'b0";
        cell_fall (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.235168, 0.291912, 0.326535, 0.383281, 0.478004, 0.635762, 0.898648", \
            "0.268148, 0.324883, 0.359511, 0.416242, 0.510975, 0.668735, 0.931622", \
            "0.296693, 0.353405, 0.38805, 0.444793, 0.539527, 0.697284, 0.960162", \
            "0.339056, 0.395784, 0.430411, 0.487151, 0.581878, 0.739641, 1.00252", \
            "0.398672, 0.455424, 0.490047, 0.546795, 0.641514, 0.799275, 1.06216", \
            "0.482705, 0.539467, 0.574117, 0.63086, 0.725569, 0.883357, 1.1462", \
            "0.602305, 0.659096, 0.693733, 0.750484, 0.845218, 1.00299, 1.26587" \
          );
        }
        fall_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0176294, 0.0789548, 0.124403, 0.200445, 0.328432, 0.542092, 0.898354", \
            "0.0176312, 0.0789502, 0.124403, 0.200473, 0.328429, 0.542116, 0.898331", \
            "0.0176305, 0.0789551, 0.124403, 0.20045, 0.328431, 0.542082, 0.898345", \
            "0.0176389, 0.078956, 0.124404, 0.200459, 0.328428, 0.542092, 0.898329", \
            "0.0176705, 0.0789634, 0.124402, 0.200477, 0.328443, 0.54207, 0.898288", \
            "0.0177192, 0.0789696, 0.124416, 0.200477, 0.328434, 0.542034, 0.898348", \
            "0.0178523, 0.0789961, 0.124422, 0.200481, 0.328437, 0.542097, 0.898335" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_fall (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.229192, 0.284032, 0.318526, 0.375215, 0.469947, 0.62773, 0.890623", \
            "0.263136, 0.317981, 0.352469, 0.409158, 0.503891, 0.661668, 0.924562", \
            "0.296776, 0.351618, 0.386111, 0.442795, 0.537536, 0.695318, 0.95821", \
            "0.357198, 0.412049, 0.446538, 0.503227, 0.59795, 0.755733, 1.01864", \
            "0.446694, 0.5016, 0.536089, 0.592787, 0.687525, 0.845303, 1.10821", \
            "0.569124, 0.624117, 0.658621, 0.715326, 0.810061, 0.967829, 1.2307", \
            "0.732757, 0.78785, 0.822371, 0.879081, 0.973817, 1.13161, 1.39451" \
          );
        }
        fall_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014939, 0.0779088, 0.123765, 0.200135, 0.328311, 0.542075, 0.898351", \
            "0.0149415, 0.0779089, 0.123765, 0.200135, 0.328311, 0.542074, 0.898383", \
            "0.0149417, 0.0779087, 0.123765, 0.200135, 0.328286, 0.542091, 0.898357", \
            "0.0149605, 0.0779099, 0.123767, 0.200135, 0.328325, 0.542012, 0.898377", \
            "0.0150742, 0.077939, 0.123782, 0.200135, 0.328312, 0.542093, 0.898327", \
            "0.0152826, 0.0779908, 0.12381, 0.200153, 0.328301, 0.542026, 0.898317", \
            "0.015579, 0.0780682, 0.123845, 0.200144, 0.328313, 0.542071, 0.898362" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (ifstac_power) {
          values ( \
            "0.0253281, 0.0258629, 0.0259311", \
            "0.0250832, 0.0256514, 0.0257335", \
            "0.0342995, 0.0348009, 0.0349054" \
          );
        }
        fall_power (ifstac_power) {
          values ( \
            "0.0257446, 0.0263693, 0.0264492", \
            "0.0260291, 0.0266452, 0.0266981", \
            "0.0352785, 0.0358808, 0.0359311" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (ifstac_power) {
          values ( \
            "0.0340328, 0.0347336, 0.0347933", \
            "0.0334963, 0.0341639, 0.0342485", \
            "0.0421326, 0.0427273, 0.0427918" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!CLK&!D";
        fall_power (ifstac_power) {
          values ( \
            "0.0229097, 0.0235105, 0.0235923", \
            "0.022614, 0.0232329, 0.0233128", \
            "0.0250538, 0.0256444, 0.025722" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!CLK&D";
        fall_power (ifstac_power) {
          values ( \
            "0.0338978, 0.0344934, 0.0346232", \
            "0.0332736, 0.0339645, 0.0340768", \
            "0.0402274, 0.0408181, 0.0408972" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&!D";
        fall_power (ifstac_power) {
          values ( \
            "0.0310944, 0.0317602, 0.0318142", \
            "0.0304896, 0.0311288, 0.0311887", \
            "0.036049, 0.036644, 0.0367082" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&D";
        fall_power (ifstac_power) {
          values ( \
            "0.0340328, 0.0347336, 0.0347933", \
            "0.0334963, 0.0341639, 0.0342485", \
            "0.0421326, 0.0427273, 0.0427918" \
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
            "0.122094, 0.202918, 0.247964, 0.320093, 0.43951, 0.63796, 0.968314", \
            "0.155743, 0.236557, 0.281595, 0.35372, 0.473135, 0.671589, 1.00195", \
            "0.182398, 0.263214, 0.30824, 0.380365, 0.499779, 0.698249, 1.0286", \
            "0.221057, 0.301862, 0.346885, 0.419004, 0.538427, 0.736886, 1.06727", \
            "0.274146, 0.354956, 0.39998, 0.472101, 0.59151, 0.789988, 1.12037", \
            "0.343691, 0.424438, 0.469458, 0.541577, 0.660999, 0.859473, 1.18984", \
            "0.433003, 0.513616, 0.558589, 0.630706, 0.750124, 0.948538, 1.27895" \
          );
        }
        rise_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0251756, 0.110836, 0.170505, 0.271317, 0.442578, 0.729885, 1.20929", \
            "0.0251722, 0.110836, 0.170511, 0.271316, 0.44257, 0.729891, 1.20925", \
            "0.0251783, 0.11084, 0.170511, 0.271311, 0.442578, 0.729876, 1.20929", \
            "0.0251999, 0.110843, 0.170515, 0.27131, 0.442575, 0.729872, 1.20926", \
            "0.0252364, 0.110868, 0.170534, 0.271298, 0.442577, 0.729893, 1.20931", \
            "0.0252821, 0.110857, 0.170533, 0.271318, 0.442596, 0.729806, 1.20926", \
            "0.0255179, 0.110746, 0.170405, 0.271237, 0.44255, 0.729735, 1.20927" \
          );
        }
        cell_fall (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.137082, 0.225012, 0.264478, 0.323681, 0.419303, 0.577447, 0.840486", \
            "0.17006, 0.257974, 0.297438, 0.356661, 0.45229, 0.610417, 0.873488", \
            "0.196547, 0.284425, 0.323913, 0.38316, 0.478774, 0.636903, 0.899961", \
            "0.23618, 0.324203, 0.363735, 0.423011, 0.518672, 0.676818, 0.93989", \
            "0.292929, 0.381275, 0.420906, 0.480244, 0.575938, 0.734098, 0.997181", \
            "0.37184, 0.461687, 0.501524, 0.560952, 0.656694, 0.814891, 1.07799", \
            "0.477991, 0.57307, 0.613563, 0.673292, 0.76911, 0.927311, 1.19042" \
          );
        }
        fall_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0317173, 0.100092, 0.140733, 0.211294, 0.335267, 0.547188, 0.903042", \
            "0.0317237, 0.100107, 0.140737, 0.211322, 0.335259, 0.547171, 0.903058", \
            "0.0317574, 0.100146, 0.140755, 0.211327, 0.33524, 0.547179, 0.903038", \
            "0.0320422, 0.100353, 0.140883, 0.211379, 0.335279, 0.54718, 0.90303", \
            "0.0327556, 0.100744, 0.141126, 0.211488, 0.335294, 0.5472, 0.903041", \
            "0.0352402, 0.101906, 0.141852, 0.211866, 0.335465, 0.547176, 0.902999", \
            "0.041384, 0.105635, 0.144274, 0.21311, 0.335874, 0.547262, 0.903004" \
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
            "0.192461, 0.286618, 0.333115, 0.405798, 0.525357, 0.723893, 1.05426", \
            "0.226403, 0.319578, 0.366105, 0.438765, 0.55835, 0.75684, 1.08726", \
            "0.260045, 0.348096, 0.39461, 0.467297, 0.586888, 0.785395, 1.11579", \
            "0.32044, 0.399413, 0.443953, 0.515787, 0.63512, 0.833534, 1.16385", \
            "0.409625, 0.489033, 0.533584, 0.60546, 0.724828, 0.923266, 1.25364", \
            "0.531468, 0.611748, 0.65634, 0.728232, 0.847614, 1.04607, 1.3765", \
            "0.69431, 0.775839, 0.82053, 0.892443, 1.01185, 1.21032, 1.54078" \
          );
        }
        rise_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0362118, 0.120075, 0.176852, 0.27534, 0.445348, 0.732324, 1.21158", \
            "0.0362141, 0.120076, 0.176854, 0.27534, 0.445361, 0.732269, 1.21158", \
            "0.0362119, 0.120084, 0.17685, 0.275337, 0.445346, 0.732299, 1.21158", \
            "0.036363, 0.120141, 0.176879, 0.275354, 0.445352, 0.732266, 1.21157", \
            "0.0365509, 0.120299, 0.177, 0.275419, 0.445377, 0.732286, 1.21158", \
            "0.0371405, 0.120543, 0.177121, 0.275462, 0.445375, 0.73222, 1.21155", \
            "0.0387174, 0.121104, 0.177422, 0.275585, 0.445431, 0.732297, 1.21162" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "!CLK";
        sdf_cond : "CLK == 1'b0";
        cell_rise (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.19114, 0.286618, 0.333115, 0.405798, 0.525357, 0.723893, 1.05426", \
            "0.224113, 0.319578, 0.366105, 0.438765, 0.55835, 0.75684, 1.08726", \
            "0.252653, 0.348096, 0.39461, 0.467297, 0.586888, 0.785395, 1.11579", \
            "0.29493, 0.390422, 0.436927, 0.509625, 0.629206, 0.827719, 1.15813", \
            "0.354358, 0.449937, 0.496445, 0.569174, 0.688781, 0.88734, 1.21774", \
            "0.437936, 0.53379, 0.58034, 0.653058, 0.772691, 0.971267, 1.30165", \
            "0.556207, 0.652827, 0.699392, 0.772095, 0.891788, 1.09034, 1.4208" \
          );
        }
        rise_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0362118, 0.120075, 0.176852, 0.27534, 0.445348, 0.732324, 1.21158", \
            "0.0362141, 0.120076, 0.176854, 0.27534, 0.445361, 0.732269, 1.21158", \
            "0.0362119, 0.120084, 0.17685, 0.275337, 0.445346, 0.732299, 1.21158", \
            "0.036363, 0.120141, 0.176879, 0.275354, 0.445352, 0.732266, 1.21157", \
            "0.0365509, 0.120299, 0.177, 0.275419, 0.445377, 0.732286, 1.21158", \
            "0.0371405, 0.120543, 0.177121, 0.275462, 0.445375, 0.73222, 1.21155", \
            "0.0387174, 0.121104, 0.177422, 0.275585, 0.445431, 0.732297, 1.21162" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "CLK";
        sdf_cond : "CLK == 1'b1";
        cell_rise (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.192461, 0.271454, 0.315985, 0.387815, 0.50712, 0.705483, 1.0358", \
            "0.226403, 0.305392, 0.349927, 0.421756, 0.541051, 0.739437, 1.06976", \
            "0.260045, 0.33903, 0.383562, 0.455394, 0.574695, 0.773086, 1.10342", \
            "0.32044, 0.399413, 0.443953, 0.515787, 0.63512, 0.833534, 1.16385", \
            "0.409625, 0.489033, 0.533584, 0.60546, 0.724828, 0.923266, 1.25364", \
            "0.531468, 0.611748, 0.65634, 0.728232, 0.847614, 1.04607, 1.3765", \
            "0.69431, 0.775839, 0.82053, 0.892443, 1.01185, 1.21032, 1.54078" \
          );
        }
        rise_transition (ifstac_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253634, 0.108974, 0.168858, 0.270194, 0.441981, 0.729553, 1.20899", \
            "0.0253693, 0.108981, 0.168862, 0.270194, 0.442, 0.729551, 1.209", \
            "0.0253827, 0.108985, 0.168865, 0.270198, 0.441996, 0.729541, 1.209", \
            "0.0255159, 0.10903, 0.168896, 0.270204, 0.441983, 0.729551, 1.20898", \
            "0.0262984, 0.109327, 0.169072, 0.270298, 0.442014, 0.729563, 1.20897", \
            "0.027635, 0.109868, 0.169362, 0.270413, 0.442025, 0.729479, 1.20899", \
            "0.029384, 0.110669, 0.169841, 0.270608, 0.4421, 0.729565, 1.20901" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (ifstac_power) {
          values ( \
            "0.0256827, 0.026245, 0.0263415", \
            "0.0259964, 0.0264718, 0.0265804", \
            "0.0352265, 0.0356661, 0.0357894" \
          );
        }
        fall_power (ifstac_power) {
          values ( \
            "0.0252411, 0.0257419, 0.0258398", \
            "0.02507, 0.0255329, 0.0256288", \
            "0.0341771, 0.0343625, 0.0345223" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (ifstac_power) {
          values ( \
            "0.0340821, 0.0345432, 0.0346139", \
            "0.0334429, 0.0340158, 0.0341514", \
            "0.0420415, 0.0422781, 0.0424737" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!CLK&!D";
        rise_power (ifstac_power) {
          values ( \
            "0.0228264, 0.0231818, 0.0233", \
            "0.0225234, 0.0228869, 0.0229043", \
            "0.0249571, 0.0252239, 0.0253708" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!CLK&D";
        rise_power (ifstac_power) {
          values ( \
            "0.0338627, 0.0341764, 0.0343682", \
            "0.0331533, 0.0335969, 0.0337265", \
            "0.0401311, 0.0403994, 0.0405693" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&!D";
        rise_power (ifstac_power) {
          values ( \
            "0.0311262, 0.031574, 0.0316459", \
            "0.0304397, 0.0309478, 0.0310683", \
            "0.035958, 0.0361942, 0.0363868" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&D";
        rise_power (ifstac_power) {
          values ( \
            "0.0340821, 0.0345432, 0.0346139", \
            "0.0334429, 0.0340158, 0.0341514", \
            "0.0420415, 0.0422781, 0.0424737" \
          );
        }
      }
    }
  }
}
