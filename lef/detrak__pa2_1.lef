VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by python -m detrak.build
MACRO detrak__pa2_1
  CLASS CORE ;
  FOREIGN detrak__pa2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 4.080 ;
  SYMMETRY X Y ;
  SITE detrak12t ;
  PIN X
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.445 0.315 1.955 ;
        RECT 0.145 1.445 0.545 1.615 ;
        RECT 0.145 1.785 0.315 2.295 ;
        RECT 0.145 1.785 0.545 1.955 ;
        RECT 0.145 2.125 0.315 2.635 ;
        RECT 0.145 2.465 0.315 2.975 ;
        RECT 0.375 1.445 0.775 1.615 ;
        RECT 0.375 1.785 0.775 1.955 ;
        RECT 0.505 1.785 0.835 1.955 ;
        RECT 0.605 1.445 0.775 1.955 ;
        RECT 0.605 1.445 1.005 1.615 ;
        RECT 0.835 1.445 1.235 1.615 ;
        RECT 1.065 1.445 1.465 1.615 ;
        RECT 1.295 1.445 1.695 1.615 ;
        RECT 1.465 1.105 1.795 1.275 ;
        RECT 1.525 1.105 1.695 1.615 ;
    END
  END X
  PIN Y
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.005 1.785 1.335 1.955 ;
        RECT 1.065 1.785 1.235 2.295 ;
        RECT 1.065 1.785 1.465 1.955 ;
        RECT 1.065 2.125 1.235 2.635 ;
        RECT 1.065 2.465 1.465 2.635 ;
        RECT 1.295 2.465 1.695 2.635 ;
        RECT 1.525 2.465 1.925 2.635 ;
        RECT 1.755 2.465 2.155 2.635 ;
        RECT 1.985 2.465 2.385 2.635 ;
        RECT 2.215 2.465 2.615 2.635 ;
        RECT 2.445 2.465 2.845 2.635 ;
        RECT 2.675 2.465 3.075 2.635 ;
        RECT 2.905 2.465 3.305 2.635 ;
        RECT 3.135 2.465 3.535 2.635 ;
        RECT 3.365 2.465 3.765 2.635 ;
        RECT 3.595 2.125 3.765 2.635 ;
        RECT 3.595 2.465 3.995 2.635 ;
        RECT 3.825 2.465 4.225 2.635 ;
        RECT 4.055 2.465 4.455 2.635 ;
        RECT 4.285 2.465 4.685 2.635 ;
        RECT 4.515 2.465 4.685 2.975 ;
        RECT 4.515 2.805 4.915 2.975 ;
        RECT 4.745 2.805 5.145 2.975 ;
        RECT 4.975 2.805 5.375 2.975 ;
        RECT 5.105 1.105 5.435 1.275 ;
        RECT 5.205 1.105 5.375 1.615 ;
        RECT 5.205 1.445 5.605 1.615 ;
        RECT 5.205 2.805 5.605 2.975 ;
        RECT 5.435 1.445 5.835 1.615 ;
        RECT 5.435 2.805 5.835 2.975 ;
        RECT 5.665 1.445 5.835 1.955 ;
        RECT 5.665 1.785 6.065 1.955 ;
        RECT 5.665 2.465 5.835 2.975 ;
        RECT 5.895 1.785 6.295 1.955 ;
        RECT 6.125 1.105 6.295 1.615 ;
        RECT 6.125 1.445 6.295 1.955 ;
    END
  END Y
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.765 1.785 4.095 1.955 ;
        RECT 3.825 1.785 4.225 1.955 ;
        RECT 4.055 1.785 4.225 2.295 ;
        RECT 4.055 1.785 4.455 1.955 ;
        RECT 4.055 2.125 4.455 2.295 ;
        RECT 4.225 1.785 4.285 2.295 ;
        RECT 4.285 1.785 4.455 2.295 ;
        RECT 4.285 2.125 4.685 2.295 ;
        RECT 4.515 2.125 4.915 2.295 ;
        RECT 4.745 2.125 5.145 2.295 ;
        RECT 4.975 2.125 5.145 2.635 ;
        RECT 4.975 2.125 5.375 2.295 ;
        RECT 4.975 2.465 5.375 2.635 ;
        RECT 5.145 1.785 5.475 1.955 ;
        RECT 5.145 2.125 5.205 2.635 ;
        RECT 5.205 1.785 5.375 2.295 ;
        RECT 5.205 2.125 5.375 2.635 ;
        RECT 5.205 2.125 5.605 2.295 ;
        RECT 5.435 2.125 5.835 2.295 ;
        RECT 5.665 2.125 6.065 2.295 ;
        RECT 5.895 2.125 6.295 2.295 ;
        RECT 6.125 2.125 6.295 2.635 ;
        RECT 6.125 2.465 6.295 2.975 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.895 0.255 6.065 0.595 ;
        RECT 5.895 0.425 6.065 0.935 ;
        RECT 5.895 0.425 6.295 0.595 ;
        RECT 5.895 0.765 6.295 0.935 ;
        RECT 5.895 3.145 6.065 3.825 ;
        RECT 5.895 3.485 6.295 3.655 ;
        RECT 6.125 0.425 6.525 0.595 ;
        RECT 6.125 0.765 6.525 0.935 ;
        RECT 6.125 3.485 6.525 3.655 ;
        RECT 6.355 0.425 6.525 0.935 ;
        RECT 6.355 0.765 6.755 0.935 ;
        RECT 6.585 0.765 6.755 1.275 ;
        RECT 6.585 1.105 6.755 1.615 ;
        RECT 6.585 1.445 6.755 1.955 ;
        RECT 6.585 1.785 6.755 2.295 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.735 0.255 7.905 0.595 ;
        RECT 7.735 0.765 7.905 1.275 ;
        RECT 7.735 0.765 8.135 0.935 ;
        RECT 7.735 1.105 8.135 1.275 ;
        RECT 7.735 2.805 7.905 3.315 ;
        RECT 7.735 3.145 7.905 3.825 ;
        RECT 7.905 0.425 7.965 0.595 ;
        RECT 7.965 0.425 8.135 0.935 ;
        RECT 7.965 1.105 8.135 1.615 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.280 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.800 8.280 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 8.280 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
        RECT 0.000 -0.085 8.280 0.085 ;
        RECT 0.000 3.995 8.280 4.165 ;
        RECT 0.145 0.425 0.315 0.595 ;
        RECT 0.145 3.145 0.545 3.315 ;
        RECT 0.315 0.425 0.375 0.595 ;
        RECT 0.375 0.255 0.545 0.595 ;
        RECT 0.375 3.145 0.545 3.825 ;
        RECT 0.605 0.765 0.775 1.275 ;
        RECT 0.605 0.765 1.005 0.935 ;
        RECT 0.605 2.125 0.775 2.635 ;
        RECT 0.605 2.465 0.775 2.975 ;
        RECT 0.605 2.805 1.005 2.975 ;
        RECT 0.835 -0.085 1.005 0.595 ;
        RECT 0.835 0.765 1.235 0.935 ;
        RECT 0.835 2.805 1.235 2.975 ;
        RECT 0.835 3.145 1.005 4.165 ;
        RECT 0.965 1.105 1.295 1.275 ;
        RECT 1.065 0.765 1.465 0.935 ;
        RECT 1.065 2.805 1.465 2.975 ;
        RECT 1.295 0.255 1.465 0.595 ;
        RECT 1.295 0.425 1.465 0.935 ;
        RECT 1.295 2.805 1.695 2.975 ;
        RECT 1.295 3.145 1.465 3.825 ;
        RECT 1.525 2.805 1.925 2.975 ;
        RECT 1.755 0.255 1.925 0.595 ;
        RECT 1.755 0.425 1.925 0.935 ;
        RECT 1.755 0.765 2.155 0.935 ;
        RECT 1.755 1.785 1.925 2.295 ;
        RECT 1.755 2.125 2.155 2.295 ;
        RECT 1.755 2.805 2.155 2.975 ;
        RECT 1.755 3.145 1.925 3.825 ;
        RECT 1.905 1.785 2.235 1.955 ;
        RECT 1.985 0.765 2.155 1.275 ;
        RECT 1.985 1.105 2.155 1.615 ;
        RECT 1.985 1.445 2.385 1.615 ;
        RECT 1.985 2.125 2.385 2.295 ;
        RECT 1.985 2.805 2.385 2.975 ;
        RECT 2.215 0.255 2.385 0.595 ;
        RECT 2.215 0.425 2.615 0.595 ;
        RECT 2.215 1.445 2.615 1.615 ;
        RECT 2.215 1.785 2.385 2.295 ;
        RECT 2.215 1.785 2.615 1.955 ;
        RECT 2.215 2.125 2.615 2.295 ;
        RECT 2.215 2.805 2.385 3.315 ;
        RECT 2.215 3.145 2.385 3.825 ;
        RECT 2.345 1.105 2.675 1.275 ;
        RECT 2.385 1.785 2.445 2.295 ;
        RECT 2.445 0.425 2.845 0.595 ;
        RECT 2.445 0.765 2.615 1.275 ;
        RECT 2.445 0.765 2.845 0.935 ;
        RECT 2.445 1.445 2.845 1.615 ;
        RECT 2.445 1.785 2.615 2.295 ;
        RECT 2.675 0.425 2.845 0.935 ;
        RECT 2.675 0.765 3.075 0.935 ;
        RECT 2.675 1.445 3.075 1.615 ;
        RECT 2.675 3.145 2.845 4.165 ;
        RECT 2.845 1.105 3.175 1.275 ;
        RECT 2.905 0.765 3.305 0.935 ;
        RECT 2.905 1.105 3.305 1.275 ;
        RECT 2.905 1.445 3.075 1.955 ;
        RECT 2.905 1.445 3.305 1.615 ;
        RECT 2.905 1.785 3.075 2.295 ;
        RECT 2.905 1.785 3.305 1.955 ;
        RECT 2.905 2.125 3.305 2.295 ;
        RECT 3.075 1.445 3.135 1.955 ;
        RECT 3.075 1.785 3.135 2.295 ;
        RECT 3.135 0.255 3.305 0.595 ;
        RECT 3.135 0.765 3.535 0.935 ;
        RECT 3.135 1.105 3.305 1.615 ;
        RECT 3.135 1.445 3.305 1.955 ;
        RECT 3.135 1.445 3.535 1.615 ;
        RECT 3.135 1.785 3.305 2.295 ;
        RECT 3.135 1.785 3.535 1.955 ;
        RECT 3.135 3.145 3.305 3.825 ;
        RECT 3.135 3.145 3.535 3.315 ;
        RECT 3.265 1.785 3.595 1.955 ;
        RECT 3.365 0.765 3.765 0.935 ;
        RECT 3.365 1.445 3.765 1.615 ;
        RECT 3.365 2.805 3.535 3.315 ;
        RECT 3.365 2.805 3.765 2.975 ;
        RECT 3.365 3.145 3.765 3.315 ;
        RECT 3.535 2.805 3.595 3.315 ;
        RECT 3.595 -0.085 3.765 0.595 ;
        RECT 3.595 0.765 3.995 0.935 ;
        RECT 3.595 1.105 3.995 1.275 ;
        RECT 3.595 1.445 3.995 1.615 ;
        RECT 3.595 2.805 3.765 3.315 ;
        RECT 3.595 3.145 3.765 3.655 ;
        RECT 3.825 0.765 4.225 0.935 ;
        RECT 3.825 1.105 4.225 1.275 ;
        RECT 3.825 1.445 4.225 1.615 ;
        RECT 4.055 0.255 4.225 0.595 ;
        RECT 4.055 0.765 4.455 0.935 ;
        RECT 4.055 1.445 4.455 1.615 ;
        RECT 4.055 2.805 4.225 3.315 ;
        RECT 4.055 3.145 4.225 3.825 ;
        RECT 4.205 1.105 4.535 1.275 ;
        RECT 4.285 0.765 4.685 0.935 ;
        RECT 4.285 1.445 4.685 1.615 ;
        RECT 4.515 0.255 4.685 0.595 ;
        RECT 4.515 0.765 4.915 0.935 ;
        RECT 4.515 1.445 4.915 1.615 ;
        RECT 4.515 3.145 4.685 3.825 ;
        RECT 4.645 1.785 4.975 1.955 ;
        RECT 4.745 0.765 4.915 1.275 ;
        RECT 4.745 0.765 5.145 0.935 ;
        RECT 4.745 1.445 4.915 1.955 ;
        RECT 4.975 0.255 5.145 0.595 ;
        RECT 4.975 0.425 5.145 0.935 ;
        RECT 4.975 3.145 5.145 3.825 ;
        RECT 5.435 -0.085 5.605 0.595 ;
        RECT 5.435 3.145 5.605 4.165 ;
        RECT 5.605 1.105 5.935 1.275 ;
        RECT 6.585 3.145 6.985 3.315 ;
        RECT 6.815 0.255 6.985 0.595 ;
        RECT 6.815 3.145 6.985 3.825 ;
        RECT 6.965 1.105 7.295 1.275 ;
        RECT 7.275 -0.085 7.445 0.595 ;
        RECT 7.275 1.445 7.445 1.955 ;
        RECT 7.275 1.445 7.675 1.615 ;
        RECT 7.275 3.145 7.445 4.165 ;
        RECT 7.445 1.785 7.775 1.955 ;
    LAYER met1 ;
        RECT 0.085 0.395 0.375 0.625 ;
        RECT 0.160 0.440 0.300 0.920 ;
        RECT 0.160 0.780 0.300 1.260 ;
        RECT 0.160 1.120 0.300 1.600 ;
        RECT 0.160 1.460 0.300 1.940 ;
        RECT 0.160 1.800 0.300 2.280 ;
        RECT 0.160 2.140 0.300 2.620 ;
        RECT 0.160 2.480 0.530 2.620 ;
        RECT 0.315 3.455 0.605 3.685 ;
        RECT 0.390 2.480 0.760 2.620 ;
        RECT 0.390 3.500 0.760 3.640 ;
        RECT 0.545 1.075 0.835 1.305 ;
        RECT 0.545 2.095 0.835 2.325 ;
        RECT 0.605 3.455 0.620 3.640 ;
        RECT 0.620 1.120 0.760 1.600 ;
        RECT 0.620 1.460 0.760 1.940 ;
        RECT 0.620 1.800 0.760 2.280 ;
        RECT 0.620 2.480 0.760 2.960 ;
        RECT 0.620 2.820 0.760 3.300 ;
        RECT 0.620 3.160 0.760 3.640 ;
        RECT 0.620 3.500 0.990 3.640 ;
        RECT 0.850 3.500 1.220 3.640 ;
        RECT 1.005 1.075 1.295 1.305 ;
        RECT 1.080 0.780 1.220 1.260 ;
        RECT 1.080 0.780 1.450 0.920 ;
        RECT 1.080 1.120 1.220 1.600 ;
        RECT 1.080 1.460 1.220 1.940 ;
        RECT 1.080 1.800 1.220 2.280 ;
        RECT 1.080 1.800 1.450 1.940 ;
        RECT 1.080 2.140 1.220 2.620 ;
        RECT 1.080 2.480 1.220 2.960 ;
        RECT 1.080 2.480 1.450 2.620 ;
        RECT 1.080 2.820 1.220 3.300 ;
        RECT 1.080 3.160 1.450 3.300 ;
        RECT 1.080 3.500 1.450 3.640 ;
        RECT 1.220 1.800 1.310 2.280 ;
        RECT 1.220 2.140 1.310 2.620 ;
        RECT 1.220 3.115 1.235 3.300 ;
        RECT 1.235 3.115 1.525 3.345 ;
        RECT 1.310 0.440 1.450 0.920 ;
        RECT 1.310 0.440 1.680 0.580 ;
        RECT 1.310 1.800 1.450 2.280 ;
        RECT 1.310 2.140 1.450 2.620 ;
        RECT 1.310 3.500 1.680 3.640 ;
        RECT 1.540 0.440 1.910 0.580 ;
        RECT 1.540 3.500 1.910 3.640 ;
        RECT 1.695 3.115 1.985 3.345 ;
        RECT 1.770 0.440 2.140 0.580 ;
        RECT 1.770 1.460 1.910 1.940 ;
        RECT 1.770 1.460 2.140 1.600 ;
        RECT 1.770 1.800 1.910 2.280 ;
        RECT 1.770 2.140 1.910 2.620 ;
        RECT 1.770 2.480 2.140 2.620 ;
        RECT 1.770 2.820 1.910 3.300 ;
        RECT 1.770 2.820 2.140 2.960 ;
        RECT 1.770 3.500 2.140 3.640 ;
        RECT 1.925 1.075 2.215 1.305 ;
        RECT 2.000 0.440 2.370 0.580 ;
        RECT 2.000 1.120 2.140 1.600 ;
        RECT 2.000 2.480 2.140 2.960 ;
        RECT 2.000 3.500 2.370 3.640 ;
        RECT 2.230 0.440 2.600 0.580 ;
        RECT 2.230 3.160 2.370 3.640 ;
        RECT 2.230 3.160 2.600 3.300 ;
        RECT 2.385 2.095 2.675 2.325 ;
        RECT 2.460 0.440 2.830 0.580 ;
        RECT 2.460 2.140 2.600 2.620 ;
        RECT 2.460 2.480 2.600 2.960 ;
        RECT 2.460 2.820 2.600 3.300 ;
        RECT 2.615 0.395 2.905 0.625 ;
        RECT 2.920 2.820 3.060 3.300 ;
        RECT 2.920 2.820 3.290 2.960 ;
        RECT 2.920 3.160 3.290 3.300 ;
        RECT 3.060 2.820 3.150 3.300 ;
        RECT 3.075 0.395 3.365 0.625 ;
        RECT 3.075 3.115 3.365 3.345 ;
        RECT 3.150 0.440 3.290 0.920 ;
        RECT 3.150 0.440 3.520 0.580 ;
        RECT 3.150 0.780 3.290 1.260 ;
        RECT 3.150 0.780 3.520 0.920 ;
        RECT 3.150 1.120 3.520 1.260 ;
        RECT 3.150 1.460 3.290 1.940 ;
        RECT 3.150 1.460 3.520 1.600 ;
        RECT 3.150 1.800 3.290 2.280 ;
        RECT 3.150 1.800 3.520 1.940 ;
        RECT 3.150 2.140 3.290 2.620 ;
        RECT 3.150 2.480 3.290 2.960 ;
        RECT 3.150 2.820 3.290 3.300 ;
        RECT 3.150 3.160 3.290 3.640 ;
        RECT 3.150 3.500 3.520 3.640 ;
        RECT 3.290 0.625 3.365 0.780 ;
        RECT 3.290 0.780 3.380 1.260 ;
        RECT 3.290 1.460 3.380 1.940 ;
        RECT 3.365 0.580 3.380 0.625 ;
        RECT 3.365 0.625 3.380 0.780 ;
        RECT 3.380 0.440 3.750 0.580 ;
        RECT 3.380 0.580 3.520 0.625 ;
        RECT 3.380 0.625 3.520 0.780 ;
        RECT 3.380 0.780 3.520 1.260 ;
        RECT 3.380 1.120 3.520 1.600 ;
        RECT 3.380 1.120 3.750 1.260 ;
        RECT 3.380 1.460 3.520 1.940 ;
        RECT 3.380 1.460 3.750 1.600 ;
        RECT 3.380 3.500 3.750 3.640 ;
        RECT 3.520 0.580 3.535 0.625 ;
        RECT 3.520 0.625 3.535 0.780 ;
        RECT 3.520 0.780 3.610 1.260 ;
        RECT 3.520 1.120 3.610 1.600 ;
        RECT 3.535 0.580 3.610 0.625 ;
        RECT 3.535 0.625 3.610 0.780 ;
        RECT 3.535 1.075 3.825 1.305 ;
        RECT 3.535 3.455 3.825 3.685 ;
        RECT 3.610 0.440 3.750 0.920 ;
        RECT 3.610 0.780 3.750 1.260 ;
        RECT 3.610 1.120 3.750 1.600 ;
        RECT 3.610 2.480 3.750 2.960 ;
        RECT 3.610 2.480 3.980 2.620 ;
        RECT 3.610 2.820 3.750 3.300 ;
        RECT 3.610 3.160 3.980 3.300 ;
        RECT 3.840 2.480 4.210 2.620 ;
        RECT 3.840 3.160 4.210 3.300 ;
        RECT 3.995 0.395 4.285 0.625 ;
        RECT 3.995 2.775 4.285 3.005 ;
        RECT 4.070 0.440 4.210 0.920 ;
        RECT 4.070 0.780 4.210 1.260 ;
        RECT 4.070 1.120 4.440 1.260 ;
        RECT 4.070 2.480 4.440 2.620 ;
        RECT 4.070 2.820 4.440 2.960 ;
        RECT 4.070 3.160 4.210 3.640 ;
        RECT 4.070 3.500 4.440 3.640 ;
        RECT 4.300 1.120 4.440 1.600 ;
        RECT 4.300 1.460 4.440 1.940 ;
        RECT 4.300 1.800 4.440 2.280 ;
        RECT 4.300 2.140 4.440 2.620 ;
        RECT 4.300 2.820 4.670 2.960 ;
        RECT 4.300 3.500 4.670 3.640 ;
        RECT 4.455 0.395 4.745 0.625 ;
        RECT 4.455 3.115 4.745 3.345 ;
        RECT 4.530 0.440 4.670 0.920 ;
        RECT 4.530 0.780 4.900 0.920 ;
        RECT 4.530 2.820 4.900 2.960 ;
        RECT 4.530 3.160 4.900 3.300 ;
        RECT 4.530 3.500 4.900 3.640 ;
        RECT 4.685 1.075 4.975 1.305 ;
        RECT 4.760 0.780 5.130 0.920 ;
        RECT 4.760 1.120 4.900 1.600 ;
        RECT 4.760 1.460 4.900 1.940 ;
        RECT 4.760 1.800 4.900 2.280 ;
        RECT 4.760 2.140 4.900 2.620 ;
        RECT 4.760 2.480 4.900 2.960 ;
        RECT 4.760 3.160 5.130 3.300 ;
        RECT 4.760 3.500 5.130 3.640 ;
        RECT 4.915 3.455 5.205 3.685 ;
        RECT 4.990 0.780 5.360 0.920 ;
        RECT 4.990 3.160 5.360 3.300 ;
        RECT 5.220 0.440 5.360 0.920 ;
        RECT 5.220 0.440 5.590 0.580 ;
        RECT 5.220 0.780 5.360 1.260 ;
        RECT 5.220 0.780 5.590 0.920 ;
        RECT 5.220 1.120 5.360 1.600 ;
        RECT 5.220 1.460 5.360 1.940 ;
        RECT 5.220 1.460 5.590 1.600 ;
        RECT 5.220 1.800 5.360 2.280 ;
        RECT 5.220 1.800 5.590 1.940 ;
        RECT 5.220 2.140 5.360 2.620 ;
        RECT 5.220 2.480 5.360 2.960 ;
        RECT 5.220 2.820 5.360 3.300 ;
        RECT 5.220 2.820 5.590 2.960 ;
        RECT 5.220 3.160 5.590 3.300 ;
        RECT 5.360 0.440 5.450 0.920 ;
        RECT 5.360 0.780 5.450 1.260 ;
        RECT 5.360 1.120 5.450 1.600 ;
        RECT 5.360 1.460 5.450 1.940 ;
        RECT 5.360 2.960 5.450 3.115 ;
        RECT 5.360 3.115 5.450 3.160 ;
        RECT 5.450 0.440 5.590 0.920 ;
        RECT 5.450 0.780 5.590 1.260 ;
        RECT 5.450 1.120 5.590 1.600 ;
        RECT 5.450 1.120 5.820 1.260 ;
        RECT 5.450 1.460 5.590 1.940 ;
        RECT 5.450 1.460 5.820 1.600 ;
        RECT 5.450 2.820 5.820 2.960 ;
        RECT 5.450 2.960 5.590 3.115 ;
        RECT 5.450 3.115 5.590 3.160 ;
        RECT 5.450 3.160 5.590 3.640 ;
        RECT 5.450 3.160 5.820 3.300 ;
        RECT 5.450 3.500 5.820 3.640 ;
        RECT 5.590 1.075 5.605 1.260 ;
        RECT 5.590 1.120 5.605 1.305 ;
        RECT 5.590 2.960 5.605 3.115 ;
        RECT 5.590 3.115 5.605 3.160 ;
        RECT 5.590 3.160 5.680 3.640 ;
        RECT 5.605 1.075 5.895 1.305 ;
        RECT 5.605 2.435 5.895 2.665 ;
        RECT 5.605 2.960 5.680 3.115 ;
        RECT 5.605 3.115 5.680 3.160 ;
        RECT 5.680 1.460 6.050 1.600 ;
        RECT 5.680 2.140 5.820 2.620 ;
        RECT 5.680 2.140 6.050 2.280 ;
        RECT 5.680 2.820 5.820 3.300 ;
        RECT 5.680 3.160 5.820 3.640 ;
        RECT 5.680 3.160 6.050 3.300 ;
        RECT 5.680 3.500 6.050 3.640 ;
        RECT 5.820 3.160 5.910 3.640 ;
        RECT 5.835 1.755 6.125 1.985 ;
        RECT 5.910 1.460 6.280 1.600 ;
        RECT 5.910 1.800 6.050 2.280 ;
        RECT 5.910 1.800 6.280 1.940 ;
        RECT 5.910 2.140 6.280 2.280 ;
        RECT 5.910 3.160 6.050 3.640 ;
        RECT 6.050 1.800 6.140 2.280 ;
        RECT 6.140 1.460 6.510 1.600 ;
        RECT 6.140 1.800 6.280 2.280 ;
        RECT 6.295 3.455 6.585 3.685 ;
        RECT 6.370 1.460 6.740 1.600 ;
        RECT 6.370 3.160 6.510 3.640 ;
        RECT 6.370 3.160 6.740 3.300 ;
        RECT 6.525 2.095 6.815 2.325 ;
        RECT 6.600 0.440 6.740 0.920 ;
        RECT 6.600 0.440 6.970 0.580 ;
        RECT 6.600 0.780 6.970 0.920 ;
        RECT 6.600 1.120 6.740 1.600 ;
        RECT 6.600 1.120 6.970 1.260 ;
        RECT 6.600 2.140 6.740 2.620 ;
        RECT 6.600 2.480 6.740 2.960 ;
        RECT 6.600 2.820 6.740 3.300 ;
        RECT 6.740 0.440 6.830 0.920 ;
        RECT 6.755 0.395 7.045 0.625 ;
        RECT 6.755 3.455 7.045 3.685 ;
        RECT 6.830 0.440 6.970 0.920 ;
        RECT 6.830 0.440 7.200 0.580 ;
        RECT 6.830 0.780 7.200 0.920 ;
        RECT 6.830 1.120 7.200 1.260 ;
        RECT 6.830 3.500 7.200 3.640 ;
        RECT 6.970 0.440 7.060 0.920 ;
        RECT 6.985 1.075 7.275 1.305 ;
        RECT 7.045 3.455 7.060 3.640 ;
        RECT 7.060 0.440 7.200 0.920 ;
        RECT 7.060 0.440 7.430 0.580 ;
        RECT 7.060 1.460 7.200 1.940 ;
        RECT 7.060 1.460 7.430 1.600 ;
        RECT 7.060 1.800 7.200 2.280 ;
        RECT 7.060 2.140 7.200 2.620 ;
        RECT 7.060 2.480 7.200 2.960 ;
        RECT 7.060 2.480 7.430 2.620 ;
        RECT 7.060 2.820 7.200 3.300 ;
        RECT 7.060 2.820 7.430 2.960 ;
        RECT 7.060 3.160 7.200 3.640 ;
        RECT 7.060 3.160 7.430 3.300 ;
        RECT 7.060 3.500 7.430 3.640 ;
        RECT 7.200 1.600 7.290 1.645 ;
        RECT 7.200 1.645 7.290 1.800 ;
        RECT 7.200 1.800 7.290 2.280 ;
        RECT 7.200 2.140 7.290 2.620 ;
        RECT 7.200 2.820 7.290 3.300 ;
        RECT 7.200 3.160 7.290 3.640 ;
        RECT 7.290 0.440 7.660 0.580 ;
        RECT 7.290 1.460 7.660 1.600 ;
        RECT 7.290 1.600 7.430 1.645 ;
        RECT 7.290 1.645 7.430 1.800 ;
        RECT 7.290 1.800 7.430 2.280 ;
        RECT 7.290 1.800 7.660 1.940 ;
        RECT 7.290 2.140 7.430 2.620 ;
        RECT 7.290 2.820 7.430 3.300 ;
        RECT 7.290 3.160 7.430 3.640 ;
        RECT 7.430 1.600 7.445 1.645 ;
        RECT 7.430 1.645 7.445 1.800 ;
        RECT 7.445 1.415 7.735 1.645 ;
        RECT 7.445 1.645 7.520 1.800 ;
        RECT 7.520 0.440 7.660 0.920 ;
        RECT 7.520 0.780 7.660 1.260 ;
        RECT 7.520 1.120 7.660 1.600 ;
        RECT 7.520 1.460 7.660 1.940 ;
        RECT 7.675 2.775 7.965 3.005 ;
        RECT 7.750 2.140 7.890 2.620 ;
        RECT 7.750 2.140 8.120 2.280 ;
        RECT 7.750 2.480 7.890 2.960 ;
        RECT 7.905 1.415 8.195 1.645 ;
        RECT 7.980 1.460 8.120 1.940 ;
        RECT 7.980 1.800 8.120 2.280 ;
  END
END detrak__pa2_1

END LIBRARY
