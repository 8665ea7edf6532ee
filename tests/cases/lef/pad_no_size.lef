# pad_no_size.lef    Pad LEF case for the template tests
VERSION 5.8 ;
MACRO sg13g2_IOPadAnalog
    CLASS PAD INOUT ;
  PIN pad
    DIRECTION INOUT ;
    PORT
      LAYER Metal2 ;
        RECT 26.105 179.000 50.875 180.000 ;
      LAYER Metal2 ;
        RECT 5.000 0.000 75.000 3.000 ;
    END
  END pad
  PIN padres
    DIRECTION INOUT ;
    PORT
      LAYER Metal2 ;
        RECT 57.460 147.180 57.750 180.000 ;
    END
  END padres
END sg13g2_IOPadAnalog
END LIBRARY
