// Sequencer wrapper for d_cosim

`timescale 1ns/1ps

// The Icarus shim maps the d_cosim pin lists onto these vectors most significant bit first,
// so the first pin of each list in the deck lands on the highest index. d_cosim holds every
// output at zero until the logic runs, so the lines that idle high (rst, hdr, az) leave
// inverted and the deck inverts them back. The operating point then sees the idle state.
module dg_seq_cosim (
    input  wire [2:0]  pins_in,
    output wire [17:0] pins_out
);

  wire rst;
  wire hdr;
  wire az;

  assign pins_out[17] = !rst;
  assign pins_out[16] = !hdr;
  assign pins_out[6]  = !az;

  dg_seq sequencer (
      .clk     (pins_in[2]),
      .reset_n (pins_in[1]),
      .start   (pins_in[0]),
      .rst     (rst),
      .hdr     (hdr),
      .tx      (pins_out[15]),
      .s_lr    (pins_out[14]),
      .s_hr    (pins_out[13]),
      .s_hs    (pins_out[12]),
      .s_ls    (pins_out[11]),
      .b_lr    (pins_out[10]),
      .b_hr    (pins_out[9]),
      .b_hs    (pins_out[8]),
      .b_ls    (pins_out[7]),
      .az      (az),
      .rx_h    (pins_out[5]),
      .rd_h    (pins_out[4]),
      .rx_l    (pins_out[3]),
      .rd_l    (pins_out[2]),
      .valid_h (pins_out[1]),
      .valid_l (pins_out[0])
  );

endmodule
