rx_slicer clk-to-q, input offset and offset trim range
.param vdd=0.665
.param rx_wire_scale=1.0
.param vcm=0.52
.param rx_wire_scale=1.0
.end
