MACRO sky130_fd_sc_hd__buf_1
  PIN A
    ANTENNAGATEAREA 0.1260 ;
    DIRECTION INPUT ;
  END A
  PIN X
    DIRECTION OUTPUT ;
  END X
END sky130_fd_sc_hd__buf_1
MACRO sky130_fd_sc_hd__nand2_1
  PIN A
    ANTENNAGATEAREA 0.2470 ;
    DIRECTION INPUT ;
  END A
  PIN B
    ANTENNAGATEAREA 0.2480 ;
    DIRECTION INPUT ;
  END B
  PIN Y
    ANTENNADIFFAREA 0.4455 ;
    DIRECTION OUTPUT ;
  END Y
END sky130_fd_sc_hd__nand2_1
MACRO sky130_fd_sc_hd__diode_2
  CLASS CORE ANTENNACELL ;
  PIN DIODE
    ANTENNADIFFAREA 0.4347 ;
    DIRECTION INPUT ;
  END DIODE
END sky130_fd_sc_hd__diode_2
