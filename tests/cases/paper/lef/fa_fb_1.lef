# made-up sizes of the two central adders
VERSION 5.7 ;
MACRO fa_fb_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 3.330 ;
  PIN A
    DIRECTION INPUT ;
  END A
END fa_fb_1

END LIBRARY
