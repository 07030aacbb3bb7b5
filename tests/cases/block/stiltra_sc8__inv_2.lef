# Stand-in abstract for the block generator's tests, until the drawn cell's LEF lands
VERSION 5.7 ;
MACRO stiltra_sc8__inv_2
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
END stiltra_sc8__inv_2
END LIBRARY
