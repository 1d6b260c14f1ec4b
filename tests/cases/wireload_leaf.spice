** a small leaf for the wire-load script
.subckt leaf a y vdd vss
N1 y a vss vss nmos_slvt l=20n nfin=2
N2 y a vdd vdd pmos_slvt l=20n nfin=2
R1 y mid '1k*res_scale' m=1
C1 mid vss '1f*cap_scale' m=1
.ends
