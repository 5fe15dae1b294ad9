VERSION 5.8 ;
DESIGN taps ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 10880 ) ;
ROW ROW_0 unithd 0 2720 N DO 100 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 5440 FS DO 100 BY 1 STEP 460 0 ;
ROW ROW_2 unithd 0 8160 N DO 100 BY 1 STEP 460 0 ;
COMPONENTS 6 ;
    - tap_low sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 0 2720 ) N ;
    - tap_high sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 0 5440 ) FS ;
    - within cell_a + PLACED ( 13160 2720 ) N ;
    - past cell_a + PLACED ( 13170 5440 ) FS ;
    - double cell_b + PLACED ( 460 2720 ) N ;
    - fill sky130_fd_sc_hd__fill_1 + PLACED ( 40000 8160 ) N ;
END COMPONENTS
END DESIGN
