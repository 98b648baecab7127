# clSMALL.lef    the small cell's abstract, written for the datasheet tests
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clSMALL
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN clSMALL 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE clCoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 1.0 0.3 1.4 ;
    END
  END A
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 1.0 0.6 1.4 ;
    END
  END CK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.7 0.5 0.9 2.8 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.23 0.96 3.49 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 0.96 0.13 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.1 2.0 0.5 2.2 ;
  END
END clSMALL

END LIBRARY
