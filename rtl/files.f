bedeye_pkg.sv
bedeye_reset_sync.sv
bedeye_clkdiv4.sv
bedeye_rx_gearbox.sv
bedeye_tx_gearbox.sv
bedeye_prbs7_gen.sv
bedeye_prbs7_chk.sv
bedeye_dly_decode.sv
bedeye_lane.sv
bedeye_adapt_unit.sv
bedeye_duty.sv
bedeye_sweep.sv
bedeye_sequencer.sv
bedeye_apb.sv
bedeye_logic.sv
