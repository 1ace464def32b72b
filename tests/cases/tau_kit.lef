VERSION 5.7 ;
MACRO sky130_fd_sc_hd__dfxtp_1
  CLASS CORE ;
  FOREIGN sky130_fd_sc_hd__dfxtp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SITE unithd ;
END sky130_fd_sc_hd__dfxtp_1
END LIBRARY
