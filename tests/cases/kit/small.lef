# Test input for grims.study.kit_comparison: two macros, one without a SIZE.
VERSION 5.7 ;
MACRO small_inv
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SITE small ;
END small_inv
MACRO small_nosize
  CLASS CORE ;
END small_nosize
END LIBRARY
