* Loop filter and ring for the model's netlist reader

.subckt loopfilt vctrl vc1 vdd vss
R1 vctrl vc1 '3.45k*res_scale' m=1
C1 vc1 vss '70p*cap_scale' m=1
C2 vctrl vss {2.33p*cap_scale}
Cwire0 vctrl vss '0.15f*cap_scale'
Cwire1 vc1 vss 0.15f
.ends

.subckt stage inp inn outp outn vbp vbn vdd vss
N1 outn inp tail vss nmos_slvt l=20n nfin=4
N2 outp inn tail vss nmos_slvt l=20n nfin=4
.ends

.subckt buffer in out vdd vss
C1 in gate 8f
R1 gate out 2meg
N1 out gate vdd vdd pmos_slvt l=20n nfin=1
N2 out gate vss vss nmos_slvt
+ l=20n nfin=1
.ends

.subckt ring outp outn vbp vbn vdd vss
x1 outp outn p1 n1 vbp vbn vdd vss stage
x2 p1 n1 outn outp vbp vbn vdd vss stage
.ends
