VERSION 5.7 ;
MACRO crow8_xor2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.360 ;
  SYMMETRY X Y ;
  SITE crow8Site ;
END crow8_xor2_1
END LIBRARY
