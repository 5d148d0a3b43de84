# made-up size of fa_fb_1
VERSION 5.7 ;
MACRO fa_fb_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 3.330 ;
END fa_fb_1

END LIBRARY
