* photodiode of a one-frame testbench

* The packet is collected early in the frame, before the first transfer.
Xpd1 sn tx 0 pd_model packet={packet1} t_exp0={seq_start+0.2u} t_exp1={seq_start+2.2u}
