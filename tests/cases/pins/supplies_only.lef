# a MACRO whose pins are all supplies, the body pins among them
VERSION 5.7 ;
MACRO supplies_only
  SIZE 2.760 BY 2.720 ;
  PIN VPWR
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
      LAYER li1 ;
        RECT 1.065 1.785 1.400 2.100 ;
    END
  END VPWR
  PIN VPB
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 2.910 ;
    END
  END VPB
  PIN VNB
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
END supplies_only
END LIBRARY
