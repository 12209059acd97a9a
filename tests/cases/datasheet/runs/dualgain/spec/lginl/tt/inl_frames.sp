dualgain low-gain linearity
Xpd1 sn tx 0 pd_model packet=100000 t_exp0=1.5e-06 t_exp1=3.5e-06
Xpd2 sn tx 0 pd_model packet=200000 t_exp0=1.35e-05 t_exp1=1.55e-05 ctx=1e-21
Xpd3 sn tx 0 pd_model packet=300000 t_exp0=2.55e-05 t_exp1=2.75e-05 ctx=1e-21
Xpd4 sn tx 0 pd_model packet=400000 t_exp0=3.75e-05 t_exp1=3.95e-05 ctx=1e-21
Xpd5 sn tx 0 pd_model packet=500000 t_exp0=4.95e-05 t_exp1=5.15e-05 ctx=1e-21
Xpd6 sn tx 0 pd_model packet=600000 t_exp0=6.15e-05 t_exp1=6.35e-05 ctx=1e-21
Xpd7 sn tx 0 pd_model packet=700000 t_exp0=7.35e-05 t_exp1=7.55e-05 ctx=1e-21
Xpd8 sn tx 0 pd_model packet=800000 t_exp0=8.55e-05 t_exp1=8.75e-05 ctx=1e-21
Xpd9 sn tx 0 pd_model packet=900000 t_exp0=9.75e-05 t_exp1=9.95e-05 ctx=1e-21
Xpd10 sn tx 0 pd_model packet=1000000 t_exp0=0.0001095 t_exp1=0.0001115 ctx=1e-21
Xpixel sn hdr col rst hdr_on vdd vss
+ dg_pixel
Xsink col vbcol 0 dg_colbias m=1
.end
