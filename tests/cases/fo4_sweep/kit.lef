MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__inv_1
MACRO sky130_fd_sc_hd__inv_12
  CLASS CORE ;
  SIZE 5.980 BY 2.720 ;
END sky130_fd_sc_hd__inv_12
MACRO sky130_fd_sc_hd__inv_2
  CLASS CORE ;
END sky130_fd_sc_hd__inv_2
MACRO sky130_fd_sc_hd__inv_4
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
END sky130_fd_sc_hd__inv_4
