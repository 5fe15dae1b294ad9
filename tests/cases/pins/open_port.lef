# the PORT of PIN A has no END before END A
VERSION 5.7 ;
MACRO open_port
  SIZE 2.760 BY 2.720 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.785 1.400 2.100 ;
  END A
END open_port
END LIBRARY
