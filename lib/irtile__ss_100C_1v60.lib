/* written by python -m irtile.views.liberty */
library ("irtile__ss_100C_1v60") {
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
  nom_voltage : 1.6;
  nom_temperature : 100;
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    voltage : 1.6;
    temperature : 100;
  }
  default_operating_conditions : "ss_100C_1v60";
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map ("VPWR", 1.6);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.6);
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
    cell_leakage_power : 2.85308;
    leakage_power () {
      when : "!A";
      value : 0.0455792;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 5.66058;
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
      capacitance : 0.00499026;
      rise_capacitance : 0.00498962;
      fall_capacitance : 0.0049909;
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
            "0.0173385, 0.0207472, 0.0293056, 0.0486781, 0.0959598, 0.205578, 0.487038", \
            "0.0231795, 0.0266109, 0.0349592, 0.0544328, 0.101973, 0.211759, 0.493307", \
            "0.0335019, 0.0388523, 0.0492019, 0.0684525, 0.116017, 0.226004, 0.507718", \
            "0.0472132, 0.0561948, 0.0737603, 0.103224, 0.15316, 0.262954, 0.544779", \
            "0.0639758, 0.0772913, 0.104363, 0.151669, 0.229097, 0.346565, 0.627723", \
            "0.0881388, 0.106426, 0.144521, 0.214663, 0.336348, 0.51749, 0.816666", \
            "0.115467, 0.138476, 0.186734, 0.277186, 0.441319, 0.697402, 1.10333");
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.15, 0.35, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0141845, 0.0165898, 0.0222305, 0.0351635, 0.0669052, 0.140558, 0.32976", \
            "0.0190808, 0.0217361, 0.0274912, 0.0406708, 0.0725921, 0.146362, 0.335617", \
            "0.0259217, 0.0302558, 0.0388889, 0.0537659, 0.085876, 0.159808, 0.349162", \
            "0.0348558, 0.0417767, 0.0555777, 0.0797293, 0.120355, 0.194499, 0.383954", \
            "0.0436875, 0.0541849, 0.0752141, 0.112207, 0.175291, 0.271629, 0.461603", \
            "0.0490987, 0.0647793, 0.0962437, 0.151727, 0.24706, 0.394486, 0.63705", \
            "0.045764, 0.0666572, 0.108962, 0.184115, 0.313763, 0.515651, 0.850737");
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.15, 0.35, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0124664, 0.0168419, 0.0284064, 0.0561102, 0.125303, 0.28673, 0.701896", \
            "0.0136944, 0.0175025, 0.0285235, 0.0561161, 0.125299, 0.286733, 0.701893", \
            "0.0228449, 0.026019, 0.0334619, 0.0570608, 0.125298, 0.286732, 0.701895", \
            "0.0383246, 0.0443545, 0.0561697, 0.0756409, 0.130416, 0.286739, 0.7019", \
            "0.061516, 0.0717291, 0.0914565, 0.123653, 0.174917, 0.300813, 0.701898", \
            "0.100621, 0.115164, 0.145312, 0.198209, 0.281988, 0.402054, 0.729944", \
            "0.153208, 0.171138, 0.209606, 0.281446, 0.403883, 0.577031, 0.868458");
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.15, 0.35, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.00794044, 0.0105558, 0.0173209, 0.0340995, 0.0761705, 0.174515, 0.427549", \
            "0.00916371, 0.0112833, 0.0175914, 0.0340514, 0.0761356, 0.174528, 0.427552", \
            "0.0151935, 0.0182546, 0.0237728, 0.0366453, 0.0761238, 0.174526, 0.427555", \
            "0.0261312, 0.0307814, 0.0397959, 0.0557751, 0.086794, 0.175199, 0.427556", \
            "0.0456001, 0.0523648, 0.0658647, 0.0896427, 0.130914, 0.202827, 0.429011", \
            "0.0825297, 0.0925065, 0.112261, 0.146907, 0.207365, 0.303344, 0.488788", \
            "0.133517, 0.146715, 0.173306, 0.219802, 0.300112, 0.42842, 0.648443");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.15, 0.35, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0103825, 0.0106031, 0.0108926, 0.0111544, 0.0113152, 0.0113919, 0.0114136", \
            "0.0100717, 0.0101964, 0.0104726, 0.0108151, 0.0111012, 0.0112574, 0.0113255", \
            "0.0101052, 0.0101515, 0.0102492, 0.0105127, 0.0108606, 0.0111308, 0.0112789", \
            "0.0105538, 0.0105168, 0.0104753, 0.0104839, 0.0106422, 0.0109176, 0.0111601", \
            "0.0120412, 0.0118936, 0.0116473, 0.0113318, 0.0110445, 0.0109614, 0.0110808", \
            "0.0159794, 0.0156577, 0.0150897, 0.0142791, 0.0132546, 0.0122905, 0.0116322", \
            "0.0225813, 0.0220807, 0.02114, 0.0197209, 0.0178204, 0.0157112, 0.0136721");
        }
        fall_power ("power_7x7") {
          index_1 ("0.01, 0.025, 0.06, 0.15, 0.35, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.00265645, -0.00243226, -0.00216328, -0.00195494, -0.00182902, -0.00176815, -0.00173634", \
            "-0.00312858, -0.00294906, -0.00260192, -0.00223155, -0.00196813, -0.00183571, -0.00176678", \
            "-0.00344504, -0.00331173, -0.00304724, -0.00263889, -0.0022223, -0.00196504, -0.0018257", \
            "-0.00330118, -0.0032966, -0.00322821, -0.00299316, -0.00258301, -0.00219504, -0.00193747", \
            "-0.00206005, -0.0022373, -0.00249358, -0.00269036, -0.002651, -0.00237511, -0.00206133", \
            "0.0017201, 0.00130002, 0.000546251, -0.000458189, -0.00138827, -0.00184971, -0.00190037", \
            "0.00825082, 0.00761949, 0.00639221, 0.00448172, 0.00213521, 0.000265012, -0.000846207");
        }
      }
    }
  }

  cell ("tie") {
    area : 4.7952;
    cell_leakage_power : -0.00000000138778;
    leakage_power () {
      value : -0.00000000138778;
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
    cell_leakage_power : -0.000000111022;
    leakage_power () {
      value : -0.000000111022;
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
