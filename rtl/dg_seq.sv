// dualgain frame sequencer

`timescale 1ns/1ps

module dg_seq (
    input  logic clk,
    input  logic reset_n,
    input  logic start,
    output logic rst,
    output logic hdr,
    output logic tx,
    output logic s_lr,
    output logic s_hr,
    output logic s_hs,
    output logic s_ls,
    output logic b_lr,
    output logic b_hr,
    output logic b_hs,
    output logic b_ls,
    output logic az,
    output logic rx_h,
    output logic rd_h,
    output logic rx_l,
    output logic rd_l,
    output logic valid_h,
    output logic valid_l
);

  // step lengths
  localparam int ResetTicks    = 10;
  localparam int LgResetTicks  = 10;
  localparam int HgResetTicks  = 10;
  localparam int HgSignalTicks = 15;
  localparam int LgSignalTicks = 18;
  localparam int ReadTicks     = 50;

  // pulse lengths inside the steps
  localparam int TxTicks        = 5;
  localparam int SecondTxTicks  = 7;
  localparam int FirstAzTicks   = 10;
  localparam int SecondAzTicks  = 10;
  localparam int ReadPairTicks  = 12;
  localparam int ValidTicks     = 2;
  localparam int PrechargeFirst = 1;
  localparam int PrechargeTicks = 7;

  // step boundaries
  localparam int LgResetStep  = ResetTicks;
  localparam int HgResetStep  = LgResetStep + LgResetTicks;
  localparam int HgSignalStep = HgResetStep + HgResetTicks;
  localparam int LgSignalStep = HgSignalStep + HgSignalTicks;
  localparam int ReadStep     = LgSignalStep + LgSignalTicks;
  localparam int FrameTicks   = ReadStep + ReadTicks;

  // transfer pulses
  localparam int FirstTxRise  = HgSignalStep;
  localparam int FirstTxFall  = FirstTxRise + TxTicks;
  localparam int SecondTxRise = LgSignalStep + 1;
  // The second pulse moves what the HG clip left in the photodiode, up to about 480 ke-, and
  // ends after 14 time constants of the photodiode model, so that under 1 e- stays behind
  // for the next frame.
  localparam int SecondTxFall = SecondTxRise + SecondTxTicks;

  // read phase
  localparam int FirstAzFall  = ReadStep + FirstAzTicks;
  localparam int ReadHighRise = FirstAzFall + 1;
  localparam int ReadHighFall = ReadHighRise + ReadPairTicks;
  localparam int SecondAzRise = ReadHighFall + 1;
  localparam int SecondAzFall = SecondAzRise + SecondAzTicks;
  localparam int ReadLowRise  = SecondAzFall + 1;
  localparam int ReadLowFall  = ReadLowRise + ReadPairTicks;
  localparam int FinalAzRise  = ReadLowFall + 1;

  // plate precharge, every plate at the start of the frame and the HG plates before the LG read
  localparam int HighPrechargeFirst = SecondAzRise;

  localparam int CountBits = $clog2(FrameTicks);

  logic                 busy;
  logic [CountBits-1:0] count;
  logic                 start_last;
  logic                 next_busy;
  logic [CountBits-1:0] next_count;
  logic                 launch;

  // Test low <= tick < high
  function automatic logic in_window(input logic [CountBits-1:0] tick, input int low, input int high);
    in_window = (int'(tick) >= low) && (int'(tick) < high);
  endfunction

  // Sample windows from the first tracking tick to the end of the step. The bottom plate
  // opens two ticks before the step ends and the top plate one tick later, so every hold
  // capacitor is isolated before the event that starts the next step. The signal samples
  // track through their transfer pulse, because the sampling gate is slow with the column
  // near mid-rail at ss, -20 C and 1.71 V.
  function automatic logic bottom_window(input logic [CountBits-1:0] tick, input int first, input int step_end);
    bottom_window = in_window(tick, first, step_end - 2);
  endfunction

  function automatic logic top_window(input logic [CountBits-1:0] tick, input int first, input int step_end);
    top_window = in_window(tick, first + 1, step_end - 1);
  endfunction

  // Precharge windows. Every top-plate and bottom-plate switch closes at the start of the
  // frame while rst holds the column at its reset level, so every frame starts from the same
  // plates. The HG plates are precharged again after the HG read, so that the nets that
  // carried the HG signal are back at their level of the LG reset sample when the LG pair is
  // read. Bottom plates open one tick before top plates, as in a sample.
  function automatic logic precharge_bottom(input logic [CountBits-1:0] tick, input int first);
    precharge_bottom = in_window(tick, first, first + PrechargeTicks - 1);
  endfunction

  function automatic logic precharge_top(input logic [CountBits-1:0] tick, input int first);
    precharge_top = in_window(tick, first, first + PrechargeTicks);
  endfunction

  // Advance the frame counter
  // start_last resets high, so a start held high through a reset is not an edge. Only a start
  // sampled low and then high on clock edges while reset_n is high launches a frame.
  assign launch = start && !start_last && !busy;

  always_comb begin
    next_busy  = busy;
    next_count = count;
    if (launch) begin
      next_busy  = 1'b1;
      next_count = '0;
    end else if (busy) begin
      if (count == CountBits'(FrameTicks - 1)) begin
        next_busy  = 1'b0;
        next_count = '0;
      end else begin
        next_count = count + 1'b1;
      end
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      busy       <= 1'b0;
      count      <= '0;
      start_last <= 1'b1;
    end else begin
      busy       <= next_busy;
      count      <= next_count;
      start_last <= start;
    end
  end

  // Decode the next tick into registered outputs
  // Reset clears valid_h and valid_l at once with the switches, so a read that reset cuts short
  // ends with valid falling after reset_n has fallen. A receiver must not take that as a capture.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      rst     <= 1'b1;
      hdr     <= 1'b1;
      tx      <= 1'b0;
      s_lr    <= 1'b0;
      s_hr    <= 1'b0;
      s_hs    <= 1'b0;
      s_ls    <= 1'b0;
      b_lr    <= 1'b0;
      b_hr    <= 1'b0;
      b_hs    <= 1'b0;
      b_ls    <= 1'b0;
      az      <= 1'b1;
      rx_h    <= 1'b0;
      rd_h    <= 1'b0;
      rx_l    <= 1'b0;
      rd_l    <= 1'b0;
      valid_h <= 1'b0;
      valid_l <= 1'b0;
    end else if (!next_busy) begin
      rst     <= 1'b1;
      hdr     <= 1'b1;
      tx      <= 1'b0;
      s_lr    <= 1'b0;
      s_hr    <= 1'b0;
      s_hs    <= 1'b0;
      s_ls    <= 1'b0;
      b_lr    <= 1'b0;
      b_hr    <= 1'b0;
      b_hs    <= 1'b0;
      b_ls    <= 1'b0;
      az      <= 1'b1;
      rx_h    <= 1'b0;
      rd_h    <= 1'b0;
      rx_l    <= 1'b0;
      rd_l    <= 1'b0;
      valid_h <= 1'b0;
      valid_l <= 1'b0;
    end else begin
      rst     <= !in_window(next_count, LgResetStep, ReadStep);
      hdr     <= !in_window(next_count, HgResetStep, LgSignalStep);
      tx      <= in_window(next_count, FirstTxRise, FirstTxFall)
                 || in_window(next_count, SecondTxRise, SecondTxFall);
      b_lr    <= bottom_window(next_count, LgResetStep + 1, HgResetStep)
                 || precharge_bottom(next_count, PrechargeFirst);
      s_lr    <= top_window(next_count, LgResetStep + 1, HgResetStep)
                 || precharge_top(next_count, PrechargeFirst);
      b_hr    <= bottom_window(next_count, HgResetStep + 1, HgSignalStep)
                 || precharge_bottom(next_count, PrechargeFirst)
                 || precharge_bottom(next_count, HighPrechargeFirst);
      s_hr    <= top_window(next_count, HgResetStep + 1, HgSignalStep)
                 || precharge_top(next_count, PrechargeFirst)
                 || precharge_top(next_count, HighPrechargeFirst);
      b_hs    <= bottom_window(next_count, HgSignalStep + 1, LgSignalStep)
                 || precharge_bottom(next_count, PrechargeFirst)
                 || precharge_bottom(next_count, HighPrechargeFirst);
      s_hs    <= top_window(next_count, HgSignalStep + 1, LgSignalStep)
                 || precharge_top(next_count, PrechargeFirst)
                 || precharge_top(next_count, HighPrechargeFirst);
      b_ls    <= bottom_window(next_count, LgSignalStep + 1, ReadStep)
                 || precharge_bottom(next_count, PrechargeFirst);
      s_ls    <= top_window(next_count, LgSignalStep + 1, ReadStep)
                 || precharge_top(next_count, PrechargeFirst);
      az      <= !in_window(next_count, FirstAzFall, SecondAzRise)
                 && !in_window(next_count, SecondAzFall, FinalAzRise);
      rx_h    <= in_window(next_count, FirstAzFall - 1, ReadHighFall);
      rd_h    <= in_window(next_count, ReadHighRise, ReadHighFall);
      rx_l    <= in_window(next_count, SecondAzFall - 1, ReadLowFall);
      rd_l    <= in_window(next_count, ReadLowRise, ReadLowFall);
      valid_h <= in_window(next_count, ReadHighFall - ValidTicks - 1, ReadHighFall - 1);
      valid_l <= in_window(next_count, ReadLowFall - ValidTicks - 1, ReadLowFall - 1);
    end
  end

endmodule
