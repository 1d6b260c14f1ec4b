* ALPCAL clock PLL

.subckt pll ref en settle cal calb band4 band3 band2 band1 band0 ndiv2 ndiv1 ndiv0
+ icp2x vihalf rstb clk_out fb lead lag vctrl vc1 vdd vss

* bias and mid-rail
xbias en settle icp iped irep vmid vdd vss bias

* phase detector and pump
xpfd ref fb up upb dn dnb lead lag vdd vss pfd
xcp up upb dn dnb icp icp2x cpout vdd vss cpump

* loop filter, opened and clamped during calibration
xsw cpout vctrl vc1 vmid cal calb vdd vss calsw
xlf vctrl vc1 vdd vss loopfilt

* oscillator
xvco vctrl vmid vihalf settle band4 band3 band2 band1 band0 iped irep outp outn vdd vss vco

* forwarded clock
xob outp outn clk_out vdd vss outbuf

* feedback divider
xdiv outp outn rstb ndiv2 ndiv1 ndiv0 fb vdd vss divider

.ends pll
