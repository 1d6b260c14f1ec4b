* Behavioural loop blocks

* smooth logic levels
.func bhv_on(x) {0.5*(1 + tanh(x/0.05))}
.func bhv_room(x) {0.5*(1 + tanh((x - 0.1)/0.02))}

* Latch nodes are 1 pF charged through 0.2 S (5 ps, 10 ps in the divider)
* while their clock enables them, and they hold otherwise. Keep them at 1 pF
* and keep every edge slower than the time step, because a femtofarad state
* is below ngspice's charge tolerance and a fast edge snaps to the time grid.
* The 1 G leak gives a held node a DC path, so the operating point starts
* every flag and count at zero.


* tri-state phase-frequency detector
.subckt pfd_b ref fb up upb dn dnb lead lag vdd vss reset_delay=60p

* input and reset levels
bref_high refhigh vss v = bhv_on(v(ref,vss) - 0.5*v(vdd,vss))
bfb_high fbhigh vss v = bhv_on(v(fb,vss) - 0.5*v(vdd,vss))
brst_high rsthigh vss v = bhv_on(v(rst,vss) - 0.5*v(vdd,vss))

* up flip-flop, D tied high
bup_master vss upmaster i = 0.2*((1 - v(refhigh,vss))*(v(vdd,vss) - v(upmaster,vss)) - 4*v(rsthigh,vss)*v(upmaster,vss))
cup_master upmaster vss 1p
rup_master upmaster vss 1g
bup_slave vss upslave i = 0.2*(v(refhigh,vss)*(v(upmaster,vss) - v(upslave,vss)) - 4*v(rsthigh,vss)*v(upslave,vss))
cup_slave upslave vss 1p
rup_slave upslave vss 1g

* down flip-flop, D tied high
bdn_master vss dnmaster i = 0.2*((1 - v(fbhigh,vss))*(v(vdd,vss) - v(dnmaster,vss)) - 4*v(rsthigh,vss)*v(dnmaster,vss))
cdn_master dnmaster vss 1p
rdn_master dnmaster vss 1g
bdn_slave vss dnslave i = 0.2*(v(fbhigh,vss)*(v(dnmaster,vss) - v(dnslave,vss)) - 4*v(rsthigh,vss)*v(dnslave,vss))
cdn_slave dnslave vss 1p
rdn_slave dnslave vss 1g

* reset through a matched lossless line, which is an exact delay
bboth both vss v = v(vdd,vss)*bhv_on(v(upslave,vss) - 0.5*v(vdd,vss))*bhv_on(v(dnslave,vss) - 0.5*v(vdd,vss))
treset both vss rst vss z0=100 td={reset_delay}
rreset rst vss 100

* outputs
bup up vss v = v(vdd,vss)*bhv_on(v(upslave,vss) - 0.5*v(vdd,vss))
bupb upb vss v = v(vdd,vss) - v(up,vss)
bdn dn vss v = v(vdd,vss)*bhv_on(v(dnslave,vss) - 0.5*v(vdd,vss))
bdnb dnb vss v = v(vdd,vss) - v(dn,vss)

* lead and lag are placeholders held low, because the lock detector is not modelled
rlead lead vss 100
rlag lag vss 100

.ends pfd_b


* switched charge pump
.subckt cpump_b up upb dn dnb ibias icp2x out vdd vss iup=35u idn=35u

* bias input load, 10 uA at 0.35 V
rbias ibias vss 35k

* up and down currents, doubled by icp2x, rolled off 0.1 V from each rail
bpump vss out i = (1 + bhv_on(v(icp2x,vss) - 0.5*v(vdd,vss)))
+ * (iup*bhv_on(v(up,vss) - 0.5*v(vdd,vss))*bhv_room(v(vdd,out))
+ - idn*bhv_on(v(dn,vss) - 0.5*v(vdd,vss))*bhv_room(v(out,vss)))

.ends cpump_b


* oscillator, f = f0 (1 + kappa (vctrl - vmid))^alpha
.subckt vco_b vctrl vmid vihalf settle band4 band3 band2 band1 band0 iped irep outp outn vdd vss
+ f0=4g kappa=1.2 alpha=0.8 swing=0.3 sharpness=1

* bias input loads, 160 uA and 10 uA at 0.35 V
riped iped vss 2.19k
rirep irep vss 35k

* integrate the phase in cycles
* f0 is the frequency of the band in use, so the band pins are not read.
bfrequency vss phase i = 1e-12*f0*pow(max(1 + kappa*(1 - 0.5*bhv_on(v(vihalf,vss) - 0.5*v(vdd,vss)))*v(vctrl,vmid), 0.05), alpha)
cphase phase vss 1p

* differential output from vdd down to vdd - swing
boutp outp vss v = v(vdd,vss) - 0.5*swing*(1 - tanh(sharpness*sin(6.283185307179586*v(phase,vss)))/tanh(sharpness))
boutn outn vss v = v(vdd,vss) - 0.5*swing*(1 + tanh(sharpness*sin(6.283185307179586*v(phase,vss)))/tanh(sharpness))

.ends vco_b


* feedback divider, by ratio or by 2 (6 + ndiv) when ratio is 0
.subckt divider_b inp inn rstb ndiv2 ndiv1 ndiv0 fb vdd vss ratio=16

* clock phases, hold and modulus
* The master and slave open 150 mV either side of the crossing. Overlapping
* phases let the count race through both latches.
bmaster_open masteropen vss v = bhv_on(v(inn,inp) - 0.15)
bslave_open slaveopen vss v = bhv_on(v(inp,inn) - 0.15)
bhold hold vss v = bhv_on(0.5*v(vdd,vss) - v(rstb,vss))
bmodulus modulus vss v = {ratio} > 0 ? {ratio} : 2*(6 + 4*bhv_on(v(ndiv2,vss) - 0.5*v(vdd,vss))
+ + 2*bhv_on(v(ndiv1,vss) - 0.5*v(vdd,vss)) + bhv_on(v(ndiv0,vss) - 0.5*v(vdd,vss)))

* count rising input edges, one volt each, modulo the modulus
* The slave moves only while the master is closed, so the hard compare never
* switches under an open master.
bmaster vss master i = 0.1*(v(masteropen,vss)*((v(slave,vss) + 1 > v(modulus,vss) - 0.5 ? 0 : v(slave,vss) + 1) - v(master,vss)) - 4*v(hold,vss)*v(master,vss))
cmaster master vss 1p
rmaster master vss 1g
bslave vss slave i = 0.1*(v(slaveopen,vss)*(v(master,vss) - v(slave,vss)) - 4*v(hold,vss)*v(slave,vss))
cslave slave vss 1p
rslave slave vss 1g

* output high over the upper half of the count
bout fb vss v = v(vdd,vss)*0.5*(1 + tanh((v(slave,vss) - 0.5*v(modulus,vss) + 0.5)/0.1))

.ends divider_b
