library (rca8_fb_1) {
  delay_model                    : table_lookup;
  capacitive_load_unit (1,pF);
  time_unit                      : "1ns";

  cell ("rca8_fb") {
    area : 1.5 
    pin("CI") {
      direction : input;
      capacitance : 0.0039;
    }
    pin("CO") {
      direction : output;
      capacitance : 0.0000;
      timing() {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise(template_1) {
          index_1("0.00050,  0.00200,  0.00800,  0.02500,  0.08000");
          index_2("0.04000");
          values("0.17100,0.17200,0.17300,0.17400,0.17500");
        }
        rise_transition(template_1) {
          index_1("0.00050,  0.00200,  0.00800,  0.02500,  0.08000");
          values("0.06100,0.06200,0.06300,0.06400,0.06500");
        }
        cell_fall(template_1) {
          index_1("0.00050,  0.00200,  0.00800,  0.02500,  0.08000");
          values("0.22100,0.22200,0.22300,0.22400,0.22500");
        }
        fall_transition(template_1) {
          index_1("0.00050,  0.00200,  0.00800,  0.02500,  0.08000");
          values("0.05100,0.05200,0.05300,0.05400,0.05500");
        }
      }
    }
  }

}
