# Test input for tests/assemble.test: a macro without SIZE.
VERSION 5.7 ;
MACRO sky130_fd_sc_hd__dfxtp_1
  CLASS CORE ;
  FOREIGN sky130_fd_sc_hd__dfxtp_1 ;
  ORIGIN 0.000 0.000 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
END sky130_fd_sc_hd__dfxtp_1
END LIBRARY
