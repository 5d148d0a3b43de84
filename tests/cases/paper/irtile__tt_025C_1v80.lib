/* made-up pin capacitances of the two central adders, in the layout of python -m irtile.views.liberty */
library ("irtile__tt_025C_1v80") {
  technology ("cmos");
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  lu_table_template ("delay_5x5") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
  }

  cell ("fa_fb_1") {
    area : 25.5744;
    pin ("A") {
      direction : "input";
      capacitance : 0.0041;
      rise_capacitance : 0.0042;
      fall_capacitance : 0.004;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0039;
    }
    pin ("CI") {
      direction : "input";
      capacitance : 0.0036;
    }
    pin ("CO") {
      direction : "output";
      function : "(A&B) | (A&CI) | (B&CI)";
      timing () {
        related_pin : "CI";
        cell_rise ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ( \
            "0.1, 0.2, 0.3, 0.4, 0.5", \
            "0.1, 0.2, 0.3, 0.4, 0.5", \
            "0.1, 0.2, 0.3, 0.4, 0.5", \
            "0.1, 0.2, 0.3, 0.4, 0.5", \
            "0.1, 0.2, 0.3, 0.4, 0.5");
        }
      }
    }
  }

  cell ("fa_cfa_1") {
    area : 27.1728;
    pin ("A") {
      direction : "input";
      capacitance : 0.0062;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0060;
    }
    pin ("CI") {
      direction : "input";
      capacitance : 0.0030;
    }
  }
}
