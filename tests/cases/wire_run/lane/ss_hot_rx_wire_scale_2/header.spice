* lane/ss_hot_rx_wire_scale_2
.temp 105
.param vdd=0.665
.param cap_scale=1.15
.param rx_wire_scale=2
