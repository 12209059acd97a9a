* Sequencer drive through d_cosim

* clock and reset
* The testbench sets seq_clocks, the number of clock cycles. A long hold after the last frame
* then runs without clock edges, which the logic does not need once it is idle.
Vseq_clk seq_clk 0 PULSE(0 {vdd} 50n 2n 2n 48n 100n {seq_clocks})
Vseq_reset seq_reset_n 0 PWL(0 0 100n 0 102n {vdd})

* start pulses
* The testbench sets seq_start and seq_period. Keep both on whole multiples of 100 ns so that
* every start edge falls midway between two clock edges.
Vseq_start seq_start_in 0 PULSE(0 {vdd} {seq_start} 2n 2n 200n {seq_period})

* analog to logic
* Both thresholds sit at mid-supply to avoid an unknown level on the clock, which Icarus would
* take as an extra rising edge.
Aseq_in [seq_clk seq_reset_n seq_start_in] [seq_clk_d seq_reset_n_d seq_start_d] seq_adc
.model seq_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* sequencer logic in Icarus
* Icarus cannot be restarted inside one ngspice process, so a deck that includes this drive
* must run exactly one transient analysis. Run several frames in that one transient instead.
Aseq_logic [seq_clk_d seq_reset_n_d seq_start_d]
+ [~rst_d ~hdr_d tx_d s_lr_d s_hr_d s_hs_d s_ls_d b_lr_d b_hr_d b_hs_d b_ls_d ~az_d rx_h_d rd_h_d rx_l_d rd_l_d valid_h_d valid_l_d]
+ seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dg_seq_cosim.vvp"]

* logic to analog with real edges
Aseq_out [rst_d hdr_d tx_d s_lr_d s_hr_d s_hs_d s_ls_d b_lr_d b_hr_d b_hs_d b_ls_d az_d rx_h_d rd_h_d rx_l_d rd_l_d valid_h_d valid_l_d]
+ [rst_o hdr_o tx_o s_lr_o s_hr_o s_hs_o s_ls_o b_lr_o b_hr_o b_hs_o b_ls_o az_o rx_h_o rd_h_o rx_l_o rd_l_o valid_h_o valid_l_o]
+ seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1.5n t_fall=1.5n

* source resistance of the sequencer outputs
Rseq_rst rst_o rst 1k
Rseq_hdr hdr_o hdr 1k
Rseq_tx tx_o tx 1k
Rseq_s_lr s_lr_o s_lr 1k
Rseq_s_hr s_hr_o s_hr 1k
Rseq_s_hs s_hs_o s_hs 1k
Rseq_s_ls s_ls_o s_ls 1k
Rseq_b_lr b_lr_o b_lr 1k
Rseq_b_hr b_hr_o b_hr 1k
Rseq_b_hs b_hs_o b_hs 1k
Rseq_b_ls b_ls_o b_ls 1k
Rseq_az az_o az 1k
Rseq_rx_h rx_h_o rx_h 1k
Rseq_rd_h rd_h_o rd_h 1k
Rseq_rx_l rx_l_o rx_l 1k
Rseq_rd_l rd_l_o rd_l 1k
Rseq_valid_h valid_h_o valid_h 1k
Rseq_valid_l valid_l_o valid_l 1k
