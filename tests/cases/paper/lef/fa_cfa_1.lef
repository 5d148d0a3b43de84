# made-up sizes of the two central adders
VERSION 5.7 ;
MACRO fa_cfa_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.160 BY 3.330 ;
  PIN A
    DIRECTION INPUT ;
  END A
END fa_cfa_1

END LIBRARY
