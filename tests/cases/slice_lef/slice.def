VERSION 5.8 ;
DESIGN slice ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 3 ;
    - port_diode_data_0_ sky130_fd_sc_hd__diode_2 + PLACED ( 2000 1000 ) N ;
    - input1 sky130_fd_sc_hd__buf_2 + PLACED ( 4000 1000 ) N ;
    - result_reg sky130_fd_sc_hd__dfxtp_1 + PLACED ( 6000 5000 ) N ;
END COMPONENTS
PINS 3 ;
    - clock + NET clock + DIRECTION INPUT + USE SIGNAL ;
    - data[0] + NET data[0] + DIRECTION INPUT + USE SIGNAL ;
    - result + NET result + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
NETS 4 ;
    - clock ( PIN clock ) ( result_reg CLK ) + USE CLOCK ;
    - data[0] ( PIN data[0] ) ( port_diode_data_0_ DIODE ) ( input1 A ) + USE SIGNAL
      + ROUTED met4 ( 2150 400 ) ( * 1200 ) ;
    - net1 ( input1 X ) ( result_reg D ) + USE SIGNAL ;
    - result ( PIN result ) ( result_reg Q ) + USE SIGNAL ;
END NETS
END DESIGN
