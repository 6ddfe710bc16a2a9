VERSION 5.8 ;
DESIGN lane ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 4 ;
    - input1 sky130_fd_sc_hd__buf_1 + PLACED ( 1000 1000 ) N ;
    - _1_ sky130_fd_sc_hd__nand2_1 + PLACED ( 3000 1000 ) N ;
    - _2_ sky130_fd_sc_hd__nand2_1 + PLACED ( 5000 1000 ) N ;
    - input_diode_0 sky130_fd_sc_hd__diode_2 + PLACED ( 200 1000 ) N ;
END COMPONENTS
PINS 4 ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL ;
    - mode[0] + NET mode[0] + DIRECTION INPUT + USE SIGNAL ;
    - mode[1] + NET mode[1] + DIRECTION INPUT + USE SIGNAL ;
    - ready + NET ready + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
NETS 5 ;
    - mode[0] ( PIN mode[0] ) ( input_diode_0 DIODE ) ( input1 A ) + USE SIGNAL
      + ROUTED met1 ( 200 1000 ) ( 1000 * ) ;
    - mode[1] ( PIN mode[1] ) ( _1_ A ) ( _1_ B ) + USE SIGNAL ;
    - net1 ( input1 X ) ( _2_ A ) + USE SIGNAL ;
    - net2 ( _1_ Y ) ( _2_ B ) + USE SIGNAL ;
    - ready ( PIN ready ) ( _2_ Y ) + USE SIGNAL ;
END NETS
END DESIGN
