VERSION 5.7 ;
MACRO crow8_tie
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE crow8Site ;
END crow8_tie
END LIBRARY
