// Sequencer testbench around the channel model

`timescale 1ns/1ps

module seq_tb;

  localparam real ClockPeriod   = 100.0;
  localparam int  FrameTicks    = 113;
  localparam int  OutputCount   = 18;
  localparam int  TableSize     = 40;
  localparam real OutTolerance  = 1.0e-3;
  localparam int  FrameTimeout  = 400;

  // outputs, in the order of the sequence table
  localparam int RST = 0, HDR = 1, TX = 2, S_LR = 3, S_HR = 4, S_HS = 5, S_LS = 6,
                 B_LR = 7, B_HR = 8, B_HS = 9, B_LS = 10, AZ = 11, RX_H = 12, RD_H = 13,
                 RX_L = 14, RD_L = 15, VALID_H = 16, VALID_L = 17;

  logic clk = 1'b0;
  logic reset_n = 1'b0;
  logic start = 1'b0;
  logic rst, hdr, tx, s_lr, s_hr, s_hs, s_ls, b_lr, b_hr, b_hs, b_ls;
  logic az, rx_h, rd_h, rx_l, rd_l, valid_h, valid_l;
  logic [4:0] code = 5'd16;
  real charge_e = 0.0;
  real out;

  dg_seq sequencer (
      .clk, .reset_n, .start, .rst, .hdr, .tx, .s_lr, .s_hr, .s_hs, .s_ls,
      .b_lr, .b_hr, .b_hs, .b_ls, .az, .rx_h, .rd_h, .rx_l, .rd_l, .valid_h, .valid_l
  );

  dg_channel channel (
      .rst, .hdr, .tx, .s_lr, .s_hr, .s_hs, .s_ls, .b_lr, .b_hr, .b_hs, .b_ls,
      .az, .rx_h, .rd_h, .rx_l, .rd_l, .code, .charge_e, .out
  );

  always #(ClockPeriod / 2.0) clk = !clk;

  logic [OutputCount-1:0] outputs;
  assign outputs = {valid_l, valid_h, rd_l, rx_l, rd_h, rx_h, az, b_ls, b_hs, b_hr, b_lr,
                    s_ls, s_hs, s_hr, s_lr, tx, hdr, rst};

  string output_names [OutputCount] = '{"rst", "hdr", "tx", "s_lr", "s_hr", "s_hs", "s_ls",
                                        "b_lr", "b_hr", "b_hs", "b_ls", "az", "rx_h", "rd_h",
                                        "rx_l", "rd_l", "valid_h", "valid_l"};

  // Idle levels: rst, hdr and az asserted, every sample and read switch open
  logic [OutputCount-1:0] idle;
  assign idle = (1 << RST) | (1 << HDR) | (1 << AZ);

  int failures = 0;
  int table_checks = 0;
  int out_checks = 0;
  int frame = 0;
  int tick = -1;
  bit checking = 1'b0;
  real packet = 0.0;
  int valid_high_ticks = 0;
  int valid_low_ticks = 0;
  int captures_high = 0;
  int captures_low = 0;

  // sequence table
  int window_line  [TableSize];
  int window_first [TableSize];
  int window_end   [TableSize];
  int window_count = 0;

  task automatic window(input int line, input int first, input int stop);
    window_line[window_count]  = line;
    window_first[window_count] = first;
    window_end[window_count]   = stop;
    window_count++;
  endtask

  // Each entry is an output, the first tick that it leaves its idle level and the tick that it
  // returns. Steps start at ticks 0, 10, 20, 30, 45 and 63 and the frame ends at 113. Every
  // sample pair tracks from one tick into its step, the bottom plate opens two ticks before the
  // step ends and the top plate one tick later. Every plate is precharged in ticks 1 to 8 and
  // the HG plates again in ticks 87 to 94, bottom plates opening one tick first.
  initial begin
    window(RST,     10,  63);
    window(HDR,     20,  45);
    window(TX,      30,  35);
    window(TX,      46,  53);

    // frame precharge
    window(B_LR,     1,   7);
    window(B_HR,     1,   7);
    window(B_HS,     1,   7);
    window(B_LS,     1,   7);
    window(S_LR,     1,   8);
    window(S_HR,     1,   8);
    window(S_HS,     1,   8);
    window(S_LS,     1,   8);

    // samples
    window(B_LR,    11,  18);
    window(S_LR,    12,  19);
    window(B_HR,    21,  28);
    window(S_HR,    22,  29);
    window(B_HS,    31,  43);
    window(S_HS,    32,  44);
    window(B_LS,    46,  61);
    window(S_LS,    47,  62);

    // HG read
    window(RX_H,    72,  86);
    window(AZ,      73,  87);
    window(RD_H,    74,  86);
    window(VALID_H, 83,  85);

    // HG precharge
    window(B_HR,    87,  93);
    window(B_HS,    87,  93);
    window(S_HR,    87,  94);
    window(S_HS,    87,  94);

    // LG read
    window(RX_L,    96, 110);
    window(AZ,      97, 111);
    window(RD_L,    98, 110);
    window(VALID_L, 107, 109);
  end

  function automatic logic [OutputCount-1:0] expected_outputs(input int at);
    logic [OutputCount-1:0] level;
    level = idle;
    if (at >= 0)
      for (int entry = 0; entry < window_count; entry++)
        if (at >= window_first[entry] && at < window_end[entry])
          level[window_line[entry]] = !idle[window_line[entry]];
    return level;
  endfunction

  task automatic fail(input string message);
    $display("FAIL %0t, frame %0d, tick %0d: %s", $time, frame, tick, message);
    failures++;
  endtask

  task automatic check_outputs();
    logic [OutputCount-1:0] expected;
    expected = expected_outputs(tick);
    for (int line = 0; line < OutputCount; line++) begin
      table_checks++;
      if (outputs[line] !== expected[line])
        fail($sformatf("%s is %b, expected %b", output_names[line], outputs[line], expected[line]));
    end
  endtask

  // Follow the frame on each clock edge
  // Only a start sampled low and then high while reset_n is high launches a frame, and only
  // when none runs. A reset leaves start_seen high, so a start held through it is no edge.
  logic start_seen = 1'b1;

  always @(posedge clk) begin
    if (!reset_n) begin
      tick = -1;
    end else if (tick >= 0) begin
      tick = tick + 1;
      if (tick == FrameTicks) tick = -1;
    end else if (start && !start_seen) begin
      tick = 0;
      frame = frame + 1;
    end
    start_seen = reset_n ? start : 1'b1;
  end

  always @(negedge reset_n) begin
    tick = -1;
    start_seen = 1'b1;
  end

  // Check every output at every tick, half a clock after the edge
  always @(negedge clk) if (checking) check_outputs();

  // Compare the CDS output with the model's own prediction while a read is valid
  always @(negedge clk) begin
    real expected;
    if (checking && valid_h === 1'b1) begin
      expected = channel.expected_high(packet);
      valid_high_ticks++;
      out_checks++;
      if (!(out >= expected - OutTolerance && out <= expected + OutTolerance))
        fail($sformatf("HG out %.4f V for %.0f e-, model predicts %.4f V", out, packet, expected));
    end
    if (checking && valid_l === 1'b1) begin
      expected = channel.expected_low(packet);
      valid_low_ticks++;
      out_checks++;
      if (!(out >= expected - OutTolerance && out <= expected + OutTolerance))
        fail($sformatf("LG out %.4f V for %.0f e-, model predicts %.4f V", out, packet, expected));
    end
  end

  // Capture as a receiver does, on a falling valid while reset_n is high
  always @(negedge valid_h)
    if (checking && reset_n === 1'b1) begin
      captures_high++;
      $display("frame %0d: HG out %.4f V, model predicts %.4f V", frame, out,
               channel.expected_high(packet));
    end

  always @(negedge valid_l)
    if (checking && reset_n === 1'b1) begin
      captures_low++;
      $display("frame %0d: LG out %.4f V, model predicts %.4f V", frame, out,
               channel.expected_low(packet));
    end

  // Clock edges and ticks
  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_tick(input int target);
    int limit;
    limit = FrameTimeout;
    while (tick != target && limit > 0) begin
      @(posedge clk);
      #1;
      limit--;
    end
    if (tick != target) fail($sformatf("tick %0d never came", target));
  endtask

  task automatic pulse_start(input int length);
    @(negedge clk);
    start = 1'b1;
    repeat (length) @(negedge clk);
    start = 1'b0;
  endtask

  task automatic check_captures(input int high, input int low, input string when);
    if (captures_high != high)
      fail($sformatf("%0d HG captures %s, expected %0d", captures_high, when, high));
    if (captures_low != low)
      fail($sformatf("%0d LG captures %s, expected %0d", captures_low, when, low));
  endtask

  // Run one whole frame with a packet and check both reads
  task automatic read_frame(input real electrons, input string label);
    int high_before, low_before, captured_high, captured_low;
    $display("frame %0d: %s, %.0f e-, code %0d", frame + 1, label, electrons, code);
    packet = electrons;
    charge_e = electrons;
    high_before = valid_high_ticks;
    low_before = valid_low_ticks;
    captured_high = captures_high;
    captured_low = captures_low;
    pulse_start(1);
    wait_tick(FrameTicks - 1);
    wait_tick(-1);
    clocks(2);
    if (valid_high_ticks - high_before != 2)
      fail($sformatf("%0d HG reads checked, expected 2", valid_high_ticks - high_before));
    if (valid_low_ticks - low_before != 2)
      fail($sformatf("%0d LG reads checked, expected 2", valid_low_ticks - low_before));
    check_captures(captured_high + 1, captured_low + 1, "after the frame");
  endtask

  // Reset the sequencer at a tick of a frame whose start is still high, hold start high through
  // the reset and a frame's length of clocks after it, then let it fall. Only the reads that
  // ended before the reset may be captured.
  task automatic reset_with_start_held(input int at, input int reads_before, input string label);
    int captured_high, captured_low;
    $display("frame %0d: reset at tick %0d, %s, start held high", frame + 1, at, label);
    packet = 10000.0;
    charge_e = packet;
    captured_high = captures_high + reads_before;
    captured_low = captures_low;
    @(negedge clk) start = 1'b1;
    wait_tick(at);
    #(ClockPeriod * 0.3);
    reset_n = 1'b0;
    #1.0;
    if ((outputs ^ idle) !== '0)
      fail($sformatf("outputs %b 1 ns after reset, expected idle %b", outputs, idle));
    check_captures(captured_high, captured_low, "as reset cut the read short");
    clocks(3);
    @(negedge clk) reset_n = 1'b1;
    clocks(FrameTicks + 10);
    @(negedge clk) start = 1'b0;
    clocks(2);
    check_captures(captured_high, captured_low, "after the reset with start held high");
  endtask

  int case_failures;

  initial begin
    real mid_charge, clipped_charge, full_charge;
    int captured_high, captured_low;

    $timeformat(-9, 0, " ns", 0);

    // hold reset with the clock running, then release it
    $display("seq_tb: reset and idle");
    checking = 1'b1;
    clocks(3);
    @(negedge clk) reset_n = 1'b1;
    clocks(5);

    // dark and mid frames, with starts during the second frame
    read_frame(0.0, "dark");

    $display("frame %0d: mid, with a start pulse at tick 40 and one at the last tick", frame + 1);
    mid_charge = 10000.0;
    packet = mid_charge;
    charge_e = mid_charge;
    pulse_start(1);
    wait_tick(39);
    pulse_start(3);
    wait_tick(FrameTicks - 1);
    pulse_start(3);

    // Wait past tick 10, where a frame launched by mistake would release rst
    clocks(15);

    // reset in mid-frame
    $display("frame %0d: reset at tick 50", frame + 1);
    charge_e = mid_charge;
    pulse_start(1);
    wait_tick(50);
    #(ClockPeriod * 0.3);
    reset_n = 1'b0;
    #1.0;
    if ((outputs ^ idle) !== '0)
      fail($sformatf("outputs %b 1 ns after reset, expected idle %b", outputs, idle));
    clocks(3);
    @(negedge clk) reset_n = 1'b1;
    clocks(15);

    // A start that rises in reset and stays high past it launches nothing; a new edge does
    $display("start raised during reset and held high a frame's length after it");
    case_failures = failures;
    captured_high = captures_high;
    captured_low = captures_low;
    @(negedge clk) reset_n = 1'b0;
    clocks(2);
    @(negedge clk) start = 1'b1;
    clocks(2);
    @(negedge clk) reset_n = 1'b1;
    clocks(FrameTicks + 10);
    @(negedge clk) start = 1'b0;
    clocks(2);
    check_captures(captured_high, captured_low, "with start held high through the reset");
    read_frame(mid_charge, "the first start edge after the reset");
    $display("start_reset_failures = %0d", failures - case_failures);

    // Reset while valid_h and while valid_l are high, start held high throughout
    case_failures = failures;
    reset_with_start_held(84, 0, "valid_h high");
    reset_with_start_held(108, 1, "valid_l high");
    read_frame(mid_charge, "the first start edge after the resets");
    $display("valid_reset_failures = %0d", failures - case_failures);

    // frames at the ends of both gains
    clipped_charge = 100000.0;
    full_charge = 480000.0;
    read_frame(clipped_charge, "HG clipped");
    code = 5'd0;
    read_frame(full_charge, "LG near full scale at the lowest code");
    clocks(5);

    // Every check must have run
    if (frame != 9) fail($sformatf("%0d frames launched, expected 9", frame));
    if (out_checks != 28) fail($sformatf("%0d CDS checks ran, expected 28", out_checks));
    check_captures(7, 6, "at the end");
    $display("table_checks = %0d", table_checks);
    $display("out_checks = %0d", out_checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
