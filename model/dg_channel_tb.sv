// Frame runner for the channel model

`timescale 1ns/1ps

module dg_channel_tb;

  parameter int add_noise  = 0;
  parameter int noise_seed = 1;

  logic       clk = 1'b0;
  logic       reset_n = 1'b0;
  logic       start = 1'b0;
  logic       rst, hdr, tx;
  logic       s_lr, s_hr, s_hs, s_ls, b_lr, b_hr, b_hs, b_ls;
  logic       az, rx_h, rd_h, rx_l, rd_l, valid_h, valid_l;
  logic [4:0] code = 5'd16;
  real        charge_e = 0.0;
  real        out;

  dg_seq sequencer (.*);

  // Parameters written by the model testbench of the run
  dg_channel #(
`include "dg_channel_parameters.svh"
      .add_noise(add_noise),
      .noise_seed(noise_seed)
  ) dut (.*);

  always #50 clk = !clk;

  integer packets, records, status, frame;
  integer frame_code;
  real    frame_charge, out_high, out_low, zero_high, zero_low;
  string  packet_path, record_path;

  initial begin
    if (!$value$plusargs("packets=%s", packet_path)) $fatal(1, "no +packets file given");
    if (!$value$plusargs("records=%s", record_path)) $fatal(1, "no +records file given");
    packets = $fopen(packet_path, "r");
    if (packets == 0) $fatal(1, "cannot read %s", packet_path);
    records = $fopen(record_path, "w");
    if (records == 0) $fatal(1, "cannot write %s", record_path);
    $fdisplay(records, "# frame code charge_e x0_high_v out_high_v x0_low_v out_low_v expected_high_v expected_low_v");

    // Release reset between clock edges
    #220 reset_n = 1'b1;
    #400;

    frame = 0;
    while (!$feof(packets)) begin
      status = $fscanf(packets, "%d %f\n", frame_code, frame_charge);
      if (status != 2) begin
        if (!$feof(packets)) $fatal(1, "packet line %0d is garbled", frame + 1);
      end else begin
        frame = frame + 1;
        code = frame_code[4:0];
        charge_e = frame_charge;

        // Start one frame
        @(negedge clk) start = 1'b1;
        @(negedge clk) @(negedge clk) start = 1'b0;

        // Read both pairs as valid falls
        @(negedge az) zero_high = out;
        @(negedge valid_h) out_high = out;
        @(negedge az) zero_low = out;
        @(negedge valid_l) out_low = out;
        $fdisplay(records, "%0d %0d %.1f %.9f %.9f %.9f %.9f %.9f %.9f", frame, code, charge_e,
                  zero_high, out_high, zero_low, out_low,
                  dut.expected_high(charge_e), dut.expected_low(charge_e));
        repeat (10) @(negedge clk);
      end
    end
    $fclose(packets);
    $fclose(records);
    $display("frames = %0d", frame);
    $finish;
  end

endmodule
