VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ons12t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END ons12t

MACRO ons_inv_1
  CLASS CORE ;
  FOREIGN ons_inv_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ons12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 0.735 1.305 3.465 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.550 0.345 4.470 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.440 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.220 0.845 1.150 ;
      RECT 0.685 3.530 0.845 4.820 ;
  END
END ons_inv_1

MACRO ons_tap
  CLASS CORE WELLTAP ;
  FOREIGN ons_tap 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ons12t ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 0.960 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
END ons_tap

MACRO ons_fill_1
  CLASS CORE SPACER ;
  FOREIGN ons_fill_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ons12t ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 0.480 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.480 0.220 ;
    END
  END VSS
END ons_fill_1

END LIBRARY
