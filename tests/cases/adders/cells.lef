MACRO cell_one
  CLASS CORE ;
  SIZE 0.960 BY 3.360 ;
END cell_one
MACRO cell_two
  CLASS CORE ;
  SIZE 1.440 BY 3.360 ;
END cell_two
MACRO cell_bad
  CLASS CORE ;
  SIZE wide BY 3.360 ;
END cell_bad
