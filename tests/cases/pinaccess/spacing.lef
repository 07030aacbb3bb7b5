VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
# Each macro has one signal pin A whose only candidate site is (0.69, 1.19).
# The via1 pad there spans x 0.53 to 0.85 and y 1.06 to 1.32.
MACRO pad_at_spacing
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.600 1.120 0.780 1.260 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  OBS
      LAYER met1 ;
        RECT 0.990 1.000 1.200 1.400 ;
  END
END pad_at_spacing
MACRO pad_under_spacing
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.600 1.120 0.780 1.260 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT 0.985 1.000 1.200 1.400 ;
  END
END pad_under_spacing
# A corner 0.084 right of and 0.112 above the pad is 0.140 away
MACRO corner_at_spacing
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.600 1.120 0.780 1.260 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT 0.934 1.432 1.200 1.600 ;
  END
END corner_at_spacing
MACRO corner_under_spacing
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.600 1.120 0.780 1.260 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT 0.930 1.432 1.200 1.600 ;
  END
END corner_under_spacing
# An li1 pin takes an mcon only where its li1 holds the whole 0.17 um cut
MACRO li1_covered
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.700 1.275 ;
        RECT 0.690 1.105 0.775 1.275 ;
    END
  END A
END li1_covered
MACRO li1_short
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.270 ;
    END
  END A
END li1_short
# Input and output straps run 0.14 apart off the met2 tracks, so neither
# pin has a site
MACRO no_site
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.160 0.400 0.300 2.300 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.440 0.400 0.580 2.300 ;
    END
  END Y
END no_site
END LIBRARY
