VERSION 5.7 ;
MACRO case_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
  SITE unithd ;
END case_inv
MACRO case_tap
  CLASS CORE WELLTAP ;
  SIZE 0.46 BY 2.72 ;
  SITE unithd ;
END case_tap
MACRO case_fill
  CLASS CORE SPACER ;
  SIZE 0.92 BY 2.72 ;
  SITE unithd ;
END case_fill
END LIBRARY
