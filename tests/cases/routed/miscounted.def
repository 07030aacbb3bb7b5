VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN case_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 8000 ) ;
ROW ROW_0 unithd 1000 1000 N DO 10 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 1000 3720 FS DO 10 BY 1 STEP 460 0 ;
COMPONENTS 6 ;
    - inverter case_inv + PLACED ( 1000 1000 ) N ;
    - TAP_0 case_tap + SOURCE DIST + FIXED ( 2380 1000 ) N ;
    - FILLER_0 case_fill + SOURCE DIST + PLACED ( 2840 1000 ) N ;
    - FILLER_1 case_fill
      + SOURCE DIST + PLACED ( 1000 3720 ) FS ;
    - inverter_2 case_inv + PLACED ( 1920 3720 ) FS ;
END COMPONENTS
END DESIGN
