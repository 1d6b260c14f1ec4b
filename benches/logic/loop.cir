* Controller on a behavioural PLL

.param vdd=0.7
.param icp=35u
.param kick_current=50u

* The filter is the PLL's with C1 and C2 cut by 4 and R doubled, which
* keeps the damping and doubles the bandwidth to shorten acquisition.
.param rfilter=6.9k
.param c1filter=17.5p
.param c2filter=0.583p

* mid-rail
vmid vmid 0 {vdd/2}

* 250 MHz reference with 20 ps edges
vref refa 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
aref [refa] [ref] ref_bridge
.model ref_bridge adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)

* oscillator, 32 bands
nvco vctrl vmid vihalf_a en_a band4_a band3_a band2_a band1_a band0_a vco_out freq vco_model
.model vco_model banded_oscillator f0=@F0@ kappa=@KAPPA@ alpha=@ALPHA@
rvco vco_out 0 1meg
rfreq freq 0 1meg

* Every clock bridge has one threshold, because a band between in_low and
* in_high gives U, which Icarus takes as a second edge.
avco [vco_out] [vco] vco_bridge
.model vco_bridge adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* divide by 2, then by D = ndiv + 6, restarted by rstb
ahigh high tie_high
.model tie_high d_pullup(load=0)
adiv2 high vco null null half null toggle
.model toggle d_tff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=5p fall_delay=5p)
adiv_reset rstb div_reset inverter
adivd [ndiv2 ndiv1 ndiv0] half div_reset [fb_div] counter
.model counter d_state(clk_delay=25p reset_delay=25p state_file="divider_states.txt" reset_state=99)

* stop fb high or low on the sequence's command
afb_or [fb_div force_high] fb_high or_gate
aforce_low force_low force_low_n inverter
afb_and [fb_high force_low_n] fb and_gate
.model or_gate d_or(rise_delay=5p fall_delay=5p)
.model and_gate d_and(rise_delay=5p fall_delay=5p)
.model inverter d_inverter(rise_delay=5p fall_delay=5p)

* tri-state phase detector with a 50 ps reset delay
aup high ref null pfd_reset up null flop
adn high fb null pfd_reset dn null flop
apfd_reset [up dn] pfd_reset reset_gate
.model reset_gate d_and(rise_delay=50p fall_delay=10p)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p)

* lead and lag, each edge sampled 60 ps after the other and retimed on the falling edge of ref
aref_late ref ref_late late
afb_late fb fb_late late
.model late d_buffer(rise_delay=60p fall_delay=60p)
alead_sample fb ref_late null null lead_sample lead_early flop
alag_sample ref fb_late null null lag_sample lag_early flop
aref_fall ref ref_n inverter
alead lead_early ref_n null null lead null flop
alag lag_early ref_n null null lag null flop

* controller and its test sequence, with 20 ps from a clock edge to its
* outputs in place of the 1 ns that d_cosim gives by default
acontrol [ref fb lead lag] [en settle cal calb band4 band3 band2 band1 band0 ndiv2 ndiv1 ndiv0
+ icp2x vihalf rstb force_high force_low kick done] sequence
.model sequence d_cosim simulation="ivlng" delay=20p sim_args=["cosim.vvp" @PLUSARGS@]

* controls to analog levels
aanalog [en cal band4 band3 band2 band1 band0 icp2x vihalf kick done up dn]
+ [en_a cal_a band4_a band3_a band2_a band1_a band0_a icp2x_a vihalf_a kick_a done_a up_a dn_a] level
.model level dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p)

* pump into the filter, off while cal is high and rolled off 0.2 V from each rail
.func room(x) {0.5*(1 + tanh((x - 0.2)/0.01))}
bpump 0 vctrl i = @PUMP@*icp*(1 + v(icp2x_a)/vdd)*(1 - v(cal_a)/vdd)
+ *(v(up_a)*room(vdd - v(vctrl)) - v(dn_a)*room(v(vctrl)))/vdd
bkick 0 vctrl i = kick_current*v(kick_a)/vdd

* clamp vctrl and the R-C1 node to vmid while cal is high
bclamp vctrl 0 i = v(cal_a)/vdd*(v(vctrl) - v(vmid))/200
bclamp1 vc1 0 i = v(cal_a)/vdd*(v(vc1) - v(vmid))/200

* leaks that give the floating nodes a DC path
rleak vctrl vmid 1g
rleak1 vc1 vmid 1g

rfilter vctrl vc1 {rfilter}
c1filter vc1 0 {c1filter}
c2filter vctrl 0 {c2filter}

.control
set num_threads=1
stop when v(done_a) > 0.35
tran 10p @TSTOP@ 0 @STEP@
meas tran cal_fall when v(cal_a)=0.35 fall=1
meas tran fkept find v(freq) when v(cal_a)=0.35 fall=1
let stop_time = time[length(time) - 1]
print stop_time
.endc
.end
