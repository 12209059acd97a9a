* whole channel with its sequencer

.include bench/channel_dut.inc
.include bench/pd_model.sp
.include bench/seq_drive.inc
