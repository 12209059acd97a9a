* dg_channel one readout channel

.subckt dg_channel sn out vref vb rst hdr_on s_lr s_hr s_hs s_ls b_lr b_hr b_hs b_ls
+ az rx_h rd_h rx_l rd_l t0 t1 t2 t3 t4 vdd vss

Xpixel sn hdr col rst hdr_on vdd vss dg_pixel
Xtrimcaps hdr plate0 twin0 plate1 twin1 plate2 twin2 plate3 twin3 plate4 twin4 vss dg_trim_caps
Xtrim plate0 twin0 plate1 twin1 plate2 twin2 plate3 twin3 plate4 twin4 t0 t1 t2 t3 t4 rst vdd vss
+ dg_trim
Xcolbias col vbcol vss dg_colbias
Xsh col x out vb s_lr s_hr s_hs s_ls b_lr b_hr b_hs b_ls rx_h rd_h rx_l rd_l vdd vss
+ lr_top lr_bot hr_top hr_bot hs_top hs_bot ls_top ls_bot dg_sh
Xshcaps lr_top lr_bot hr_top hr_bot hs_top hs_bot ls_top ls_bot vss dg_sh_caps
Xcds x out vref az vbn vbp vcn vcp vdd vss dg_cds
Xbias vbn vbp vcn vcp vbcol vdd vss dg_bias

* estimated wire loads of the nets outside the drawn core
Cw_col col vss 20f
Cw_x x vss 5f
Cw_out out vss 10f
Cw_vbcol vbcol vss 5f
Cw_vbn vbn vss 5f
Cw_vbp vbp vss 5f
Cw_vcn vcn vss 5f
Cw_vcp vcp vss 5f

.ends dg_channel
