* Feedback divider

.subckt divider inp inn rstb ndiv2 ndiv1 ndiv0 fb vdd vss

* square up the ring
xbuf inp inn clk vdd vss divbuf

* halve it
xdiv2 clk half halfb vdd vss div2

* divide by 6 + ndiv
xcount half rstb ndiv2 ndiv1 ndiv0 fb vdd vss divcount

.ends divider
