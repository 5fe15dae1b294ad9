# a MACRO without a PIN
VERSION 5.7 ;
MACRO no_pins
  CLASS CORE ;
  SIZE 2.760 BY 2.720 ;
  OBS
      LAYER li1 ;
        RECT 1.065 1.785 1.400 2.100 ;
  END
END no_pins
END LIBRARY
