VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ons12t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END ons12t

MACRO ons_buf_8
  CLASS CORE ;
  FOREIGN ons_buf_8 0 0 ;
  ORIGIN 0 0 ;
  SIZE 4.320 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ons12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.620 0.345 2.740 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.975 0.500 4.185 4.260 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 4.320 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.220 0.335 1.440 ;
      RECT 0.175 2.920 0.335 4.820 ;
      RECT 0.685 0.500 0.845 2.320 ;
      RECT 0.685 2.320 1.335 2.480 ;
      RECT 0.685 2.480 0.845 4.260 ;
      RECT 1.225 0.220 1.385 1.440 ;
      RECT 1.225 2.920 1.385 4.820 ;
      RECT 1.335 2.270 1.495 2.530 ;
      RECT 1.765 0.500 1.925 2.020 ;
      RECT 1.765 2.020 3.805 2.180 ;
      RECT 1.765 2.180 1.925 4.260 ;
      RECT 2.275 0.220 2.435 1.440 ;
      RECT 2.275 2.920 2.435 4.820 ;
      RECT 2.785 0.500 2.945 2.020 ;
      RECT 2.785 2.180 2.945 4.260 ;
      RECT 3.295 0.220 3.455 1.440 ;
      RECT 3.295 2.920 3.455 4.820 ;
      RECT 3.805 0.500 3.975 4.260 ;
  END
END ons_buf_8

MACRO ons_dly2_1
  CLASS CORE ;
  FOREIGN ons_dly2_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.840 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ons12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.995 0.345 3.045 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.495 0.500 3.705 4.400 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 3.840 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.500 0.335 1.100 ;
      RECT 0.175 3.660 0.335 4.540 ;
      RECT 0.335 0.940 1.350 1.100 ;
      RECT 0.335 3.660 1.350 3.820 ;
      RECT 0.345 2.440 0.640 2.600 ;
      RECT 0.715 0.220 0.875 0.760 ;
      RECT 0.715 4.280 0.875 4.820 ;
      RECT 1.535 0.500 1.695 4.240 ;
      RECT 1.695 2.180 1.835 2.440 ;
      RECT 2.045 0.500 2.205 2.230 ;
      RECT 2.045 2.230 2.975 2.390 ;
      RECT 2.045 2.390 2.205 4.260 ;
      RECT 2.865 0.220 3.025 1.100 ;
      RECT 2.865 3.600 3.025 4.820 ;
      RECT 2.975 2.180 3.135 2.440 ;
      RECT 3.405 0.500 3.495 4.400 ;
  END
END ons_dly2_1

MACRO ons_dly4_1
  CLASS CORE ;
  FOREIGN ons_dly4_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 4.800 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ons12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.575 0.345 2.625 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.455 0.500 4.665 4.400 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 4.800 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.500 0.335 1.100 ;
      RECT 0.175 3.460 0.335 4.540 ;
      RECT 0.335 0.940 1.595 1.100 ;
      RECT 0.335 3.460 1.595 3.620 ;
      RECT 0.345 2.020 0.640 2.180 ;
      RECT 0.715 0.220 0.875 0.760 ;
      RECT 0.715 4.280 0.875 4.820 ;
      RECT 2.025 0.500 2.185 4.380 ;
      RECT 2.185 2.180 2.325 2.440 ;
      RECT 2.535 0.500 2.695 2.230 ;
      RECT 2.535 2.230 3.875 2.390 ;
      RECT 2.535 2.390 2.695 4.260 ;
      RECT 3.765 0.220 3.925 1.100 ;
      RECT 3.765 3.600 3.925 4.820 ;
      RECT 3.875 2.180 4.035 2.440 ;
      RECT 4.305 0.500 4.455 4.400 ;
  END
END ons_dly4_1

MACRO ons_dly4_2
  CLASS CORE ;
  FOREIGN ons_dly4_2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.280 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ons12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.575 0.345 2.625 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.455 1.280 4.665 3.420 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 5.280 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.280 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.500 0.335 1.100 ;
      RECT 0.175 3.460 0.335 4.540 ;
      RECT 0.335 0.940 1.595 1.100 ;
      RECT 0.335 3.460 1.595 3.620 ;
      RECT 0.345 2.020 0.640 2.180 ;
      RECT 0.715 0.220 0.875 0.760 ;
      RECT 0.715 4.280 0.875 4.820 ;
      RECT 2.025 0.500 2.185 4.380 ;
      RECT 2.185 2.180 2.325 2.440 ;
      RECT 2.535 0.500 2.695 2.230 ;
      RECT 2.535 2.230 3.875 2.390 ;
      RECT 2.535 2.390 2.695 4.260 ;
      RECT 3.765 0.220 3.925 1.100 ;
      RECT 3.765 3.600 3.925 4.820 ;
      RECT 3.875 2.180 4.035 2.440 ;
      RECT 4.305 0.500 4.465 1.280 ;
      RECT 4.305 1.280 4.455 3.420 ;
      RECT 4.305 3.420 4.465 4.400 ;
      RECT 4.815 0.220 4.975 1.100 ;
      RECT 4.815 3.600 4.975 4.820 ;
  END
END ons_dly4_2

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

MACRO ons_inv_4
  CLASS CORE ;
  FOREIGN ons_inv_4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ons12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.620 0.345 3.080 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 0.500 1.785 4.365 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 2.400 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.220 0.335 1.440 ;
      RECT 0.175 3.260 0.335 4.820 ;
      RECT 0.685 0.500 0.845 4.365 ;
      RECT 0.845 2.440 1.575 2.600 ;
      RECT 1.195 0.220 1.355 1.440 ;
      RECT 1.195 3.260 1.355 4.820 ;
      RECT 1.785 0.500 1.865 4.365 ;
  END
END ons_inv_4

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

MACRO ons_fill_2
  CLASS CORE SPACER ;
  FOREIGN ons_fill_2 0 0 ;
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
END ons_fill_2

MACRO ons_fill_4
  CLASS CORE SPACER ;
  FOREIGN ons_fill_4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ons12t ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.920 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
END ons_fill_4

MACRO ons_sdff_1
  CLASS CORE ;
  FOREIGN ons_sdff_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.080 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ons12t ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 2.520 2.265 3.085 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.975 1.155 4.185 2.000 ;
    END
  END D
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.255 0.500 9.465 4.520 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 10.080 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 10.080 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.500 0.335 4.320 ;
      RECT 0.335 2.180 2.230 2.340 ;
      RECT 0.515 1.440 1.415 1.600 ;
      RECT 0.515 3.040 1.415 3.200 ;
      RECT 0.715 0.220 0.875 0.760 ;
      RECT 0.715 4.280 0.875 4.820 ;
      RECT 0.950 2.520 2.055 2.680 ;
      RECT 1.255 0.660 1.415 1.440 ;
      RECT 1.255 3.200 1.415 4.540 ;
      RECT 1.765 0.660 1.925 2.000 ;
      RECT 1.765 4.280 1.925 4.820 ;
      RECT 1.925 1.840 3.310 2.000 ;
      RECT 2.265 2.520 6.785 2.680 ;
      RECT 2.275 3.440 3.310 3.600 ;
      RECT 2.275 3.600 2.435 4.540 ;
      RECT 2.480 2.860 5.765 3.020 ;
      RECT 2.815 0.220 2.975 0.760 ;
      RECT 2.815 4.280 2.975 4.820 ;
      RECT 3.950 1.840 3.975 2.000 ;
      RECT 4.185 1.840 4.210 2.000 ;
      RECT 4.390 0.500 4.550 2.340 ;
      RECT 4.390 3.020 4.550 4.540 ;
      RECT 4.550 2.180 7.265 2.340 ;
      RECT 4.810 1.840 5.970 2.000 ;
      RECT 4.810 3.440 5.810 3.600 ;
      RECT 5.300 0.220 5.460 0.760 ;
      RECT 5.300 4.280 5.460 4.820 ;
      RECT 5.810 0.500 5.970 1.840 ;
      RECT 5.810 3.440 5.970 4.540 ;
      RECT 6.320 0.220 6.480 1.440 ;
      RECT 6.320 3.260 6.480 4.820 ;
      RECT 7.445 0.500 7.605 4.540 ;
      RECT 7.605 2.180 8.880 2.340 ;
      RECT 7.865 2.660 9.255 2.820 ;
      RECT 8.385 0.220 8.545 0.760 ;
      RECT 8.385 4.280 8.545 4.820 ;
  END
END ons_sdff_1

MACRO ons_sdff_u_1
  CLASS CORE ;
  FOREIGN ons_sdff_u_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.600 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ons12t ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 2.520 2.265 3.085 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.495 1.155 3.705 2.000 ;
    END
  END D
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.775 0.500 8.985 4.520 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 9.600 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.600 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.700 0.335 4.340 ;
      RECT 0.335 2.180 2.230 2.340 ;
      RECT 0.515 1.140 1.255 1.300 ;
      RECT 0.515 3.640 1.255 3.800 ;
      RECT 0.715 0.220 0.875 0.760 ;
      RECT 0.715 4.280 0.875 4.820 ;
      RECT 0.950 2.520 2.055 2.680 ;
      RECT 1.255 0.600 1.415 1.300 ;
      RECT 1.255 3.640 1.415 4.240 ;
      RECT 1.765 0.500 1.925 1.840 ;
      RECT 1.765 1.840 2.800 2.000 ;
      RECT 1.765 3.440 1.925 4.340 ;
      RECT 1.925 3.440 2.800 3.600 ;
      RECT 2.265 2.520 6.305 2.680 ;
      RECT 2.305 0.220 2.465 0.760 ;
      RECT 2.305 4.280 2.465 4.820 ;
      RECT 3.470 1.840 3.495 2.000 ;
      RECT 3.705 1.840 3.730 2.000 ;
      RECT 3.910 0.500 4.070 2.340 ;
      RECT 3.910 2.860 5.285 3.020 ;
      RECT 3.910 3.020 4.070 4.540 ;
      RECT 4.070 2.180 6.785 2.340 ;
      RECT 4.330 1.840 5.490 2.000 ;
      RECT 4.330 3.440 5.330 3.600 ;
      RECT 4.820 0.220 4.980 0.760 ;
      RECT 4.820 4.280 4.980 4.820 ;
      RECT 5.330 0.500 5.490 1.840 ;
      RECT 5.330 3.440 5.490 4.540 ;
      RECT 5.840 0.220 6.000 1.440 ;
      RECT 5.840 3.260 6.000 4.820 ;
      RECT 6.965 0.500 7.125 4.540 ;
      RECT 7.125 2.180 8.400 2.340 ;
      RECT 7.385 2.660 8.775 2.820 ;
      RECT 7.905 0.220 8.065 0.760 ;
      RECT 7.905 4.280 8.065 4.820 ;
  END
END ons_sdff_u_1

MACRO ons_tie
  CLASS CORE ;
  FOREIGN ons_tie 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE ons12t ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 2.920 0.345 4.540 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 0.500 1.785 1.440 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.920 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.740 0.335 2.320 ;
      RECT 0.175 2.320 0.735 2.480 ;
      RECT 0.875 0.220 1.035 1.440 ;
      RECT 0.875 2.920 1.035 4.820 ;
      RECT 1.175 1.840 1.745 2.000 ;
      RECT 1.585 2.000 1.745 4.260 ;
  END
END ons_tie

END LIBRARY
