VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by python -m detrak.build
MACRO detrak__apx42_1
  CLASS CORE ;
  FOREIGN detrak__apx42_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.560 BY 4.080 ;
  SYMMETRY X Y ;
  SITE detrak12t ;
  PIN X1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 1.785 0.855 1.955 ;
        RECT 0.835 1.785 1.005 2.295 ;
        RECT 0.835 1.785 1.235 1.955 ;
        RECT 1.065 1.785 1.465 1.955 ;
        RECT 1.295 1.785 1.695 1.955 ;
        RECT 1.525 1.785 1.925 1.955 ;
        RECT 1.755 1.785 2.155 1.955 ;
        RECT 1.985 1.785 2.385 1.955 ;
        RECT 2.365 1.785 2.695 1.955 ;
    END
  END X1
  PIN X2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.765 1.005 1.275 ;
        RECT 0.985 1.105 1.315 1.275 ;
        RECT 1.295 1.105 1.695 1.275 ;
        RECT 1.525 1.105 1.925 1.275 ;
        RECT 1.755 1.105 2.155 1.275 ;
        RECT 1.985 1.105 2.385 1.275 ;
        RECT 2.215 1.105 2.615 1.275 ;
        RECT 2.445 1.105 2.845 1.275 ;
        RECT 2.825 1.105 3.155 1.275 ;
    END
  END X2
  PIN X3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.865 1.785 14.195 1.955 ;
        RECT 14.175 1.785 14.345 2.295 ;
        RECT 14.175 1.785 14.575 1.955 ;
        RECT 14.405 1.785 14.805 1.955 ;
        RECT 14.635 1.785 15.035 1.955 ;
        RECT 14.865 1.785 15.265 1.955 ;
        RECT 15.225 1.785 15.555 1.955 ;
    END
  END X3
  PIN X4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.425 1.105 13.755 1.275 ;
        RECT 13.715 1.105 14.115 1.275 ;
        RECT 13.945 1.105 14.115 1.615 ;
        RECT 13.945 1.105 14.345 1.275 ;
        RECT 14.175 1.105 14.575 1.275 ;
        RECT 14.405 1.105 14.805 1.275 ;
        RECT 15.555 1.105 15.725 1.615 ;
        RECT 15.555 1.445 15.955 1.615 ;
        RECT 15.725 1.785 16.055 1.955 ;
        RECT 15.785 1.445 15.955 1.955 ;
    END
  END X4
  PIN CARRY
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.975 0.255 5.145 0.595 ;
        RECT 4.975 0.425 5.145 0.935 ;
        RECT 4.975 0.765 5.375 0.935 ;
        RECT 5.205 0.765 5.605 0.935 ;
        RECT 5.435 0.765 5.835 0.935 ;
        RECT 5.665 0.765 6.065 0.935 ;
        RECT 5.895 0.765 6.295 0.935 ;
        RECT 6.125 0.765 6.525 0.935 ;
        RECT 6.355 0.765 6.755 0.935 ;
        RECT 6.355 3.145 6.525 3.825 ;
        RECT 6.585 0.765 6.985 0.935 ;
        RECT 6.815 0.255 6.985 0.595 ;
        RECT 6.815 0.425 6.985 0.935 ;
    END
  END CARRY
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.115 0.425 9.515 0.595 ;
        RECT 9.345 0.425 9.745 0.595 ;
        RECT 9.575 0.255 9.745 0.595 ;
        RECT 10.955 2.465 11.355 2.635 ;
        RECT 10.955 3.145 11.125 3.825 ;
        RECT 11.185 2.465 11.585 2.635 ;
        RECT 11.415 0.255 11.585 0.595 ;
        RECT 11.415 2.465 11.815 2.635 ;
        RECT 11.585 0.425 11.645 0.595 ;
        RECT 11.645 0.425 11.815 0.595 ;
        RECT 11.645 2.465 12.045 2.635 ;
        RECT 11.875 2.465 12.275 2.635 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 16.560 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 16.560 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.800 16.560 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 16.560 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
        RECT 0.000 -0.085 16.560 0.085 ;
        RECT 0.000 3.995 16.560 4.165 ;
        RECT 0.145 0.425 0.315 0.935 ;
        RECT 0.145 0.765 0.315 1.275 ;
        RECT 0.145 1.105 0.315 1.615 ;
        RECT 0.145 1.445 0.315 1.955 ;
        RECT 0.145 1.445 0.545 1.615 ;
        RECT 0.145 1.785 0.315 2.295 ;
        RECT 0.145 2.125 0.315 2.635 ;
        RECT 0.145 2.465 0.315 2.975 ;
        RECT 0.145 2.805 0.315 3.315 ;
        RECT 0.315 0.425 0.375 0.595 ;
        RECT 0.315 3.145 0.375 3.315 ;
        RECT 0.375 0.255 0.545 0.595 ;
        RECT 0.375 1.445 0.775 1.615 ;
        RECT 0.375 3.145 0.545 3.825 ;
        RECT 0.605 1.445 1.005 1.615 ;
        RECT 0.835 -0.085 1.005 0.595 ;
        RECT 0.835 1.445 1.235 1.615 ;
        RECT 0.835 3.145 1.005 4.165 ;
        RECT 1.065 1.445 1.465 1.615 ;
        RECT 1.295 0.255 1.465 0.595 ;
        RECT 1.295 1.445 1.695 1.615 ;
        RECT 1.295 3.145 1.465 3.825 ;
        RECT 1.465 0.425 1.525 0.595 ;
        RECT 1.465 3.145 1.525 3.315 ;
        RECT 1.525 0.425 1.695 0.935 ;
        RECT 1.525 1.445 1.925 1.615 ;
        RECT 1.525 2.125 1.695 2.635 ;
        RECT 1.525 2.125 1.925 2.295 ;
        RECT 1.525 2.465 1.695 2.975 ;
        RECT 1.525 2.805 1.695 3.315 ;
        RECT 1.755 1.445 2.155 1.615 ;
        RECT 1.755 2.125 2.155 2.295 ;
        RECT 1.985 1.445 2.385 1.615 ;
        RECT 1.985 2.125 2.385 2.295 ;
        RECT 2.215 0.255 2.385 0.595 ;
        RECT 2.215 0.425 2.385 0.935 ;
        RECT 2.215 0.765 2.615 0.935 ;
        RECT 2.215 1.445 2.615 1.615 ;
        RECT 2.215 2.125 2.615 2.295 ;
        RECT 2.215 2.805 2.385 3.315 ;
        RECT 2.215 2.805 2.615 2.975 ;
        RECT 2.215 3.145 2.385 3.825 ;
        RECT 2.445 0.765 2.845 0.935 ;
        RECT 2.445 1.445 2.845 1.615 ;
        RECT 2.445 2.125 2.845 2.295 ;
        RECT 2.445 2.805 2.845 2.975 ;
        RECT 2.675 0.255 2.845 0.595 ;
        RECT 2.675 0.765 3.075 0.935 ;
        RECT 2.675 1.445 3.075 1.615 ;
        RECT 2.675 2.125 3.075 2.295 ;
        RECT 2.675 2.805 3.075 2.975 ;
        RECT 2.675 3.145 2.845 4.165 ;
        RECT 2.905 0.765 3.305 0.935 ;
        RECT 2.905 1.445 3.305 1.615 ;
        RECT 2.905 2.125 3.305 2.295 ;
        RECT 2.905 2.805 3.305 2.975 ;
        RECT 3.135 -0.085 3.305 0.595 ;
        RECT 3.135 0.765 3.535 0.935 ;
        RECT 3.135 1.445 3.535 1.615 ;
        RECT 3.135 1.785 3.305 2.295 ;
        RECT 3.135 2.805 3.305 3.315 ;
        RECT 3.135 2.805 3.535 2.975 ;
        RECT 3.135 3.145 3.305 3.825 ;
        RECT 3.285 1.785 3.615 1.955 ;
        RECT 3.365 0.765 3.765 0.935 ;
        RECT 3.365 1.105 3.535 1.615 ;
        RECT 3.365 1.105 3.765 1.275 ;
        RECT 3.365 2.805 3.765 2.975 ;
        RECT 3.595 0.255 3.765 0.595 ;
        RECT 3.595 0.765 3.995 0.935 ;
        RECT 3.595 1.785 3.995 1.955 ;
        RECT 3.595 2.125 3.995 2.295 ;
        RECT 3.595 2.805 3.995 2.975 ;
        RECT 3.595 3.145 3.765 3.825 ;
        RECT 3.745 1.105 4.075 1.275 ;
        RECT 3.825 0.765 4.225 0.935 ;
        RECT 3.825 1.785 4.225 1.955 ;
        RECT 3.825 2.125 4.225 2.295 ;
        RECT 3.825 2.805 4.225 2.975 ;
        RECT 4.055 0.255 4.225 0.595 ;
        RECT 4.055 0.425 4.225 0.935 ;
        RECT 4.055 1.105 4.455 1.275 ;
        RECT 4.055 1.785 4.455 1.955 ;
        RECT 4.055 2.125 4.225 2.635 ;
        RECT 4.055 2.465 4.455 2.635 ;
        RECT 4.055 2.805 4.225 3.315 ;
        RECT 4.055 3.145 4.225 3.825 ;
        RECT 4.285 1.105 4.685 1.275 ;
        RECT 4.285 1.785 4.685 1.955 ;
        RECT 4.285 2.465 4.685 2.635 ;
        RECT 4.515 1.105 4.915 1.275 ;
        RECT 4.515 1.785 4.685 2.295 ;
        RECT 4.515 2.125 4.915 2.295 ;
        RECT 4.515 2.465 4.915 2.635 ;
        RECT 4.745 1.105 5.145 1.275 ;
        RECT 4.745 2.125 5.145 2.295 ;
        RECT 4.745 2.465 5.145 2.635 ;
        RECT 4.975 2.125 5.375 2.295 ;
        RECT 4.975 2.465 5.375 2.635 ;
        RECT 4.975 2.805 5.145 3.315 ;
        RECT 4.975 2.805 5.375 2.975 ;
        RECT 4.975 3.145 5.145 3.825 ;
        RECT 5.125 1.105 5.455 1.275 ;
        RECT 5.205 2.125 5.605 2.295 ;
        RECT 5.205 2.465 5.605 2.635 ;
        RECT 5.205 2.805 5.605 2.975 ;
        RECT 5.435 0.255 5.605 0.595 ;
        RECT 5.435 1.785 5.605 2.295 ;
        RECT 5.435 2.465 5.835 2.635 ;
        RECT 5.435 2.805 5.835 2.975 ;
        RECT 5.435 3.145 5.605 4.165 ;
        RECT 5.565 1.785 5.895 1.955 ;
        RECT 5.665 2.465 6.065 2.635 ;
        RECT 5.665 2.805 6.065 2.975 ;
        RECT 5.895 -0.085 6.065 0.595 ;
        RECT 5.895 2.125 6.065 2.635 ;
        RECT 5.895 2.125 6.295 2.295 ;
        RECT 5.895 2.805 6.065 3.315 ;
        RECT 5.895 2.805 6.295 2.975 ;
        RECT 5.895 3.145 6.065 3.825 ;
        RECT 6.065 1.785 6.395 1.955 ;
        RECT 6.125 1.445 6.295 1.955 ;
        RECT 6.125 1.445 6.525 1.615 ;
        RECT 6.125 2.125 6.525 2.295 ;
        RECT 6.125 2.805 6.525 2.975 ;
        RECT 6.355 0.255 6.525 0.595 ;
        RECT 6.355 1.445 6.755 1.615 ;
        RECT 6.355 2.125 6.755 2.295 ;
        RECT 6.355 2.805 6.755 2.975 ;
        RECT 6.505 1.105 6.835 1.275 ;
        RECT 6.585 1.445 6.985 1.615 ;
        RECT 6.585 1.785 6.755 2.295 ;
        RECT 6.585 1.785 6.985 1.955 ;
        RECT 6.585 2.805 6.985 2.975 ;
        RECT 6.815 1.105 7.215 1.275 ;
        RECT 6.815 1.445 7.215 1.615 ;
        RECT 6.815 1.785 7.215 1.955 ;
        RECT 6.815 2.805 6.985 3.315 ;
        RECT 6.815 3.145 6.985 3.825 ;
        RECT 7.045 1.445 7.445 1.615 ;
        RECT 7.045 1.785 7.445 1.955 ;
        RECT 7.045 2.125 7.445 2.295 ;
        RECT 7.275 1.445 7.675 1.615 ;
        RECT 7.275 1.785 7.675 1.955 ;
        RECT 7.275 2.125 7.675 2.295 ;
        RECT 7.505 0.425 7.675 0.935 ;
        RECT 7.505 1.445 7.905 1.615 ;
        RECT 7.505 1.785 7.905 1.955 ;
        RECT 7.505 2.125 7.905 2.295 ;
        RECT 7.505 2.465 7.675 2.975 ;
        RECT 7.505 2.465 7.905 2.635 ;
        RECT 7.505 2.805 7.675 3.315 ;
        RECT 7.675 0.425 7.735 0.595 ;
        RECT 7.675 3.145 7.735 3.315 ;
        RECT 7.735 0.255 7.905 0.595 ;
        RECT 7.735 1.105 7.905 1.615 ;
        RECT 7.735 1.105 8.135 1.275 ;
        RECT 7.735 2.125 8.135 2.295 ;
        RECT 7.735 2.465 8.135 2.635 ;
        RECT 7.735 3.145 7.905 3.825 ;
        RECT 7.885 1.785 8.215 1.955 ;
        RECT 7.965 0.765 8.135 1.275 ;
        RECT 7.965 0.765 8.365 0.935 ;
        RECT 7.965 2.125 8.365 2.295 ;
        RECT 7.965 2.465 8.365 2.635 ;
        RECT 8.195 -0.085 8.365 0.595 ;
        RECT 8.195 0.765 8.595 0.935 ;
        RECT 8.195 1.445 8.595 1.615 ;
        RECT 8.195 1.785 8.595 1.955 ;
        RECT 8.195 2.125 8.595 2.295 ;
        RECT 8.195 3.145 8.365 4.165 ;
        RECT 8.345 1.105 8.675 1.275 ;
        RECT 8.425 0.765 8.825 0.935 ;
        RECT 8.425 1.445 8.825 1.615 ;
        RECT 8.425 1.785 8.825 1.955 ;
        RECT 8.425 2.125 8.825 2.295 ;
        RECT 8.655 0.255 8.825 0.595 ;
        RECT 8.655 0.765 9.055 0.935 ;
        RECT 8.655 1.105 9.055 1.275 ;
        RECT 8.655 1.445 9.055 1.615 ;
        RECT 8.655 1.785 9.055 1.955 ;
        RECT 8.655 2.125 9.055 2.295 ;
        RECT 8.655 2.465 8.825 2.975 ;
        RECT 8.655 2.465 9.055 2.635 ;
        RECT 8.655 2.805 8.825 3.315 ;
        RECT 8.655 3.145 8.825 3.825 ;
        RECT 8.885 0.765 9.285 0.935 ;
        RECT 8.885 1.105 9.285 1.275 ;
        RECT 8.885 1.445 9.285 1.615 ;
        RECT 8.885 1.785 9.285 1.955 ;
        RECT 8.885 2.125 9.285 2.295 ;
        RECT 8.885 2.465 9.285 2.635 ;
        RECT 9.115 0.765 9.515 0.935 ;
        RECT 9.115 1.105 9.515 1.275 ;
        RECT 9.115 1.445 9.515 1.615 ;
        RECT 9.115 1.785 9.515 1.955 ;
        RECT 9.115 2.125 9.515 2.295 ;
        RECT 9.115 2.465 9.515 2.635 ;
        RECT 9.345 0.765 9.745 0.935 ;
        RECT 9.345 1.105 9.745 1.275 ;
        RECT 9.345 1.445 9.745 1.615 ;
        RECT 9.345 1.785 9.745 1.955 ;
        RECT 9.345 2.125 9.745 2.295 ;
        RECT 9.345 2.465 9.745 2.635 ;
        RECT 9.575 0.765 9.975 0.935 ;
        RECT 9.575 1.105 9.975 1.275 ;
        RECT 9.575 1.445 9.975 1.615 ;
        RECT 9.575 2.125 9.975 2.295 ;
        RECT 9.575 2.465 9.975 2.635 ;
        RECT 9.575 2.805 9.745 3.315 ;
        RECT 9.575 2.805 9.975 2.975 ;
        RECT 9.575 3.145 9.745 3.825 ;
        RECT 9.725 1.785 10.055 1.955 ;
        RECT 9.805 0.765 10.205 0.935 ;
        RECT 9.805 1.105 10.205 1.275 ;
        RECT 9.805 1.445 10.205 1.615 ;
        RECT 9.805 2.125 10.205 2.295 ;
        RECT 9.805 2.465 10.205 2.635 ;
        RECT 9.805 2.805 10.205 2.975 ;
        RECT 10.035 0.255 10.205 0.595 ;
        RECT 10.035 1.445 10.435 1.615 ;
        RECT 10.035 2.125 10.435 2.295 ;
        RECT 10.035 2.465 10.435 2.635 ;
        RECT 10.035 2.805 10.435 2.975 ;
        RECT 10.035 3.145 10.205 4.165 ;
        RECT 10.185 1.105 10.515 1.275 ;
        RECT 10.265 1.445 10.665 1.615 ;
        RECT 10.265 2.125 10.665 2.295 ;
        RECT 10.265 2.465 10.665 2.635 ;
        RECT 10.265 2.805 10.665 2.975 ;
        RECT 10.495 -0.085 10.665 0.595 ;
        RECT 10.495 0.765 10.665 1.275 ;
        RECT 10.495 0.765 10.895 0.935 ;
        RECT 10.495 1.445 10.895 1.615 ;
        RECT 10.495 1.785 10.665 1.955 ;
        RECT 10.495 2.125 10.895 2.295 ;
        RECT 10.495 2.805 10.665 3.315 ;
        RECT 10.495 2.805 10.895 2.975 ;
        RECT 10.495 3.145 10.665 3.825 ;
        RECT 10.625 1.785 10.955 1.955 ;
        RECT 10.725 0.765 11.125 0.935 ;
        RECT 10.725 1.445 11.125 1.615 ;
        RECT 10.725 2.125 11.125 2.295 ;
        RECT 10.725 2.805 11.125 2.975 ;
        RECT 10.955 0.255 11.125 0.595 ;
        RECT 10.955 0.765 11.355 0.935 ;
        RECT 10.955 1.105 11.355 1.275 ;
        RECT 10.955 1.445 11.355 1.615 ;
        RECT 10.955 2.125 11.355 2.295 ;
        RECT 10.955 2.805 11.355 2.975 ;
        RECT 11.125 1.785 11.455 1.955 ;
        RECT 11.185 0.765 11.585 0.935 ;
        RECT 11.185 1.105 11.585 1.275 ;
        RECT 11.185 1.445 11.355 1.955 ;
        RECT 11.185 2.125 11.585 2.295 ;
        RECT 11.185 2.805 11.585 2.975 ;
        RECT 11.415 0.765 11.815 0.935 ;
        RECT 11.415 1.105 11.815 1.275 ;
        RECT 11.415 2.125 11.815 2.295 ;
        RECT 11.415 2.805 11.585 3.315 ;
        RECT 11.415 3.145 11.585 3.825 ;
        RECT 11.645 0.765 12.045 0.935 ;
        RECT 11.645 1.105 11.815 1.615 ;
        RECT 11.645 1.445 12.045 1.615 ;
        RECT 11.645 2.125 12.045 2.295 ;
        RECT 11.875 0.765 12.275 0.935 ;
        RECT 11.875 1.445 12.275 1.615 ;
        RECT 11.875 2.125 12.275 2.295 ;
        RECT 12.105 0.425 12.275 0.935 ;
        RECT 12.105 0.765 12.505 0.935 ;
        RECT 12.105 1.445 12.505 1.615 ;
        RECT 12.105 2.125 12.505 2.295 ;
        RECT 12.275 0.425 12.335 0.595 ;
        RECT 12.335 0.255 12.505 0.595 ;
        RECT 12.335 0.765 12.735 0.935 ;
        RECT 12.335 1.445 12.735 1.615 ;
        RECT 12.335 2.125 12.735 2.295 ;
        RECT 12.335 2.805 12.505 3.315 ;
        RECT 12.335 2.805 12.735 2.975 ;
        RECT 12.335 3.145 12.505 3.825 ;
        RECT 12.485 1.785 12.815 1.955 ;
        RECT 12.565 0.765 12.965 0.935 ;
        RECT 12.565 1.445 12.965 1.615 ;
        RECT 12.565 1.785 12.735 2.295 ;
        RECT 12.565 2.125 12.735 2.635 ;
        RECT 12.565 2.465 12.965 2.635 ;
        RECT 12.565 2.805 12.965 2.975 ;
        RECT 12.795 0.255 12.965 0.595 ;
        RECT 12.795 0.765 13.195 0.935 ;
        RECT 12.795 1.105 12.965 1.615 ;
        RECT 12.795 1.445 13.195 1.615 ;
        RECT 12.795 2.465 13.195 2.635 ;
        RECT 12.795 2.805 13.195 2.975 ;
        RECT 12.795 3.145 12.965 3.825 ;
        RECT 12.925 1.105 13.255 1.275 ;
        RECT 13.025 0.765 13.425 0.935 ;
        RECT 13.025 1.445 13.425 1.615 ;
        RECT 13.025 2.465 13.425 2.635 ;
        RECT 13.025 2.805 13.425 2.975 ;
        RECT 13.255 -0.085 13.425 0.595 ;
        RECT 13.255 0.765 13.655 0.935 ;
        RECT 13.255 1.445 13.655 1.615 ;
        RECT 13.255 2.805 13.425 3.315 ;
        RECT 13.255 2.805 13.655 2.975 ;
        RECT 13.255 3.145 13.425 3.825 ;
        RECT 13.485 0.765 13.885 0.935 ;
        RECT 13.485 1.445 13.655 1.955 ;
        RECT 13.485 1.785 13.655 2.295 ;
        RECT 13.485 2.125 13.885 2.295 ;
        RECT 13.485 2.805 13.885 2.975 ;
        RECT 13.715 0.255 13.885 0.595 ;
        RECT 13.715 0.765 14.115 0.935 ;
        RECT 13.715 2.125 13.885 2.635 ;
        RECT 13.715 2.465 14.115 2.635 ;
        RECT 13.715 2.805 14.115 2.975 ;
        RECT 13.715 3.145 13.885 4.165 ;
        RECT 13.945 0.765 14.345 0.935 ;
        RECT 13.945 2.465 14.345 2.635 ;
        RECT 13.945 2.805 14.345 2.975 ;
        RECT 14.175 0.255 14.345 0.595 ;
        RECT 14.175 0.425 14.345 0.935 ;
        RECT 14.175 2.465 14.575 2.635 ;
        RECT 14.175 2.805 14.345 3.315 ;
        RECT 14.175 3.145 14.345 3.825 ;
        RECT 14.405 2.465 14.805 2.635 ;
        RECT 14.635 0.425 15.035 0.595 ;
        RECT 14.635 2.125 14.805 2.635 ;
        RECT 14.635 2.125 15.035 2.295 ;
        RECT 14.865 0.425 15.265 0.595 ;
        RECT 14.865 2.125 15.265 2.295 ;
        RECT 15.095 0.255 15.265 0.595 ;
        RECT 15.095 0.425 15.265 0.935 ;
        RECT 15.095 0.765 15.265 1.275 ;
        RECT 15.095 1.105 15.265 1.615 ;
        RECT 15.095 2.125 15.495 2.295 ;
        RECT 15.095 2.805 15.265 3.315 ;
        RECT 15.095 3.145 15.265 3.825 ;
        RECT 15.325 2.125 15.725 2.295 ;
        RECT 15.555 -0.085 15.725 0.595 ;
        RECT 15.555 2.125 15.955 2.295 ;
        RECT 15.555 3.145 15.725 4.165 ;
        RECT 15.785 2.125 16.185 2.295 ;
        RECT 16.015 0.255 16.185 0.595 ;
        RECT 16.015 2.125 16.185 2.635 ;
        RECT 16.015 2.125 16.415 2.295 ;
        RECT 16.015 2.465 16.185 2.975 ;
        RECT 16.015 2.805 16.185 3.315 ;
        RECT 16.015 3.145 16.185 3.825 ;
        RECT 16.185 0.425 16.245 0.595 ;
        RECT 16.245 0.425 16.415 0.935 ;
        RECT 16.245 0.765 16.415 1.275 ;
        RECT 16.245 1.105 16.415 1.615 ;
        RECT 16.245 1.445 16.415 1.955 ;
        RECT 16.245 1.785 16.415 2.295 ;
    LAYER met1 ;
        RECT 1.465 0.735 1.755 0.965 ;
        RECT 1.465 2.095 1.755 2.325 ;
        RECT 1.540 0.780 1.680 1.260 ;
        RECT 1.540 1.120 1.680 1.600 ;
        RECT 1.540 1.460 1.680 1.940 ;
        RECT 1.540 1.800 1.680 2.280 ;
        RECT 3.535 0.735 3.825 0.965 ;
        RECT 3.535 2.095 3.825 2.325 ;
        RECT 3.535 3.115 3.825 3.345 ;
        RECT 3.610 0.780 3.750 1.260 ;
        RECT 3.610 1.120 3.750 1.600 ;
        RECT 3.610 1.460 3.750 1.940 ;
        RECT 3.610 1.800 3.750 2.280 ;
        RECT 3.610 2.140 3.750 2.620 ;
        RECT 3.610 2.480 3.750 2.960 ;
        RECT 3.610 2.820 3.750 3.300 ;
        RECT 6.295 0.735 6.585 0.965 ;
        RECT 6.295 3.115 6.585 3.345 ;
        RECT 6.370 0.780 6.510 1.260 ;
        RECT 6.370 1.120 6.510 1.600 ;
        RECT 6.370 1.460 6.510 1.940 ;
        RECT 6.370 1.800 6.510 2.280 ;
        RECT 6.370 2.140 6.510 2.620 ;
        RECT 6.370 2.480 6.510 2.960 ;
        RECT 6.370 2.820 6.510 3.300 ;
        RECT 6.985 1.075 7.275 1.305 ;
        RECT 6.985 2.095 7.275 2.325 ;
        RECT 7.060 1.120 7.200 1.600 ;
        RECT 7.060 1.460 7.200 1.940 ;
        RECT 7.060 1.800 7.200 2.280 ;
        RECT 7.445 0.735 7.735 0.965 ;
        RECT 7.445 2.435 7.735 2.665 ;
        RECT 7.520 0.780 7.660 1.260 ;
        RECT 7.520 1.120 7.660 1.600 ;
        RECT 7.520 1.460 7.660 1.940 ;
        RECT 7.520 1.800 7.660 2.280 ;
        RECT 7.520 2.140 7.660 2.620 ;
        RECT 8.135 1.415 8.425 1.645 ;
        RECT 8.135 2.435 8.425 2.665 ;
        RECT 8.210 1.460 8.350 1.940 ;
        RECT 8.210 1.800 8.350 2.280 ;
        RECT 8.210 2.140 8.350 2.620 ;
        RECT 8.595 0.395 8.885 0.625 ;
        RECT 8.595 2.435 8.885 2.665 ;
        RECT 8.670 0.440 8.810 0.920 ;
        RECT 8.670 0.780 8.810 1.260 ;
        RECT 8.670 1.120 8.810 1.600 ;
        RECT 8.670 1.460 8.810 1.940 ;
        RECT 8.670 1.800 8.810 2.280 ;
        RECT 8.670 2.140 8.810 2.620 ;
        RECT 9.515 0.395 9.805 0.625 ;
        RECT 9.590 0.440 9.730 0.920 ;
        RECT 9.590 0.780 9.730 1.260 ;
        RECT 9.590 1.120 9.730 1.600 ;
        RECT 9.590 1.460 9.730 1.940 ;
        RECT 9.590 1.460 9.960 1.600 ;
        RECT 9.590 1.800 9.730 2.280 ;
        RECT 9.590 2.140 9.730 2.620 ;
        RECT 9.590 2.480 9.730 2.960 ;
        RECT 9.590 2.820 9.730 3.300 ;
        RECT 9.590 3.160 9.960 3.300 ;
        RECT 9.820 1.460 10.190 1.600 ;
        RECT 9.820 3.160 10.190 3.300 ;
        RECT 9.975 0.735 10.265 0.965 ;
        RECT 10.050 0.780 10.190 1.260 ;
        RECT 10.050 1.120 10.420 1.260 ;
        RECT 10.050 1.460 10.420 1.600 ;
        RECT 10.050 3.160 10.420 3.300 ;
        RECT 10.280 1.120 10.650 1.260 ;
        RECT 10.280 1.460 10.650 1.600 ;
        RECT 10.280 3.160 10.650 3.300 ;
        RECT 10.435 1.755 10.725 1.985 ;
        RECT 10.435 2.435 10.725 2.665 ;
        RECT 10.510 1.120 10.880 1.260 ;
        RECT 10.510 1.460 10.880 1.600 ;
        RECT 10.510 1.800 10.650 2.280 ;
        RECT 10.510 2.140 10.650 2.620 ;
        RECT 10.510 3.160 10.880 3.300 ;
        RECT 10.740 1.120 11.110 1.260 ;
        RECT 10.740 1.460 11.110 1.600 ;
        RECT 10.740 3.160 11.110 3.300 ;
        RECT 10.895 1.075 11.185 1.305 ;
        RECT 10.895 2.435 11.185 2.665 ;
        RECT 10.895 3.115 11.185 3.345 ;
        RECT 10.970 1.460 11.110 1.940 ;
        RECT 10.970 1.800 11.110 2.280 ;
        RECT 10.970 2.140 11.110 2.620 ;
        RECT 10.970 2.480 11.110 2.960 ;
        RECT 10.970 2.820 11.110 3.300 ;
        RECT 11.585 0.395 11.875 0.625 ;
        RECT 11.585 2.435 11.875 2.665 ;
        RECT 11.660 0.440 11.800 0.920 ;
        RECT 11.660 0.780 11.800 1.260 ;
        RECT 11.660 1.120 11.800 1.600 ;
        RECT 11.660 1.460 11.800 1.940 ;
        RECT 11.660 1.800 11.800 2.280 ;
        RECT 11.660 2.140 11.800 2.620 ;
        RECT 12.735 0.735 13.025 0.965 ;
        RECT 12.735 3.115 13.025 3.345 ;
        RECT 12.810 0.780 12.950 1.260 ;
        RECT 12.810 1.120 12.950 1.600 ;
        RECT 12.810 1.460 12.950 1.940 ;
        RECT 12.810 1.800 12.950 2.280 ;
        RECT 12.810 2.140 12.950 2.620 ;
        RECT 12.810 2.480 12.950 2.960 ;
        RECT 12.810 2.820 12.950 3.300 ;
        RECT 13.195 2.435 13.485 2.665 ;
        RECT 13.270 0.440 13.410 0.920 ;
        RECT 13.270 0.440 13.640 0.580 ;
        RECT 13.270 0.780 13.410 1.260 ;
        RECT 13.270 1.120 13.410 1.600 ;
        RECT 13.270 1.460 13.410 1.940 ;
        RECT 13.270 1.800 13.410 2.280 ;
        RECT 13.270 2.140 13.410 2.620 ;
        RECT 13.500 0.440 13.870 0.580 ;
        RECT 13.730 0.440 14.100 0.580 ;
        RECT 13.960 0.440 14.330 0.580 ;
        RECT 14.190 0.440 14.560 0.580 ;
        RECT 14.420 0.440 14.790 0.580 ;
        RECT 14.575 0.395 14.865 0.625 ;
        RECT 14.575 1.075 14.865 1.305 ;
        RECT 14.650 1.120 15.020 1.260 ;
        RECT 14.880 1.120 15.250 1.260 ;
        RECT 15.035 1.415 15.325 1.645 ;
        RECT 15.035 2.775 15.325 3.005 ;
        RECT 15.110 1.120 15.480 1.260 ;
        RECT 15.110 1.460 15.250 1.940 ;
        RECT 15.110 1.800 15.250 2.280 ;
        RECT 15.110 2.140 15.250 2.620 ;
        RECT 15.110 2.480 15.250 2.960 ;
        RECT 15.340 1.120 15.710 1.260 ;
        RECT 15.495 1.075 15.785 1.305 ;
  END
END detrak__apx42_1

END LIBRARY
