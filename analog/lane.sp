.subckt lane tx_d7 tx_d6 tx_d5 tx_d4 tx_d3 tx_d2 tx_d1 tx_d0 tx_clk2g tx_ck3 tx_ck2 tx_ck1 tx_ck0
+ zq_up5 zq_up4 zq_up3 zq_up2 zq_up1 zq_up0 zq_dn5 zq_dn4 zq_dn3 zq_dn2 zq_dn1 zq_dn0 tx_idle
+ bal5 bal4 bal3 bal2 bal1 bal0
+ ofs_a6 ofs_a5 ofs_a4 ofs_a3 ofs_a2 ofs_a1 ofs_a0 ofs_b6 ofs_b5 ofs_b4 ofs_b3 ofs_b2 ofs_b1 ofs_b0
+ dsk5 dsk4 dsk3 dsk2 dsk1 dsk0 rx_rst data_pad clk_pad
+ rx_a3 rx_a2 rx_a1 rx_a0 rx_b3 rx_b2 rx_b1 rx_b0 rx_clk2g vdd vss

* SERIALISER
xser0 tx_d0 tx_d4 tx_clk2g ser0 vdd vss ser_2to1
xser1 tx_d1 tx_d5 tx_clk2g ser1 vdd vss ser_2to1
xser2 tx_d2 tx_d6 tx_clk2g ser2 vdd vss ser_2to1
xser3 tx_d3 tx_d7 tx_clk2g ser3 vdd vss ser_2to1
xser4 ser3 ser2 ser1 ser0 tx_ck3 tx_ck2 tx_ck1 tx_ck0 tx_data vdd vss ser_4to1

* DRIVER, REPLICA AND PAD
xdriver tx_data zq_up5 zq_up4 zq_up3 zq_up2 zq_up1 zq_up0 zq_dn5 zq_dn4 zq_dn3 zq_dn2 zq_dn1 zq_dn0
+ tx_idle data_pad vdd vss tx_driver
xreplica tx_data zq_up5 zq_up4 zq_up3 zq_up2 zq_up1 zq_up0 zq_dn5 zq_dn4 zq_dn3 zq_dn2 zq_dn1 zq_dn0
+ tx_idle bal5 bal4 bal3 bal2 bal1 bal0 rep vdd vss tx_replica
xdata_pad data_pad vdd vss pad

* PREAMP AND SLICERS
xpreamp data_pad rep rx_p rx_n vdd vss rx_preamp
xslicer_a rx_p rx_n clk ofs_a6 ofs_a5 ofs_a4 ofs_a3 ofs_a2 ofs_a1 ofs_a0 slice_a vdd vss rx_slicer
xslicer_b rx_p rx_n clkb ofs_b6 ofs_b5 ofs_b4 ofs_b3 ofs_b2 ofs_b1 ofs_b0 slice_b vdd vss rx_slicer

* DEMULTIPLEXERS
xdemux_a slice_a ck4g rx_clk2g rx_a3 rx_a2 rx_a1 rx_a0 vdd vss rx_demux
xdemux_b slice_b ck4g rx_clk2g rx_b3 rx_b2 rx_b1 rx_b0 vdd vss rx_demux

* FORWARDED CLOCK PATH
xclk_pad clk_pad vdd vss pad
xclk_rx clk_pad ck vdd vss clk_rx
xdeskew ck dsk5 dsk4 dsk3 dsk2 dsk1 dsk0 ckd vdd vss clk_deskew
xclk_buf ckd clk clkb vdd vss clk_buf
xclk_div ckd rx_rst ck4g rx_clk2g vdd vss clk_div

* WIRES BETWEEN BLOCKS
cw_ser0 ser0 vss {1f*cap_scale} $ block to block
cw_ser1 ser1 vss {1f*cap_scale} $ block to block
cw_ser2 ser2 vss {1f*cap_scale} $ block to block
cw_ser3 ser3 vss {1f*cap_scale} $ block to block
cw_tx_data tx_data vss {1f*cap_scale} $ block to block
cw_data_pad data_pad vss {1f*cap_scale*rx_wire_scale} $ preamp input wire
cw_rep rep vss {1f*cap_scale*rx_wire_scale} $ preamp input wire
cw_rx_p rx_p vss {1f*cap_scale*rx_wire_scale} $ slicer input wire
cw_rx_n rx_n vss {1f*cap_scale*rx_wire_scale} $ slicer input wire
cw_slice_a slice_a vss {1f*cap_scale} $ block to block
cw_slice_b slice_b vss {1f*cap_scale} $ block to block
cw_clk_pad clk_pad vss {1f*cap_scale} $ block to block
cw_rx_a3 rx_a3 vss {1f*cap_scale} $ to the logic
cw_rx_a2 rx_a2 vss {1f*cap_scale} $ to the logic
cw_rx_a1 rx_a1 vss {1f*cap_scale} $ to the logic
cw_rx_a0 rx_a0 vss {1f*cap_scale} $ to the logic
cw_rx_b3 rx_b3 vss {1f*cap_scale} $ to the logic
cw_rx_b2 rx_b2 vss {1f*cap_scale} $ to the logic
cw_rx_b1 rx_b1 vss {1f*cap_scale} $ to the logic
cw_rx_b0 rx_b0 vss {1f*cap_scale} $ to the logic

* CLOCK WIRES
cw_tx_clk2g tx_clk2g vss {3f*cap_scale} $ clock net
cw_tx_ck3 tx_ck3 vss {3f*cap_scale} $ clock net
cw_tx_ck2 tx_ck2 vss {3f*cap_scale} $ clock net
cw_tx_ck1 tx_ck1 vss {3f*cap_scale} $ clock net
cw_tx_ck0 tx_ck0 vss {3f*cap_scale} $ clock net
cw_ck ck vss {3f*cap_scale} $ clock net
cw_ckd ckd vss {3f*cap_scale} $ clock net
cw_clk clk vss {3f*cap_scale} $ clock net
cw_clkb clkb vss {3f*cap_scale} $ clock net
cw_ck4g ck4g vss {3f*cap_scale} $ clock net
cw_ck2g rx_clk2g vss {3f*cap_scale} $ clock net
.ends lane
