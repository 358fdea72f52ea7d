VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO brokaw
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN brokaw 0 0 ;
  SIZE 302.050 BY 290.440 ;
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 127.700 288.440 128.500 290.440 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 129.100 288.440 129.900 290.440 ;
    END
  END VSS
  PIN EN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 130.500 288.440 131.300 290.440 ;
    END
  END EN
  PIN VREF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 131.900 288.440 132.700 290.440 ;
    END
  END VREF
  PIN VSENSE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 133.300 288.440 134.100 290.440 ;
    END
  END VSENSE
  PIN TRIM0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 134.700 288.440 135.500 290.440 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 136.100 288.440 136.900 290.440 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 137.500 288.440 138.300 290.440 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 138.900 288.440 139.700 290.440 ;
    END
  END TRIM3
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 301.950 290.340 ;
    LAYER Metal2 ;
      RECT 2.820 2.650 299.850 290.140 ;
    LAYER Metal3 ;
      RECT 2.720 2.650 299.900 290.140 ;
    LAYER Metal4 ;
      RECT 38.900 2.455 139.700 288.440 ;
      RECT 38.900 288.440 127.700 290.440 ;
      RECT 128.500 288.440 129.100 290.440 ;
      RECT 129.900 288.440 130.500 290.440 ;
      RECT 131.300 288.440 131.900 290.440 ;
      RECT 132.700 288.440 133.300 290.440 ;
      RECT 134.100 288.440 134.700 290.440 ;
      RECT 135.500 288.440 136.100 290.440 ;
      RECT 136.900 288.440 137.500 290.440 ;
      RECT 138.300 288.440 138.900 290.440 ;
      RECT 139.700 2.455 278.850 290.440 ;
    LAYER Metal5 ;
      RECT 28.500 217.380 299.650 265.260 ;
    LAYER TopMetal1 ;
      RECT 29.650 217.750 298.810 264.890 ;
  END
END brokaw

END LIBRARY
