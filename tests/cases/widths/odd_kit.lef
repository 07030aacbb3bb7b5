# Made-up kit cells of the wrong size for the widths tests
VERSION 5.7 ;
MACRO odd_tall
  CLASS CORE ;
  SIZE 1.38 BY 3.04 ;
END odd_tall
MACRO odd_wide
  CLASS CORE ;
  SIZE 1.5 BY 2.72 ;
END odd_wide
END LIBRARY
