// Sequencer timing dump

`timescale 1ns/1ps

module dg_seq_timing;

  logic clk = 1'b0;
  logic reset_n = 1'b0;
  logic start = 1'b0;
  logic rst, hdr, tx, s_lr, s_hr, s_hs, s_ls, b_lr, b_hr, b_hs, b_ls;
  logic az, rx_h, rd_h, rx_l, rd_l, valid_h, valid_l;

  dg_seq sequencer (.*);

  // 10 MHz clock, rising at 50 ns plus whole periods
  always #50 clk = ~clk;

  // reset, then one start pulse at 300 ns as in the whole-channel testbenches
  initial begin
    $display("# time_ns start rst hdr tx s_lr s_hr s_hs s_ls b_lr b_hr b_hs b_ls az rx_h rd_h rx_l rd_l valid_h valid_l");
    #100 reset_n = 1'b1;
    #200 start = 1'b1;
    #200 start = 1'b0;
    #11800 $finish;
  end

  // print every output just after each clock edge
  always @(posedge clk) begin
    #2 $display("%0d %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b", $time, start,
                rst, hdr, tx, s_lr, s_hr, s_hs, s_ls, b_lr, b_hr, b_hs, b_ls,
                az, rx_h, rd_h, rx_l, rd_l, valid_h, valid_l);
  end

endmodule
