VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO brokaw_core
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN brokaw_core 0 0 ;
  SIZE 134.300 BY 203.950 ;
  PIN CA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.650 67.510 2.450 192.960 ;
    END
  END CA
  PIN CB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 2.850 68.110 3.650 193.560 ;
    END
  END CB
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 4.050 63.900 4.850 189.350 ;
    END
  END B
  PIN EA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 5.250 2.450 6.050 190.850 ;
    END
  END EA
  PIN EB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 6.450 1.850 7.250 191.450 ;
    END
  END EB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 0.200 134.200 0.800 ;
        RECT 0.100 203.150 134.200 203.750 ;
        RECT 0.200 0.100 0.800 203.850 ;
        RECT 133.500 0.100 134.100 203.850 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.100 0.100 0.200 0.200 ;
      RECT 0.100 0.800 0.200 203.150 ;
      RECT 0.100 203.750 0.200 203.850 ;
      RECT 0.800 0.100 133.500 0.200 ;
      RECT 0.800 0.800 133.500 203.150 ;
      RECT 0.800 203.750 133.500 203.850 ;
      RECT 134.100 0.100 134.200 0.200 ;
      RECT 134.100 0.800 134.200 203.150 ;
      RECT 134.100 203.750 134.200 203.850 ;
    LAYER Metal2 ;
      RECT 0.300 1.500 130.775 199.840 ;
    LAYER Metal3 ;
      RECT 0.250 1.500 123.500 193.310 ;
    LAYER Metal4 ;
      RECT 1.650 1.850 6.450 2.450 ;
      RECT 1.650 2.450 5.250 63.900 ;
      RECT 1.650 63.900 4.050 67.510 ;
      RECT 1.650 192.960 2.850 193.560 ;
      RECT 2.450 67.510 4.050 68.110 ;
      RECT 2.450 68.110 2.850 192.960 ;
      RECT 3.650 68.110 4.050 189.350 ;
      RECT 3.650 189.350 5.250 190.850 ;
      RECT 3.650 190.850 6.450 193.560 ;
      RECT 4.850 63.900 5.250 189.350 ;
      RECT 6.050 2.450 6.450 190.850 ;
      RECT 6.450 191.450 7.250 193.560 ;
  END
END brokaw_core

END LIBRARY
