* photodiode packets, one per frame

* Each packet is collected early in its own frame, before the first transfer. Only the first
* instance couples tx to SN, so the coupling is counted once.
Xpd1 sn tx 0 pd_model packet={packet1} t_exp0={seq_start+0.2u} t_exp1={seq_start+2.2u}
Xpd2 sn tx 0 pd_model packet={packet2} t_exp0={seq_start+1*seq_period+0.2u} t_exp1={seq_start+1*seq_period+2.2u} ctx=1e-21
Xpd3 sn tx 0 pd_model packet={packet3} t_exp0={seq_start+2*seq_period+0.2u} t_exp1={seq_start+2*seq_period+2.2u} ctx=1e-21
Xpd4 sn tx 0 pd_model packet={packet4} t_exp0={seq_start+3*seq_period+0.2u} t_exp1={seq_start+3*seq_period+2.2u} ctx=1e-21
Xpd5 sn tx 0 pd_model packet={packet5} t_exp0={seq_start+4*seq_period+0.2u} t_exp1={seq_start+4*seq_period+2.2u} ctx=1e-21
Xpd6 sn tx 0 pd_model packet={packet6} t_exp0={seq_start+5*seq_period+0.2u} t_exp1={seq_start+5*seq_period+2.2u} ctx=1e-21
Xpd7 sn tx 0 pd_model packet={packet7} t_exp0={seq_start+6*seq_period+0.2u} t_exp1={seq_start+6*seq_period+2.2u} ctx=1e-21
Xpd8 sn tx 0 pd_model packet={packet8} t_exp0={seq_start+7*seq_period+0.2u} t_exp1={seq_start+7*seq_period+2.2u} ctx=1e-21
Xpd9 sn tx 0 pd_model packet={packet9} t_exp0={seq_start+8*seq_period+0.2u} t_exp1={seq_start+8*seq_period+2.2u} ctx=1e-21
Xpd10 sn tx 0 pd_model packet={packet10} t_exp0={seq_start+9*seq_period+0.2u} t_exp1={seq_start+9*seq_period+2.2u} ctx=1e-21
