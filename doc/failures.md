# Design failures

Each failure met while the design was built, with its cause and the fix. The
newest entries are at the end of each section.

## Benches

**Behavioural divider count raced.** The master and slave latches of the
bench divider were both partly open around each input crossing, so the count
crept and fb came out at irregular intervals. The enables were made
non-overlapping, each opening 120 mV to one side of the crossing.

**Phase errors snapped to the time grid.** Behavioural latch states of 1 fF
were below ngspice's charge tolerance, so their edges were never resolved and
the phase error moved in steps of about 2 ps. The states are 1 pF now, with
edges of about 10 ps and a 5 ps maximum step.

**Waveform files refused.** At wrdata's default of 8 digits, the short steps
after a pulse breakpoint print the same time twice, and the reader rightly
refuses time that does not increase. Every bench sets `numdgt=15` before it
writes a waveform.

**Operating point of the whole loop.** The dynamic nodes of the divide-by-2
and the latches of the PFD and counter have no single DC state, so gmin
stepping fails and ngspice falls back to source stepping, about 3000
iterations (12 to 19 s) for every run of the closed loop.

## Bias and calibration switches

**Resistors read as milliohms.** The start-up and filter resistors were
written as 1M and 5M, which SPICE reads as milliohms, so the start-up kick
never released and the pedestal filter was shorted. They are written as 200k
and 5meg.

**Pedestal frozen low at the end of start-up.** A 1 pF cap on the reference
divider and a 5 uA amplifier tail delayed the start-up past the 100 ns that
settle is held, so iped froze 40 % low when settle fell. The cap is 0.05 pF,
the tail 10 uA, and the start-up kick releases at 45 % of the current.

**Clamp switch leaking 1.6 uA at ss.** With SW2 behind a floating driver node,
that node rose towards vdd while cal was low, and the PMOS of the vc1 switch
sat at Vgs = 0. The driver switches were moved onto vc1, NMOS above and PMOS
below, so both are held off with negative Vgs. The leakage is 14.5 nA at ss.

**Bias current spread under mismatch.** Plain 5 uA PMOS outputs gave 21 %
sigma of icp under 20 mV threshold mismatch (tt, 20 seeds). Each output is
now a set of degenerated 1.25 uA units fed by an amplifier with eight input
devices a side, and the spread is 6.8 %.

**Output compliance at ss.** A PMOS cascode on the outputs left saturation
above 0.38 V at ss. It was replaced by source degeneration, which holds the
current within 6.8 % from 0.3 to 0.45 V at ss.

**Time step too small at ff.** A 100 ps en edge and 2 ns steps right after
the supply ramp stopped ngspice at ff. The bench drives en with a 1 ns edge
and limits the slow run to 0.5 ns steps.

## Oscillator

**Replica amplifier inputs swapped.** vbn railed at vdd and the ring stopped.
The pair's gates were exchanged.

**Replica error at band 0.** The NMOS-input amplifier could not pull vbn
below its own tail node at the lowest current, which left 20 mV of replica
error. A high-Vgs pair, narrower ring tails (which lift vbn) and a mirror that
centres its diode voltage fixed it. About 10 mV of offset from DIBL remains.

**Slow vbn after a band step.** 10 uA into a large decoupling device took
several nanoseconds to settle vbn. The amplifier tail is four times irep and
the decoupling device 50 fins.

**Low V-I gain.** The vctrl-side copies of the V-I converter were in triode
at the output (about 0.25 V), so kappa was only 0.8 /V. They were widened to
60 fins and the source resistors lowered from 750 to 430 Ohm.

**Range shifted up when hot.** At ss and 125 C the slvt threshold falls, the
swing that the symmetric load sets shrinks, and ss becomes the fastest corner
at band 0 (3.26 GHz at vmid). The range at ss starts at 3.09 GHz and the
pull over step falls to 1.89, so both rows stay open (see signoff/pending).

## Divider

**No operating point with a symmetric buffer.** An idle differential-to-CMOS
buffer rested at mid-rail, where the TSPC loops behave as ring oscillators and
the operating point has no solution. A second inverter on each side with its
trip point skewed by 22 mV and a weak cross-coupled pair make an idle buffer
rest at a logic level.

**Resistive load on the ring.** A 100k bias resistor around the self-biased
inverter looked like about 10 kOhm at the ring node, because the inverter's
gain divides it. It is 500k.

**Time step too small at ff.** The bench's load inverter had an output node
with no capacitance, which stalled ngspice. That node carries 0.5 fF.

**No operating point at ss and -40 C.** Floating TSPC nodes in the counter
had no DC state. Two small PMOS devices in each flip-flop hold the internal
nodes high during reset, so the counter is defined at any clock level, and
every bench holds rstb low through the operating point.

## Output buffer

**Idle oscillation.** With the cross-coupled pair on the first-stage outputs,
the buffer oscillated rail to rail with no input at every corner: the latch
flipped, the feedback resistor pulled the gate after it, and the cycle
repeated. The cross-coupling moved to the second-stage outputs, whose gates
have no feedback.

**High-pass corner too high.** 4 fF with 800 kOhm gave a corner of 1.1 GHz
at ff, because the self-biased inverter's gain (about 17 at -40 C) divides
the feedback resistor. 8 fF with 2 MOhm gives 82 to 224 MHz, at the cost of
17 to 35 ns of settling from power-up.

**Duty spread from single devices.** One device a stage gave an estimated
duty sigma of 0.97 %, and the final driver alone 0.6 %, because its drive
mismatch shifts the slow edges at the bump. Every stage is now 3 to 8
repeated instances, and 20 seeds give 0.40 to 0.52 % sigma on the buffer
alone.

**Duty moved over corners.** With a fanout of about 15 into the bump the duty
ran from 49.4 % at ss to 51.1 % at ff. A steeper taper (4/4, then eight 11/12
inverters) brought it to 49.9 to 50.7 %.

## Closed loop

**Pull over step short at ss, range high at ss.** The first ring ran at
3.26 GHz at band 0 at ss, so the range began at 3.09 GHz, and kappa fell at
ss to give a pull over step of 1.89. Three attempts were recorded with the
vco bench at ss: the first cut (430 Ohm, 340-fin gate load) gave 3.09 GHz and
1.89; 350 Ohm and a 380-fin gate load gave 2.81 GHz and 1.997; 320 Ohm with
the same load gave 2.81 GHz and 2.035, which meets both rows at every corner.

**Power measure never read.** ngspice's meas prints its value with the
window after it, so the line did not read as a figure and the first 36-minute
lock run ended without a power figure. The bench echoes the measured value on
a line of its own.

**Time step too small at a 5 ps maximum step.** With the real output buffer
in the loop, ngspice aborted at 5 ps steps, and the frequency at 5 ps read
0.2 % below the 1 ps value at 4 GHz. Every run of the loop bench uses 2 ps,
for the open-loop preset and the closed loop alike, which reads 0.025 % below
1 ps.

**Cost of a corner.** The loop bench simulates 799 transistors. At tt the
closed 40-cycle run took 81,000 time points, and the whole bench 2258 to 2851
s of ngspice analysis in two sign-off runs (40 to 50 minutes a corner on one
core), which is over the 30 minutes a corner that the plan allowed. CI runs
the three corners side by side on 8 cores in about 52 minutes; on a 2-core
machine the sign-off would take over 2 hours. The operating point
alone takes 12 to 19 s a run, because the divide-by-2 and the latches have no
single DC state until the counter is held in reset.

**Error grows in the first cycle.** The phase error rises from 100 ps to
about 120 ps over the first two reference cycles at tt before the loop pulls
it back. The likely cause is the ring's start from its kicked state, which
runs a little slow before the open-loop preset's measuring window begins.
The cause has not been isolated. The pre-run that times the first feedback
edge starts from the same state, so the step at the first edge is 100 ps.

## Phase detector and pump

**Dynamic nodes leaking at 125 C.** slvt devices leak 13 to 34 nA a fin at
ss and 125 C, so a dynamic flip-flop node drifted within a fraction of a
reference cycle. Every dynamic node has a hold device, so the flip-flops are
static.

**Reset delay spread.** With minimum inverters the reset delay spread 1.86
times from ff to ss, because the scaled wire load dominated. Delay stages of
eight fins bring it to 1.71 times (44.6 to 76.3 ps).

**Pump mismatch at ss.** The first pump missed by 9 to 11 % at ss, from low
cascode output resistance at 125 C and an offset in the copy chain. A replica
stack with two small trim amplifiers brought it to 3.7 %.

**Leakage from the idle doubling branch.** An off cascode in the icp2x branch
leaked about 1 uA into the pump output at ss, 2 to 4 % of the up current. The
branch's source gates are turned off as well.
