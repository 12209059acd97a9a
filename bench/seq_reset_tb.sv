// Sequencer reset with the clock stopped

`timescale 1ns/1ps

module seq_reset_tb;

  localparam real ClockPeriod = 100.0;
  localparam int  OutputCount = 18;

  logic clk = 1'b0;
  logic reset_n = 1'b1;
  logic start = 1'b0;
  logic rst, hdr, tx, s_lr, s_hr, s_hs, s_ls, b_lr, b_hr, b_hs, b_ls;
  logic az, rx_h, rd_h, rx_l, rd_l, valid_h, valid_l;

  dg_seq sequencer (
      .clk, .reset_n, .start, .rst, .hdr, .tx, .s_lr, .s_hr, .s_hs, .s_ls,
      .b_lr, .b_hr, .b_hs, .b_ls, .az, .rx_h, .rd_h, .rx_l, .rd_l, .valid_h, .valid_l
  );

  logic [OutputCount-1:0] outputs;
  assign outputs = {valid_l, valid_h, rd_l, rx_l, rd_h, rx_h, az, b_ls, b_hs, b_hr, b_lr,
                    s_ls, s_hs, s_hr, s_lr, tx, hdr, rst};

  string output_names [OutputCount] = '{"rst", "hdr", "tx", "s_lr", "s_hr", "s_hs", "s_ls",
                                        "b_lr", "b_hr", "b_hs", "b_ls", "az", "rx_h", "rd_h",
                                        "rx_l", "rd_l", "valid_h", "valid_l"};

  function automatic int unknown_count(input string when);
    int count;
    count = 0;
    for (int line = 0; line < OutputCount; line++)
      if ($isunknown(outputs[line])) begin
        $display("unknown %s: %s is %b", when, output_names[line], outputs[line]);
        count++;
      end
    return count;
  endfunction

  int held = -1;
  int clocked = -1;

  initial begin
    // Assert reset after time 0 with the clock stopped, so no edge can load a register
    #10.0;
    $display("seq_reset_tb: reset_n low, clock stopped");
    reset_n = 1'b0;
    #50.0;
    held = unknown_count("in reset");

    // release reset and run the clock
    reset_n = 1'b1;
    $display("seq_reset_tb: reset_n high, 8 clocks");
    repeat (16) #(ClockPeriod / 2.0) clk = !clk;
    #10.0;
    clocked = unknown_count("after 8 clocks");

    $display("unknown_in_reset = %0d", held);
    $display("unknown_after_clocks = %0d", clocked);
    $display("unknown_outputs = %0d", held + clocked);
    $finish;
  end

endmodule
