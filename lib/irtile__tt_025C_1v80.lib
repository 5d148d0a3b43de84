/* written by python -m irtile.views.liberty */
library ("irtile__tt_025C_1v80") {
  technology ("cmos");
  comment : "measured on the netlists of signoff extract with a largest transient step of 5 ps";
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_1v80";
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VNB", 0);
  lu_table_template ("delay_7x7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("power_7x7") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }

  cell ("inv_2") {
    area : 4.7952;
    cell_leakage_power : 0.532945;
    leakage_power () {
      when : "!A";
      value : 0.0122415;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 1.05365;
      related_pg_pin : "VPWR";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00506512;
      rise_capacitance : 0.00506778;
      fall_capacitance : 0.00506247;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.15;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.15, 0.35, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0135261, 0.016152, 0.0228669, 0.0381516, 0.0753178, 0.161198, 0.38148", \
            "0.0191799, 0.0220517, 0.0283701, 0.0435632, 0.0809253, 0.167001, 0.387416", \
            "0.0272659, 0.0320204, 0.0413279, 0.0574004, 0.0944053, 0.180528, 0.401103", \
            "0.041114, 0.0481662, 0.0626022, 0.088052, 0.130903, 0.216199, 0.436543", \
            "0.0660206, 0.0753283, 0.0949428, 0.131895, 0.197414, 0.298183, 0.516713", \
            "0.114867, 0.127193, 0.153142, 0.202516, 0.295809, 0.448038, 0.701607", \
            "0.185122, 0.200131, 0.232299, 0.293632, 0.410165, 0.610668, 0.957759");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.15, 0.35, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.00981695, 0.0113941, 0.015146, 0.0237324, 0.0446699, 0.0932601, 0.21805", \
            "0.0126525, 0.0148763, 0.0196513, 0.0284471, 0.0495263, 0.0981863, 0.22302", \
            "0.0140153, 0.0178358, 0.0252878, 0.0383274, 0.0609208, 0.109651, 0.234536", \
            "0.0118735, 0.0176323, 0.0291463, 0.049694, 0.0848401, 0.139359, 0.264173", \
            "-0.0000971847, 0.00826845, 0.0251871, 0.0554073, 0.108338, 0.191194, 0.330595", \
            "-0.0358327, -0.0239874, 0.0001907, 0.0438244, 0.120851, 0.243956, 0.452139", \
            "-0.0978638, -0.0829874, -0.0518721, 0.00526798, 0.10714, 0.27099, 0.55305");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.15, 0.35, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.00949101, 0.013021, 0.0217457, 0.0436158, 0.0979396, 0.224819, 0.55115", \
            "0.0122639, 0.014849, 0.0224176, 0.0435653, 0.0979215, 0.22483, 0.551155", \
            "0.0197192, 0.0234972, 0.0298739, 0.0465005, 0.0979468, 0.224832, 0.551156", \
            "0.0311407, 0.0369529, 0.0484068, 0.067709, 0.108023, 0.225014, 0.551156", \
            "0.0498255, 0.0575672, 0.0743581, 0.104865, 0.155174, 0.249892, 0.551379", \
            "0.0878337, 0.0971991, 0.118251, 0.160471, 0.238403, 0.355532, 0.602826", \
            "0.144729, 0.154997, 0.179067, 0.229074, 0.329274, 0.493766, 0.758787");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.15, 0.35, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.00528168, 0.00670718, 0.0111715, 0.0219572, 0.0492778, 0.11317, 0.277429", \
            "0.00817332, 0.00997191, 0.0130813, 0.0225401, 0.0493488, 0.113141, 0.277438", \
            "0.0132265, 0.0158251, 0.0207184, 0.0291568, 0.0513334, 0.113171, 0.277427", \
            "0.0227738, 0.0266646, 0.0343898, 0.0479452, 0.0715444, 0.12083, 0.277422", \
            "0.0413523, 0.0468162, 0.057761, 0.0774133, 0.112411, 0.167854, 0.294732", \
            "0.0787116, 0.0861801, 0.101589, 0.129407, 0.178962, 0.260162, 0.399561", \
            "0.134371, 0.142829, 0.161954, 0.198128, 0.262771, 0.368497, 0.555269");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.15, 0.35, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0125918, 0.0128338, 0.0132852, 0.0137527, 0.0141057, 0.0142956, 0.0143801", \
            "0.0124131, 0.0124904, 0.0127333, 0.0131689, 0.013671, 0.0140202, 0.0142108", \
            "0.0128752, 0.012863, 0.0128384, 0.0129594, 0.0133192, 0.0137591, 0.014092", \
            "0.0145829, 0.0144121, 0.0141417, 0.0138134, 0.0135688, 0.0136367, 0.0139227", \
            "0.0191911, 0.0187915, 0.0181139, 0.0171688, 0.0159878, 0.0149451, 0.014369", \
            "0.0305726, 0.0298479, 0.0284918, 0.026492, 0.0238453, 0.0208217, 0.0178084", \
            "0.0489147, 0.0479474, 0.0459702, 0.0427101, 0.0381821, 0.0328127, 0.0264387");
        }
        fall_power ("power_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.15, 0.35, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.00368566, -0.00352076, -0.00315772, -0.00285449, -0.00266912, -0.00258378, -0.00254404", \
            "-0.00417493, -0.00403117, -0.00369816, -0.00322986, -0.00286933, -0.00267735, -0.00258339", \
            "-0.00446116, -0.00434301, -0.00413786, -0.00370556, -0.00320319, -0.00286189, -0.00267115", \
            "-0.00321465, -0.00344867, -0.00372013, -0.00377787, -0.00349297, -0.00309987, -0.00279853", \
            "0.00112829, 0.000522339, -0.000541687, -0.00184573, -0.00271405, -0.00288831, -0.00276351", \
            "0.0123741, 0.0113783, 0.00940252, 0.00624093, 0.00234256, -0.000310429, -0.00157301", \
            "0.030655, 0.0293775, 0.026685, 0.0219079, 0.014646, 0.00720843, 0.0023225");
        }
      }
    }
  }

  cell ("tie") {
    area : 4.7952;
    cell_leakage_power : 0.0000000515212;
    leakage_power () {
      value : 0.0000000515212;
      related_pg_pin : "VPWR";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pin ("HI") {
      direction : "output";
      function : "1";
      max_capacitance : 0.15;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("LO") {
      direction : "output";
      function : "0";
      max_capacitance : 0.15;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }

  cell ("tap") {
    area : 1.5984;
    cell_leakage_power : 0;
    leakage_power () {
      value : -0;
      related_pg_pin : "VPWR";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
  }

  cell ("fill_1") {
    area : 1.5984;
    cell_leakage_power : 0;
    leakage_power () {
      value : -0;
      related_pg_pin : "VPWR";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
  }

  cell ("decap_6") {
    area : 9.5904;
    cell_leakage_power : -0.00000002498;
    leakage_power () {
      value : -0.00000002498;
      related_pg_pin : "VPWR";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
  }
}
