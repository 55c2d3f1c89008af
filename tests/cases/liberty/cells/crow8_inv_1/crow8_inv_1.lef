VERSION 5.7 ;
MACRO crow8_inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE crow8Site ;
END crow8_inv_1
END LIBRARY
