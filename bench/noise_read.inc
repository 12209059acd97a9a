* HG pair read
Rrst low rst 1k
Rhdr low hdr 1k
Rs_lr low s_lr 1k
Rs_hr low s_hr 1k
Rs_hs low s_hs 1k
Rs_ls low s_ls 1k
Rb_lr low b_lr 1k
Rb_hr low b_hr 1k
Rb_hs low b_hs 1k
Rb_ls low b_ls 1k
Raz low az 1k
Rrd_h high rd_h 1k
Rrd_l low rd_l 1k
