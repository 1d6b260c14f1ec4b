* VCO core

.subckt vco vctrl vmid vihalf settle band4 band3 band2 band1 band0 iped irep outp outn vdd vss

* convert the control voltage
xvi vctrl vmid iped vihalf settle ivi vdd vss vi

* scale by the band
xmult ivi band4 band3 band2 band1 band0 iring vdd vss mult

* ring bias and band complements
xrep iring irep settle band4 band3 band2 band1 band0 bandb4 bandb3 bandb2 bandb1 bandb0 vbp vbn vdd vss replica

* ring
xd1 outp outn p1 n1 vbp vbn bandb4 bandb3 bandb2 bandb1 bandb0 vdd vss delay_cell
xd2 p1 n1 p2 n2 vbp vbn bandb4 bandb3 bandb2 bandb1 bandb0 vdd vss delay_cell
xd3 p2 n2 p3 n3 vbp vbn bandb4 bandb3 bandb2 bandb1 bandb0 vdd vss delay_cell
* cross the last stage back to close the ring
xd4 p3 n3 outn outp vbp vbn bandb4 bandb3 bandb2 bandb1 bandb0 vdd vss delay_cell

.ends vco
