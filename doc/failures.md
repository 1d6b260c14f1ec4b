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
