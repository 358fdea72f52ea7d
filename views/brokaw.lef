VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO brokaw
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN brokaw 0 0 ;
  SIZE 305.050 BY 290.440 ;
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 130.700 288.440 131.500 290.440 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 132.100 288.440 132.900 290.440 ;
    END
  END VSS
  PIN EN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 133.500 288.440 134.300 290.440 ;
    END
  END EN
  PIN VREF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 134.900 288.440 135.700 290.440 ;
    END
  END VREF
  PIN VSENSE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 136.300 288.440 137.100 290.440 ;
    END
  END VSENSE
  PIN TRIM0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 137.700 288.440 138.500 290.440 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 139.100 288.440 139.900 290.440 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 140.500 288.440 141.300 290.440 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 141.900 288.440 142.700 290.440 ;
    END
  END TRIM3
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 304.950 290.340 ;
    LAYER Metal2 ;
      RECT 2.650 2.650 302.850 290.140 ;
    LAYER Metal3 ;
      RECT 2.550 2.650 302.900 290.140 ;
    LAYER Metal4 ;
      RECT 38.900 2.455 142.700 288.440 ;
      RECT 38.900 288.440 130.700 290.440 ;
      RECT 131.500 288.440 132.100 290.440 ;
      RECT 132.900 288.440 133.500 290.440 ;
      RECT 134.300 288.440 134.900 290.440 ;
      RECT 135.700 288.440 136.300 290.440 ;
      RECT 137.100 288.440 137.700 290.440 ;
      RECT 138.500 288.440 139.100 290.440 ;
      RECT 139.900 288.440 140.500 290.440 ;
      RECT 141.300 288.440 141.900 290.440 ;
      RECT 142.700 2.455 281.850 290.440 ;
    LAYER Metal5 ;
      RECT 28.500 217.380 302.650 265.260 ;
    LAYER TopMetal1 ;
      RECT 29.650 217.750 301.810 264.890 ;
  END
END brokaw

END LIBRARY
