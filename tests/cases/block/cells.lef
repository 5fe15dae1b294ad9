VERSION 5.7 ;
MACRO sky130_fd_sc_hd__tapvpwrvgnd_1
  SIZE 0.460 BY 2.720 ;
END sky130_fd_sc_hd__tapvpwrvgnd_1
MACRO sky130_fd_sc_hd__fill_1
  SIZE 0.460 BY 2.720 ;
END sky130_fd_sc_hd__fill_1
MACRO cell_a
  SIZE 2.300 BY 2.720 ;
END cell_a
MACRO cell_b
  SIZE 4.600 BY 5.440 ;
END cell_b
END LIBRARY
