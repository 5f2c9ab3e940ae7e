rtl/duplex_pkg.sv
rtl/duplex_regs_pkg.sv
rtl/reset_sync.sv
rtl/cells/BUFx4f_ASAP7_75t_R.sv
rtl/clock_buffer.sv
rtl/tx_serialiser.sv
rtl/rx_deserialiser.sv
rtl/async_fifo.sv
rtl/lane_corr.sv
rtl/lane_train.sv
rtl/lane_align.sv
rtl/prbs7_word.sv
rtl/prbs7_check.sv
rtl/beacon_tx.sv
rtl/beacon_rx.sv
rtl/train_seq.sv
rtl/duplex_regs.sv
rtl/duplex_phy.sv
