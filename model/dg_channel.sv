// dualgain channel, real-number model

`timescale 1ns/1ps

module dg_channel #(
    // storage node and HDR capacitor
    parameter real sn_capacitance        = 6.43e-15,
    parameter real hdr_capacitance_code0 = 97.9e-15,
    parameter real trim_capacitance_bit0 = 1.10e-15,
    parameter real trim_capacitance_bit1 = 2.29e-15,
    parameter real trim_capacitance_bit2 = 4.61e-15,
    parameter real trim_capacitance_bit3 = 9.15e-15,
    parameter real trim_capacitance_bit4 = 18.34e-15,

    // levels of SN
    parameter real reset_level      = 1.822,
    parameter real hdr_release_step = 0.085,
    parameter real stop_level       = 0.8,
    parameter real tx_capacitance   = 0.3e-15,
    parameter real tx_swing         = 1.8,

    // follower, col = follower_level + follower_gain (sn - follower_center) + follower_curvature (sn - follower_center)^2
    parameter real follower_center    = 1.274,
    parameter real follower_level     = 0.680,
    parameter real follower_gain      = 0.986,
    parameter real follower_curvature = 0.0,

    // sampling and subtraction
    parameter real output_zero     = 1.2,
    parameter real cds_gain_high   = 1.006,
    parameter real cds_gain_low    = 1.004,
    parameter real cds_offset_high = -0.0132,
    parameter real cds_offset_low  = -0.0136,
    parameter real cds_cross_high  = 0.00033,
    parameter real cds_cross_low   = -0.00137,
    parameter real out_min         = 0.0,
    parameter real out_max         = 1.78,

    // read noise at out, volts rms, added only when add_noise is set
    parameter real noise_high = 399.0e-6,
    parameter real noise_low  = 387.0e-6,
    parameter int  add_noise  = 0,
    parameter int  noise_seed = 1
) (
    input  logic       rst, hdr, tx,
    input  logic       s_lr, s_hr, s_hs, s_ls, b_lr, b_hr, b_hs, b_ls,
    input  logic       az, rx_h, rd_h, rx_l, rd_l,
    input  logic [4:0] code,
    input  real        charge_e,
    output real        out
);

  localparam real ElectronCharge = 1.602176634e-19;

  real pd_charge;
  real sn_level;
  real hdr_level;
  real held_lr, held_hr, held_hs, held_ls;
  int  seed;

  initial begin
    pd_charge = 0.0;
    sn_level  = reset_level;
    hdr_level = reset_level;
    held_lr   = 0.0;
    held_hr   = 0.0;
    held_hs   = 0.0;
    held_ls   = 0.0;
    seed      = noise_seed;
    out       = output_zero;
  end

  // C_HDR at a trim code
  function automatic real hdr_capacitance(input logic [4:0] trim);
    hdr_capacitance = hdr_capacitance_code0
                      + trim[0] * trim_capacitance_bit0 + trim[1] * trim_capacitance_bit1
                      + trim[2] * trim_capacitance_bit2 + trim[3] * trim_capacitance_bit3
                      + trim[4] * trim_capacitance_bit4;
  endfunction

  // Charge that a tx pulse moves onto a node of capacitance c
  // tx lifts the node while it is high, so the flow stops at stop_level with tx high and the
  // node settles below it once tx falls.
  function automatic real moved_charge(input real level, input real packet, input real c);
    real room;
    room = (level + tx_capacitance * tx_swing / c - stop_level) * c / ElectronCharge;
    if (room < 0.0) room = 0.0;
    moved_charge = (packet < room) ? packet : room;
  endfunction

  // Follower from SN to col
  function automatic real column(input real sn);
    real delta;
    delta = sn - follower_center;
    column = follower_level + follower_gain * delta + follower_curvature * delta * delta;
  endfunction

  // CDS read, Vout = X0 - g (V_R - V_S) + e, within the output's levels
  // A held pair is disturbed while the other pair samples, so each read also carries a small
  // share of the other pair's difference.
  function automatic real cds_read(input real reset_sample, input real signal_sample,
                                   input real other_difference, input real gain, input real share,
                                   input real offset, input real noise);
    real value;
    value = output_zero - gain * (reset_sample - signal_sample) + share * other_difference
            + offset + noise;
    if (value < out_min) value = out_min;
    if (value > out_max) value = out_max;
    cds_read = value;
  endfunction

  // SN level at the HG signal sample for a packet
  function automatic real high_signal_level(input real charge);
    real level;
    level = reset_level - hdr_release_step;
    high_signal_level = level - moved_charge(level, charge, sn_capacitance) * ElectronCharge / sn_capacitance;
  endfunction

  // Joined level at the LG signal sample for a packet
  function automatic real low_signal_level(input real charge, input logic [4:0] trim);
    real level, first, joined, total;
    level  = reset_level - hdr_release_step;
    first  = moved_charge(level, charge, sn_capacitance);
    total  = sn_capacitance + hdr_capacitance(trim);
    joined = reset_level - first * ElectronCharge / total;
    low_signal_level = joined - moved_charge(joined, charge - first, total) * ElectronCharge / total;
  endfunction

  // Column differences of each pair for a packet at the present code
  function automatic real high_difference(input real charge);
    high_difference = column(reset_level - hdr_release_step) - column(high_signal_level(charge));
  endfunction

  function automatic real low_difference(input real charge);
    low_difference = column(reset_level) - column(low_signal_level(charge, code));
  endfunction

  // Outputs without noise for a packet in a whole frame at the present code
  function automatic real expected_high(input real charge);
    expected_high = cds_read(high_difference(charge), 0.0, low_difference(charge),
                             cds_gain_high, cds_cross_high, cds_offset_high, 0.0);
  endfunction

  function automatic real expected_low(input real charge);
    expected_low = cds_read(low_difference(charge), 0.0, high_difference(charge),
                            cds_gain_low, cds_cross_low, cds_offset_low, 0.0);
  endfunction

  // Conversion gains for small packets, volts per electron
  function automatic real conversion_gain_high();
    conversion_gain_high = cds_gain_high * follower_gain * ElectronCharge / sn_capacitance;
  endfunction

  function automatic real conversion_gain_low();
    conversion_gain_low = cds_gain_low * follower_gain * ElectronCharge
                          / (sn_capacitance + hdr_capacitance(code));
  endfunction

  function automatic real noise_sample(input real sigma);
    noise_sample = (add_noise != 0) ? sigma * $dist_normal(seed, 0, 1000000) * 1.0e-6 : 0.0;
  endfunction

  // Take the frame's packet
  always @(negedge rst) pd_charge = charge_e;

  // Reset SN, and HDR while it is joined
  always @(posedge rst) begin
    sn_level = reset_level;
    if (hdr) hdr_level = reset_level;
  end

  // Join and split SN and HDR
  // The gate's release takes hdr_release_step off SN alone and gives the same charge back when
  // the gate joins again, so the joined level conserves the packet.
  always @(posedge hdr) begin
    if (rst) begin
      sn_level  = reset_level;
      hdr_level = reset_level;
    end else begin
      sn_level = (sn_capacitance * (sn_level + hdr_release_step) + hdr_capacitance(code) * hdr_level)
                 / (sn_capacitance + hdr_capacitance(code));
      hdr_level = sn_level;
    end
  end

  always @(negedge hdr) sn_level = sn_level - hdr_release_step;

  // Transfer on each tx pulse
  always @(posedge tx) begin
    real c, moved;
    c = hdr ? sn_capacitance + hdr_capacitance(code) : sn_capacitance;
    moved = moved_charge(sn_level, pd_charge, c);
    pd_charge = pd_charge - moved;
    sn_level = sn_level - moved * ElectronCharge / c;
    if (hdr) hdr_level = sn_level;
  end

  // Hold each sample as its bottom plate opens
  // A window while rst holds the column is a plate precharge, not a sample. Its effect on the
  // later read is part of the fitted cross share, which stays a share of the difference that the
  // other pair sampled.
  always @(negedge b_lr) if (s_lr && !rst) held_lr = column(sn_level);
  always @(negedge b_hr) if (s_hr && !rst) held_hr = column(sn_level);
  always @(negedge b_hs) if (s_hs && !rst) held_hs = column(sn_level);
  always @(negedge b_ls) if (s_ls && !rst) held_ls = column(sn_level);

  // Autozero and read
  always @(posedge az) out = output_zero;

  // A pair is read once its x-side and m-side gates both conduct and autozero is released
  always @(posedge rx_h or posedge rd_h)
    if (rx_h && rd_h && !az)
      out = cds_read(held_hr, held_hs, held_lr - held_ls, cds_gain_high, cds_cross_high,
                     cds_offset_high, noise_sample(noise_high));

  always @(posedge rx_l or posedge rd_l)
    if (rx_l && rd_l && !az)
      out = cds_read(held_lr, held_ls, held_hr - held_hs, cds_gain_low, cds_cross_low,
                     cds_offset_low, noise_sample(noise_low));

endmodule
