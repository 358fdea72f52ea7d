VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO brokaw_core
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN brokaw_core 0 0 ;
  SIZE 134.550 BY 205.150 ;
  PIN CA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.300 68.710 2.100 194.160 ;
    END
  END CA
  PIN CB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 2.500 69.310 3.300 194.760 ;
    END
  END CB
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 3.700 65.100 4.500 190.550 ;
    END
  END B
  PIN EA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 4.900 3.650 5.700 192.050 ;
    END
  END EA
  PIN EB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 6.100 3.050 6.900 192.650 ;
    END
  END EB
  PIN ER
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 7.300 2.450 8.100 3.250 ;
    END
  END ER
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 0.200 134.450 0.800 ;
        RECT 0.100 204.350 134.450 204.950 ;
        RECT 0.200 0.100 0.800 205.050 ;
        RECT 133.750 0.100 134.350 205.050 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 0.200 0.200 ;
      RECT 0.100 0.800 0.200 204.350 ;
      RECT 0.100 204.950 0.200 205.050 ;
      RECT 0.800 0.100 133.750 0.200 ;
      RECT 0.800 0.800 133.750 204.350 ;
      RECT 0.800 204.950 133.750 205.050 ;
      RECT 134.350 0.100 134.450 0.200 ;
      RECT 134.350 0.800 134.450 204.350 ;
      RECT 134.350 204.950 134.450 205.050 ;
    LAYER Metal2 ;
      RECT 3.775 1.500 134.250 201.040 ;
    LAYER Metal3 ;
      RECT 1.450 1.500 134.300 194.510 ;
    LAYER Metal4 ;
      RECT 1.300 2.450 7.300 3.050 ;
      RECT 1.300 3.050 6.100 3.650 ;
      RECT 1.300 3.650 4.900 65.100 ;
      RECT 1.300 65.100 3.700 68.710 ;
      RECT 1.300 194.160 2.500 194.760 ;
      RECT 2.100 68.710 3.700 69.310 ;
      RECT 2.100 69.310 2.500 194.160 ;
      RECT 3.300 69.310 3.700 190.550 ;
      RECT 3.300 190.550 4.900 192.050 ;
      RECT 3.300 192.050 6.100 192.650 ;
      RECT 3.300 192.650 8.100 194.760 ;
      RECT 4.500 65.100 4.900 190.550 ;
      RECT 5.700 3.650 6.100 192.050 ;
      RECT 6.900 3.050 7.300 192.650 ;
      RECT 7.300 3.250 8.100 192.650 ;
  END
END brokaw_core

END LIBRARY
