* train/ss_hot
.temp 105
.param vdd=0.665
.param cap_scale=1.15
.param rx_wire_scale=1
