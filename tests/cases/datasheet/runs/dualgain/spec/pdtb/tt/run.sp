photodiode model
.subckt pd_model sn tx vss packet=20000
.ends
Xpd1 sn1 tx 0 pd_model packet=5000
C1 sn1 0 10f
.end
