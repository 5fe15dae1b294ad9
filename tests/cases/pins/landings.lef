# single-height cells on the hd grid (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j), with pins
# at or just short of a landing at (1.15, 1.87) or (2.07, 1.87), and one at (1.15, 2.55)
# under the VPWR rail
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO edge
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.785 1.400 2.100 ;
    END
  END A
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
END edge
MACRO short_x
  SIZE 2.760 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.070 1.785 1.400 2.100 ;
    END
  END A
END short_x
MACRO short_y
  SIZE 2.760 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.790 1.400 2.100 ;
    END
  END A
END short_y
MACRO strip
  SIZE 2.760 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.080 1.200 1.220 2.300 ;
    END
  END A
END strip
MACRO straddle
  SIZE 2.760 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.785 1.150 1.955 ;
        RECT 1.150 1.500 1.400 1.955 ;
    END
  END A
END straddle
MACRO under_rail
  SIZE 2.760 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.465 1.235 2.635 ;
    END
  END A
  PIN VPWR
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
END under_rail
MACRO no_li1
  SIZE 2.760 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.005 1.755 1.295 1.985 ;
    END
  END A
END no_li1
MACRO pass_fail
  SIZE 2.760 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.785 1.400 2.100 ;
    END
  END A
  PIN B
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.990 1.785 2.400 2.100 ;
    END
  END B
END pass_fail
MACRO fail_pass
  SIZE 2.760 BY 2.720 ;
  PIN B
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.990 1.785 2.400 2.100 ;
    END
  END B
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.785 1.400 2.100 ;
    END
  END A
END fail_pass
MACRO nearer_left
  SIZE 2.760 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.070 1.785 1.590 1.955 ;
    END
  END A
END nearer_left
MACRO nearer_right
  SIZE 2.760 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.170 1.785 1.690 1.955 ;
    END
  END A
END nearer_right
END LIBRARY
