* train/tt_rx_wire_scale_2
.temp 105
.param vdd=0.7
.param cap_scale=1.15
.param rx_wire_scale=2
