.subckt leaf a y vdd vss
N1 y a vss vss nmos_slvt l=20n nfin=1
Cwire0 a vss '0.3f*cap_scale'
Cwire1 y vss '0.3f*cap_scale'
.ends
