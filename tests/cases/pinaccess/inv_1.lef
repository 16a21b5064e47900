VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by python -m detrak.build
MACRO detrak__inv_1
  CLASS CORE ;
  FOREIGN detrak__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE detrak12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.785 0.545 1.955 ;
        RECT 0.545 1.785 0.605 1.955 ;
        RECT 0.605 1.775 0.775 2.105 ;
        RECT 0.605 2.105 0.775 2.125 ;
        RECT 0.605 2.125 0.775 2.295 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.255 1.005 0.595 ;
        RECT 0.835 2.465 1.005 3.825 ;
        RECT 1.005 0.425 1.065 0.595 ;
        RECT 1.005 2.465 1.065 2.635 ;
        RECT 1.065 0.425 1.235 0.935 ;
        RECT 1.065 0.765 1.235 1.275 ;
        RECT 1.065 1.105 1.235 1.615 ;
        RECT 1.065 1.445 1.235 1.955 ;
        RECT 1.065 1.785 1.235 2.295 ;
        RECT 1.065 2.125 1.235 2.635 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.800 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.800 1.380 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.000 3.995 1.380 4.165 ;
        RECT 0.375 -0.085 0.545 0.595 ;
        RECT 0.375 2.465 0.545 4.165 ;
  END
END detrak__inv_1

END LIBRARY
