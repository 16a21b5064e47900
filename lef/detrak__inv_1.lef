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
        RECT 0.525 1.105 0.855 1.275 ;
        RECT 0.605 0.765 0.775 1.275 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.425 0.315 0.935 ;
        RECT 0.145 0.765 0.315 1.275 ;
        RECT 0.145 1.105 0.315 1.615 ;
        RECT 0.145 1.445 0.315 1.955 ;
        RECT 0.145 1.785 0.315 2.295 ;
        RECT 0.145 2.125 0.315 2.635 ;
        RECT 0.145 2.465 0.315 2.975 ;
        RECT 0.145 2.805 0.315 3.315 ;
        RECT 0.315 0.425 0.375 0.595 ;
        RECT 0.315 3.145 0.375 3.315 ;
        RECT 0.375 0.255 0.545 0.595 ;
        RECT 0.375 3.145 0.545 3.825 ;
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
        RECT 0.835 -0.085 1.005 0.595 ;
        RECT 0.835 3.145 1.005 4.165 ;
  END
END detrak__inv_1

END LIBRARY
