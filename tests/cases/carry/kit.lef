# a made-up kit library of one adder
VERSION 5.7 ;
MACRO sky130_fd_sc_hd__fa_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
END sky130_fd_sc_hd__fa_1

END LIBRARY
