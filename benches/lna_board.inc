* SUPPLY AND GROUNDS THROUGH THEIR WIRES, REFERENCE AND MODE
Vdd rail 0 {vdd}
Xpower rail 0 vdd vss gndrf board_power
Vset set 0 {set_level}
Xmode set mode 0 board_mode
Xcontrols step en 0 board_controls
Xiref iref 0 board_iref

* LNA BETWEEN TWO 50 OHM PORTS
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xin p1 rfin 0 board_in
Xdut rfin rfout mode step en iref vdd vss gndrf lna
Xpo rfout 0 pad
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
