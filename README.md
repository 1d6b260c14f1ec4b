# ALPCAL: self-calibrating clock PLL

ALPCAL is a charge-pump PLL for the forwarded clock of a die-to-die link. It
multiplies a 250 MHz reference by an even N from 12 to 20 and drives 3.0 to
5.0 GHz (4.0 GHz nominal) into the forwarded-clock bump, taken as 100 fF. It is
a pre-layout design on the ASAP7 predictive FinFET PDK at 0.7 V +-5 %, from
-40 to 125 C.

The oscillator is a four-stage differential ring with symmetric loads and
replica bias, fed by a V-I converter and a 5-bit binary-weighted current
multiplier that sets its band. Each load is a diode and a vbp device in
binary groups that the band bits switch with the multiplier, so the current
per load fin and the swing stay the same on every band. The V-I converter holds vctrl across a
resistor with a local loop, so its gain does not depend on device
transconductance. The replica sets the ring's swing to the drop of a copy of
its load diode at about half a load unit's current, so the diodes take about
the same share of the tail current at every corner, and a clamp holds the
swing within 0.55 vdd where the diodes are weak. Without mismatch the
frequency of every selectable band then keeps rising with the current over
the whole control window, at the CI corners and at the crossings of the
ranges. Offsets that lower the ring current against the fixed reference
raise the diodes' share, and a band can then run slower as vctrl rises. The
V-I converter's pedestal mirror and vctrl driver, the replica's amplifier,
tail and vbn diode, and the stage tails set that current, so each is drawn
as many instances of few fins, which averages their offsets in the project's
mismatch model of 20 mV on every device instance. In silicon an offset
falls with the gate area instead, and the same margin needs larger devices.
The duty bench checks the band that each mismatch seed keeps for 5 GHz
(`seed_gain_low`).

A controller (`rtl/`) opens the loop, clamps the control node to
mid-rail and races a reference counter against a feedback counter to pick the
band, so the loop only has to pull out the band's quantisation and drift and
the oscillator gain stays small.

```
ref -> PFD -up/dn-> CP -> SW1 -+- vctrl -> V-I -> MULT -> ring (4 stages, replica) -+-> OUTBUF -> clk_out (bump 100 fF)
        ^            LF: R - C1, C2  |           ^ band[4:0]                          +-> DIVBUF -> /2 (TSPC) -> /D (6..10) -+
        +---------------------- fb --+--------------------------------------------------------------------------------------+
 BIAS -> CP, V-I, replica, vmid   SW2 - vmid (cal)          controller (ref, fb, lead, lag) -> band, cal, settle, ndiv, trims
```

The forwarded-clock output, pins, registers and operating conditions are
described for integration in the datasheet, `doc/datasheet.md`.

## Results

Figures come from the schematic (leaf netlists from xschem with 0.15 fF on
every net) or from the model, as the last column says, and each names the
bench that made it. Unless a row says otherwise, every figure comes from
the CI run of commit 961ccb1 (`signoff run signoff/pll.toml`, logs in
`build/signoff/pll/spec/BENCH/CORNER/command.log`). A corner is tt (0.70 V, 25 C), ss
(0.665 V, 125 C, R and C +20 %) or ff (0.735 V, -40 C, R and C -20 %).
Rows not met are listed in `signoff/pending`, which CI prints on every run.

Every device carries junction areas and perimeters from its fin count, one
27 nm fin pitch by one 54 nm gate pitch a fin on each side, and the kit's
BSIM-CMG cards leave the junction parameters at the simulator's defaults.
The figures that moved with the junctions, against the CI run of 9b44057
that had none, and the three cells resized for them, are given in
`doc/failures.md` under Device junctions.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Range covered by the selectable bands | 3.0 to 5.0 GHz | 2.48 to 5.94 GHz | 2.63 to 5.78 GHz | 2.41 to 6.16 GHz | vco bench, schematic, transient at the ends |
| Pull over step, worst selectable band | 2 or more | 3.24 | 4.06 | 2.70 | vco bench, schematic, transient |
| Band 0 and band 31 at vmid | | 1.61, 7.24 GHz | 1.28, 5.68 GHz | 2.22, 9.88 GHz | vco bench, schematic |
| Kvco/f inside each selectable band, vmid +-0.13 V | 0.67 to 1.33 /V | 0.730 to 0.990 /V | 0.781 to 1.053 /V | 0.880 to 1.070 /V | vco bench, schematic, transient |
| Ring single-ended swing, selectable bands | 0.25 to 0.3 V at ss | 0.290 to 0.324 V | 0.255 to 0.292 V | 0.303 to 0.345 V | vco bench, schematic |
| Least headroom of the core's current sources | 50 mV | 105 mV | 58 mV | 140 mV | vco bench, schematic |
| Pull with vihalf at the 4 GHz band | | +-6.1 % | +-5.6 % | +-6.7 % | vco bench, schematic |
| 8kT gamma/(I Veff), V-I output and multiplier input | 2e-16 /Hz | 1.17e-16 | 1.69e-16 | 0.77e-16 | vco bench, schematic operating points |
| Least and greatest bandwidth over N and selected band | 4 to 10 MHz | 6.17, 6.57 MHz | 5.43, 5.97 MHz | 7.10, 7.37 MHz | model bench, model on schematic block figures |
| Peaking over N and band | 2 dB | 0.96 dB | 0.82 dB | 1.20 dB | model bench, model |
| Cold start to lock, counted as the controller counts | 3 us | 2.35 us | 2.72 us | 2.07 us | model bench, model |
| Integrated jitter, 100 kHz to 100 MHz at 4 GHz (estimate) | 4 ps | 2.78 ps | 3.24 ps | 2.51 ps | model bench, model on schematic noise |
| Jitter-power figure of merit (stretch -216 dB) | | -219.6 dB | -219.0 dB | -219.8 dB | model bench, model |
| Phase error over the last 10 of 40 cycles, N = 16, after a 100 ps step | 50 ps | 13.1 ps | 16.8 ps | 14.2 ps | loop bench lock run, schematic |
| Largest difference between model and transistors over the 40 cycles, share of the step | 20 % | 6.1 % | 9.2 % | 3.1 % | loop bench lock run against the phase-step model |
| Power at 4 GHz, buffer included | 20 mW at tt | 14.1 mW | 12.1 mW | 16.7 mW | loop bench lock run, schematic |
| Preset error, whole deck with the pump idle | 0.01 % | 0.0008 % | 0.0007 % | 0.0001 % | loop bench preset runs, schematic |
| Closed-loop frequency error from the feedback periods | | -0.0016 % | -0.0053 % | +0.0015 % | loop bench lock run, schematic |
| Oscillator gain at the lock point, N = 16 | | 3.79 GHz/V | 3.42 GHz/V | 4.15 GHz/V | loop bench preset runs, schematic |
| Pump current up, down at the lock point | | 35.9, 35.8 uA | 28.6, 28.4 uA | 47.1, 47.0 uA | loop bench, schematic |
| Phase error over the last 100 ns of 2 us | | 0.15 ps | 0.97 ps | 0.69 ps | loop bench settling run, behavioural blocks fitted to the corner |
| Failed checks of the logic bench | 0 | 0 | | | logic bench, behavioural loop through d_cosim |
| Output bits unknown after reset | 0 | 0 | | | logic bench, Icarus reset test |
| Worst calibration residual over 8 targets | 7.5 % | 4.70 % | | | logic bench, behavioural loop |
| Residual with vihalf, target midway between bands 0 and 1 | 5.89 % | 5.00 % | | | logic bench, behavioural loop, CI run of 9b44057 |
| Calibration, release of reset to the fall of cal | | 350 to 362 cycles | | | logic bench, behavioural loop, CI run of 9b44057 |
| Routing violations of the controller | 0 | 0 | | | flow bench, stock OpenROAD flow on asap7 |
| Worst setup slack, slow and fast corners, 5 % derate | 0 ns | 0.352 ns | | | flow bench, routed controller |
| Worst hold slack, slow and fast corners, 5 % derate | 0 ns | 0.023 ns | | | flow bench, routed controller |
| Controller power, both clocks at 250 MHz | | 0.336 mW at the fast corner | | | flow bench, the flow's estimate |
| PFD reset delay | 40 to 80 ps | 55.3 ps | 74.3 ps | 42.7 ps | pfd_window, schematic |
| lead and lag wrong at 0, +-30, +-90 ps | 0 | 0 | 0 | 0 | pfd_window, schematic |
| Pump up/down mismatch over vmid +-0.13 V (icp2x) | 5 % | 0.46 (0.45) % | 2.57 (2.10) % | 0.21 (0.21) % | pump_dc, schematic |
| Pump charge per ps at 94 ps of error, share of the DC current (icp2x) | 95 to 105 % | 97.3 (97.3) % | 97.9 (98.0) % | 96.7 (96.6) % | pump_dc, schematic |
| Reference spur at 4 GHz, first sideband, in lock | -32 dBc | -102.2 dBc | -97.6 dBc | -109.6 dBc | pump bench, schematic |
| Static offset of PFD, pump and switches in lock | | -0.41 ps | -2.19 ps | -1.09 ps | pump bench, schematic |
| Charge per ps at 10 and 94 ps of error, PFD driving the pump, share of the DC current | | 100.6, 96.9 % | 102.8, 98.0 % | 99.0, 96.1 % | pump bench, schematic |
| lead, lag or pulses wrong at 0, +-30, +-90 ps, ref and fb through 300 Ohm | | 0 | 0 | 0 | pump bench, schematic |
| Clamp of vctrl and vc1 to the idle vmid, to 1 mV, mismatch seed 1 | 20 ns | 9.70, 10.05 ns | 16.14, 15.44 ns | 6.24, 6.17 ns | calsw_clamp, schematic |
| The same without mismatch | | 9.23, 8.83 ns | 15.48, 14.69 ns | 5.61, 5.43 ns | calsw_clamp --mismatch-mv 0, by hand, schematic, before the junction areas |
| Divider ratio and restart errors | 0 | 0 | 0 | 0 | divider, schematic |
| Bias: iped within 1 % after a supply ramp, settle high | 100 ns | 43.6 ns | 66.8 ns | 28.0 ns | bias_start, schematic |
| Duty at 5 GHz into 100 fF, no mismatch | 46 to 54 % under mismatch, not judged here | 50.36 % | 49.83 % | 50.65 % | outbuf_duty, schematic, ideal ring drive |
| Rise and fall at the bump, 20 to 80 % | | 17.3, 15.9 ps | 25.6, 22.1 ps | 12.3, 12.0 ps | outbuf_duty, schematic |
| Duty at 5 GHz, 20 seeds of 20 mV on every device instance | 46 to 54 % | 48.35 to 52.13 % over 20 seeds | 47.24 to 51.62 % over 20 seeds | 48.67 to 52.04 % over 20 seeds | duty, schematic |
| Rise and fall at the bump under mismatch, slowest seed | | 17.83, 16.39 ps | 26.32, 22.70 ps | 12.74, 12.47 ps | duty, schematic |
| Least start margin, seeds at their own 5 GHz point | 1.5 | 2.48 | 1.91 | 2.52 | duty, schematic, opened ring |
| Least balance below vdd, seeds at their own 5 GHz point | 100 mV | 103.6 mV | 119.1 mV | 89.8 mV | duty, schematic, opened ring |
| Least Kvco/f of the band each seed keeps for 5 GHz, vmid +-0.13 V | 0 or more | 0.156 /V | 0.712 /V | -1.910 /V on seed 5 | duty, schematic, held levels |
| Seeds that stop | 0 | 0 | 0 | 0 | duty, schematic |

The loop bench picks the band at vmid, presets vctrl on the whole PLL deck
with the divider held in reset and the pump idle, in three secant runs, and
sets vctrl and C1 to it. The ring settles for 7 ns before the divider is
released, and the reference is placed 100 ps ahead of the first feedback
edge. The 40 cycles on transistors are compared with the phase-step model
(`model/step.py`), which takes the corner's measured pump currents, Kvco at
the lock point, R, C1, C2 and N, starts from the measured error at cycle 0
and is given the closed-loop frequency error measured from the feedback
periods. The error left over the last ten cycles is the undershoot of the
loop's pole-zero doublet, which the 40 cycles end inside. It is not a static
offset, which is about -2 to -4.5 ps for the PFD, pump and divider together.
The 2 us settling run on behavioural blocks fitted to each corner shows the
error settling to under 1 ps. Every transistor run of one bench shares one
maximum step, 4 ps, or 2.5 or 2 ps where a run stops on 'timestep too small'
(in the CI run of 961ccb1 every corner ran at 4 ps, see
`doc/failures.md`), and the settling run keeps its
own 4 ps. The loop figures come from the CI run of 961ccb1, whose deck
holds 2659 devices as the bench counts them. The
power row holds at tt only; at ff the PLL draws 16.7 mW. The controller adds
0.34 mW with both clocks at 250 MHz (flow bench of the same run, the flow's
estimate at its fast corner), which is not in the row. The plot is the tt lock run
of that CI run (`benches/plot_lock.py` on its waveform and `step.txt`),
with the model's phase error beside the transistors'.

![Lock transient at tt](doc/plots/lock_tt.png)

The pump bench runs the PFD, the pump, the filter switches in their
closed-loop state, the filter and the bias cell on transistors, with the V-I
converter on vctrl. ref and fb come through 300 Ohm with 20 ps edges, each
loaded by an inverter for the controller. The bench measures Kvco itself on
the band nearest 4 GHz at vmid, from the loaded ring at vmid +-20 mV
(3.72, 3.42 and 4.25 GHz/V at tt, ss and ff in the CI run). Three secant runs then find the
fb delay at which the filter takes no net charge over a reference cycle,
which is the static offset. Each run begins with one 2 ns cycle that settles
its start. The last run takes the fundamental of the vctrl
ripple over the two whole cycles in lock after it, and
gives the first reference sideband for narrow-band FM as
20 log10(Kvco A1 / (2 fref)). Eight cycles after lock, at a 2 ns period, give
lead, lag and the pulse widths at 0, +-30 and +-90 ps, and the charge per ps
at +-10 and +-94 ps against the pump's DC current at the lock point. Every
run takes a 2 ps step, and the bench took 374, 340 and 713 s of CPU (tt,
ss, ff) in the CI run of 961ccb1, where a lock run at ff stalled at 2 ps and
every ff run started again at 1 ps. With the PFD's keepers at 20 nm, lead and
lag are right in every case at every corner with this drive. The
bench's fault (`tests/faults/pump_up_switch_phase.patch`) swaps the gates of
the up steering switches. No fb delay within 1 ns then balances the pump.
On a patched copy of 40b0b93 the faulted bench reads -28.6 and -25.1 dBc at
tt and ff, against the -32 dBc limit, but -32.7 dBc at ss, with less pump
current and a larger C2. The spur row fails at tt and ff, so signoff
counts the fault as caught, although the faulted pump meets the row at ss. At ff the faulted
deck has no operating point that ngspice finds unaided. When a lock run
stops at its operating point, every lock run starts again with a shunt from
every node to ground, and when one stalls in the transient, every run starts
again at 1 ps (`doc/failures.md`, Pump fault stopped at its operating point
at ff).

Every jitter figure of this project is a model estimate. The model bench
takes the ring's impulse sensitivity from small charge kicks in one transient,
and the noise of every other block from `.noise` at its bias point. At ss, in
the model bench of the CI run of 961ccb1, the ring's own devices give 1.91 ps,
the vbn path 1.92 ps, the vbp path 1.52 ps and the loop filter resistor
0.81 ps. The bias-net shares are weighted by the free-running ring's
sensitivity to vbp and vbn, which the bench measures by stepping each net
(`doc/failures.md`). The pedestal gate and the
swing reference are each filtered by 10 MOhm and 5 pF, which a start-up
bypass charges while settle is high, and with the rest of the bias they
give 0.26 ps at ss. The ASAP7 cards set no noise parameters, so
BSIM-CMG's defaults apply (charge-based thermal noise, TNOIMOD 0, and flicker
noise with NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7, EF 1, EM 4.1e7). The
reference is taken as noiseless and supply noise is not estimated. The plot
gives the phase noise by source at tt (`make noise-plot`, 3.18 ps, run before
the junction areas).

![Phase noise by source at tt](doc/plots/phase_noise.png)

![Tuning curves](doc/plots/tuning.png)

The tuning curves come from transient points at vmid on bands 0, 6, 12,
18, 24 and 31, with every other band and control voltage interpolated on
frequency against ring current, and from a second transient on the lowest
and highest selectable bands and the band that pulls least over its step,
each at vmid and at vmid -0.14, -0.12, +0.12 and +0.14 V. Kvco/f at each end
of the window is read from the pair of points there, because inside a band
the frequency follows the current less than it does across the bands. The
points that set the range and the pull over step are simulated again, and
the vco bench prints the interpolation error of each. `make tuning-plot`
draws the plot from the vco bench logs of a sign-off run (here the CI run
of 961ccb1).

The duty bench (`benches/duty.py`) runs the VCO core of `spice/vco.spice`,
the output buffer into the 100 fF bump, and the divider's input buffer and
divide-by-2, which are the ring's load in the PLL, at 5 GHz. The counter
behind the divide-by-2 loads no node of the ring and is left out. Every
device of these cells and of the bias gets a threshold offset of 20 mV sigma,
for the fixed seeds 1 to 20. The mismatch writer (`spicerun.with_mismatch`)
gives every instance of a cell its own copy of the definition with its own
offsets, so the four ring stages draw independently, and a device with m=K
is split into K single devices with a draw each. By hand, the bench takes
its cells in the order that the sign-off tool writes them, so a seed gives
the same draws in both. The bench picks the band and vctrl for 5 GHz
without mismatch, then finds the periodic state in which every AC-coupled
gate sits at its self-biased level, by secant steps on the stage residual,
so that no run waits out the gates' drift of some 20 ns. Each seed starts
from that state moved by its own operating-point shift, is retuned to the
band that calibration would take, and runs until vctrl gives 5 GHz within
1 % and every gate lies within 1 mV of its level. A run after a band change
or a vctrl step of more than 2 % is a probe of 2 cycles, which only guides
the next run, and a run that only moves the gates settles for one cycle. The
duty is then taken over 5 whole cycles at the bump, with the 20 to 80 %
edges. A ring that stops in the seed's first run gets one short run from its
own operating point with a 0.1 V kick before it is counted as stopped. A seed whose ring does
not oscillate is counted in `stopped_seeds`, one that does not settle in 8
runs in `unsettled_seeds`, and either makes the bench fail. At the band
and vctrl where each seed settled, the bench then runs the ring start
measurement without its kick (`benches/ring_start.py`, below), and it prints
the least balance, stage gain and start margin over the seeds. After a
seed has run on two bands, its retune takes the seed's own band power from
those runs, because under mismatch a band step can be twice the matched
ring's. `make duty-plot`
draws the duty over the seeds from the bench logs of a sign-off run.

The bench then checks that the band each seed keeps for 5 GHz speeds up
as vctrl rises over the whole control window, which the loop needs to lock
on that die. A seed that settled keeps its band, and the band is held at
vmid - 0.13 V and vmid + 0.13 V, each level from its own operating point
with the ring kicked. For a seed that did not settle, the bands around the
one it ended on are held at vmid until 5 GHz is bracketed, and the nearest
is held at the two ends and at vmid. A hold settles for 5 cycles and is
measured over two spans of at least 2 whole cycles, which must agree within
0.1 %, or it runs again two and three times as long. The bench prints the
least Kvco/f between neighbouring levels over the seeds
(`seed_gain_min_per_v`, row `seed_gain_low`), and no figure if any seed's
gain could not be measured.

![Duty over the mismatch seeds](doc/plots/duty.png)

### Doubled wire loads

On ASAP7 nothing analog is drawn, so the layout step of this IP doubles every
wire load. `make wire2x-signoff` ran every row of the sign-off on netlists
with 0.30 fF on every net (`WIRE2X_FLAGS="--only spec -j 6"`, commit
9b986af, before the four gate loads on the PFD samplers' stack nodes were
added and before every device carried junction areas), and `make wire-table` wrote `doc/wire_load.md`, which gives every
row at each corner at 0.15 and 0.30 fF against the CI run of 3aa1a3d, with
its margin. Every row that that CI run meets is also met at 0.30 fF. The
PFD with the added loads was run at 0.30 fF in the pfd_window bench only
(57.65, 75.03 and 47.05 ps, no lead or lag errors).
The PFD's reset delay, which left its window at ss before the reset line was
rebuilt, reads 57.7, 75.0 and 47.1 ps. In that run the model bench at ff ran
past its 25 minute time-out, so its rows read "not measured" in the table. A
run of that bench alone on the same netlists (`signoff sim ... model --corner
ff -D cells=build/wire2x/cells`) gave 2.26 ps of jitter, 6.66 to 7.49 MHz,
1.25 dB and 2.06 us, all met, in 1873 s of CPU against 935 s at 0.15 fF.

## Getting started

The machine needs ngspice 45 with OSDI, xschem, the ASAP7 PDK under
`$PDK_ROOT` (`/opt/pdk` by default), GNU make and Python 3.11. The logic bench also needs Icarus Verilog 13 with
ngspice's d_cosim bridge (`ivlng.so` and `ivlng.vpi` in
`/usr/local/lib/ngspice`), OpenVAF, and yosys with read_slang. The sign-off
tool `signoff` must be on the path: the project needs it and does not ship
it, and only its SIGNOFF PASS is a sign-off.

Run the typical closed-loop lock, which builds the netlists, locks the
transistor PLL at tt and N = 16, and writes `doc/plots/lock_tt.png`:

```
make lock
```

Run the tests:

```
make test
```

Both commands install the Python packages of `requirements.txt` first.

## Sign-off

`signoff run signoff/pll.toml` runs every bench of the configuration at the
three corners and judges each figure against the locked limits in
`signoff/pll.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failing item is on the pending
list. `.ci/run` installs what it needs, builds, runs the tests and the
sign-off, and prints the pending list.

### Cost of CI

`.ci/run` on a clean clone of commit 961ccb1, on this machine (8 cores, an
empty HOME), took 105.0 minutes and 431.5 core-minutes in all. For its first
half hour the crossings run and two bench runs shared the machine. It ended
SIGNOFF FAIL: 45 of 47 spec items passed, and of the two others
`ring_balance` was a pending row and `seed_gain_low` was not, a row that
is pending since. All 4 faults were caught. The spec stage took 88.5 minutes
and the fault reruns 16.0 minutes after it. Each bench prints its own CPU
seconds (`cpu_s`), and `.ci/run` prints their sum and the run's total.

| Job | Runs | CPU (core-minutes) |
|---|---|---|
| duty bench, ring start and held ends of each seed's band included | tt, ss, ff | 212.7 |
| loop bench | tt, ss and ff at 4 ps | 77.7 |
| fault reruns | | 41.5 |
| model bench | tt, ss, ff | 26.6 |
| pump bench | tt, ss, ff | 23.8 |
| vco bench | tt, ss, ff | 20.4 |
| flow bench | once | 7.7 |
| bias_start, calsw_clamp, divider, pfd_window, logic, pump_dc and outbuf_duty benches | | 19.7 |
| Sum of the benches' `cpu_s` | | 430.1 |

The duty bench sets the length of the spec stage (4612 s at ff). Its held
ends of each seed's kept band take about 2400 s a corner, and its mismatch
deck grew by the split offset-setting devices of the oscillator. The run is
over the architecture's 200 core-minutes and 45 minutes (`ci_budget` in
`signoff/pending`).

While you work on one block, run one bench at one corner:

```
signoff sim signoff/pll.toml loop --corner tt
```

### Crossings

The CI corners pair each process with one end of the supply, temperature and
passive ranges. `make crossings` runs each block's shortest bench and the
model bench and the lock sweep once at each of five crossings of those
ranges, outside CI, with `signoff run benches/crossings.toml -j 2`, and writes
`doc/crossings.md` from the report that it leaves in
`build/signoff/crossings/`. Each row of those benches is judged by signoff at
each crossing as a row of its own. The run that wrote the committed page
(commit a798b1a, run with `-j 4` beside other jobs) ran the lock sweep at
ff_rc_high and ff_hot_high only, and took about 3 hours and 319
core-minutes, most of it in the lock sweep's transistor runs. The lock sweep
takes about 3 hours of CPU a crossing (five runs of about 2000 s each), so
the whole run at all five takes about 15 core-hours. Its misses are listed as
the row `crossings_core` in `signoff/pending`.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 0.665 V | -40 C | +20 % |
| ff_hot | ff | 0.665 V | 125 C | -20 % |
| ss_rc_low | ss | 0.665 V | 125 C | -20 % |
| ff_rc_high | ff | 0.735 V | -40 C | +20 % |
| ff_hot_high | ff | 0.735 V | 125 C | -20 % |

`benches/crossings.toml` is generated by `scripts/crossings_config.py` from
`signoff/pll.toml` and the limits that it includes, and lies outside
`signoff/` so that CI does not run it. The list `BENCHES` in that script names
the benches. After you change it or a row of those benches, run
`python3 scripts/crossings_config.py`, since `make test` fails while the
configuration is stale.

### Lock at every N

`benches/lock_sweep.py` checks that the PLL locks at N = 12, 14, 16, 18 and
20 on the corner's own oscillator, once with the controller and once on
transistors. It starts from the vco bench's band table, which gives every
band's frequency at vmid - 0.13, - 0.06, 0, + 0.06 and + 0.13 V, each level
held from its own operating point. The table is written to `table.txt` in
the run folder.

The controller run closes the RTL, unchanged, around a Verilog-A oscillator
that the bench generates from the table (`logic/fitted_oscillator.va`). Each
band is linear between its points and held at vmid +-0.13 V, and vihalf
halves the control offset. The deck is the logic bench's `loop.cir` with the
corner's pump current, measured at vmid on the bias and pump cells, and the
corner's own R, C1 and C2, unscaled. The sequence `lock_sweep` in
`benches/logic/cosim_top.sv` makes a cold start at N = 16 and then writes
each other N. For each N it waits up to 2000 cycles for locked or cal_fail,
which covers one lock timeout and its recalibration. A case locks when
locked is set and held for 250 cycles with cal_fail low.

The transistor run is the loop bench's whole deck at each N, on the band
nearest N x 250 MHz at vmid in the table. The closest-band step counts to
2.5 % of frequency, so the controller can keep the band next to it, and the
bench then prints both. vctrl and vc1 start at vmid, the divider is
released at 7 ns on a reference edge, and the run lasts 300 ns. It locks when,
over the last 40 ns, the mean fb period is within 0.2 % of 4.00 ns, vctrl
stays inside vmid +-0.13 V, and the mean of vctrl over the last reference
cycle is within 2 mV of its mean over the first. At the plan's Kvco/f of
1.0 /V, 2 mV is 0.2 % of frequency, so a larger move is a loop that is still
slewing. A loop released a calibration residual of a few percent away ends
its fast response within about 150 ns, and its frequency error then falls
with the R C1 time constant (190 to 350 ns over the corners), so a run that
is not yet within 0.2 % also counts as locked when it is pulling in: its
period error over the last 40 ns is under 2 % and smaller than over the
40 ns before, and vctrl stays inside the window. A loop whose band falls as
vctrl rises runs away instead. Two runs go at a time, and each takes 30 to
45 minutes of CPU at a 4 ps step. A run that stops on 'timestep too small'
inside its run goes again at 2.5, 2 and then 1 ps. A deck whose operating
point fails (gmin and source stepping both fail, and the transient stops at
its first point) goes again at the same step with 1e14, 1e12 and then
1e10 Ohm from every node to ground, and the transistor run's line names the
step and the shunt that it took.

| Figure | Meaning |
|---|---|
| `logic_band_nN`, `logic_locked_nN`, `logic_cal_fail_nN` | band kept, lock held (1 or 0) and cal_fail of the controller run at N |
| `logic_unlocked_n` | N values without lock in the controller run |
| `loop_band_nN`, `loop_pulling_in_nN`, `loop_locked_nN` | band, pull-in and lock of the transistor run at N |
| `loop_vctrl_offset_v_nN`, `loop_vctrl_drift_mv_nN` | vctrl - vmid over the last reference cycle, and its move over the last 40 ns |
| `loop_fb_period_ns_nN`, `loop_fb_period_before_ns_nN` | mean fb period over the last 40 ns, and over the 40 ns before them |
| `loop_unlocked_n` | N values without lock in the transistor run |

Under signoff the bench runs at the configuration's corner. By hand, give a
CI corner or a crossing by its values, and the bench writes the header as
`benches/spicerun.py` does:

```
python3 benches/lock_sweep.py --corner tt
python3 benches/lock_sweep.py --process ff --vdd 0.735 --temp -40 --res-scale 1.2 --cap-scale 1.2
```

`--only logic` or `--only loop` runs one part, `--ratios` limits the
transistor runs to some N, and `--table` reads a table that an earlier run
wrote. `--band` with one N in `--ratios` runs that N on a given band
without a table.

### Ring start

`benches/ring_start.py` shows how far the ring is from stopping under
mismatch, for the matched ring and for each of the duty bench's 20 seeds
(20 mV of delvtrand on every device). The duty bench measures every seed so
at the band and vctrl where that seed runs at 5 GHz, and its figures are the
rows ring_start_margin, ring_balance and ring_stopped_seeds. Run alone, the
bench takes the duty bench's matched 5 GHz point for every seed, or the band
given with `--band` and vctrl at vmid, and adds a kicked run of each seed:

```
make ring-start CORNER=tt
```

For each seed the bench finds the operating point of the closed ring, which
has exactly one DC point because the ring inverts. The balance of a stage is
vdd less the mean of its two outputs there. The ring is then opened for AC
at the first stage's inputs. A 1 MH inductor in series with each input keeps
the DC loop closed, a 1 F capacitor couples a differential test source into
each input, and a load instance of the delay cell on the last stage's
outputs puts back the input load of the first stage. A 1 F capacitor holds
each bias net of the stages (vbp, vbn) for AC, because under mismatch the
ring's differential signal reaches those shared nets and would close the
ring around the opening. The .ac sweep gives the
frequency where the loop phase has turned through 180 degrees, and the
fourth root of the loop gain there is the start margin, which must exceed 1
for the ring to start. For a stage with one pole and a gain A0 at balance the
margin is A0 / sqrt(2), since each stage gives 45 degrees there. Last, the
kicked 4 ns run of `benches/ring_mismatch.py` shows whether the ring
oscillates.

The stages are the delay_cell instances of `spice/vco.spice`, taken in ring
order from the first one, and their inp, inn, outp and outn ports are found
by name in the cell netlist. A change of the cell's other ports therefore
needs no change of the bench. The opened deck does not reliably find its
operating point alone, so it starts from the closed ring's operating point
as a nodeset, and the bench fails if the two points differ by more than 1 mV.

| Figure | Meaning |
|---|---|
| `balance_min_v` | least balance of any stage over the seeds |
| `start_margin_min` | least start margin over the seeds |
| `stage_gain_balance_min` | least gain of one stage at balance at 1 MHz over the seeds |
| `f180_min_ghz`, `f180_max_ghz` | range of the 180-degree frequency over the seeds |
| `stopped_seeds` | seeds whose kicked run does not oscillate |
| `*_matched` | the same figures for the matched ring |

The bench ran alone at tt on the band-switched core (`make ring-start
CORNER=tt` at commit 41a36d2, before the bias cell went to 20 nm,
schematic, 1041 s of CPU with one seed at a time). It took band 18 at
vmid + 4.1 mV for 5 GHz. The matched ring balances 161 mV below vdd with a
start margin of 4.64 and a stage gain of 7.6 at balance. Every seed
oscillated in its kicked run (4.29 to 6.64 GHz), the least margin was 1.86
(seed 19) and the least balance 93 mV (seed 19). The seeds that balance
least run fastest at the matched point. At their own 5 GHz points in the
duty bench they carry less current, and the figures of the rows are those
of the duty bench (Results).

### Range under mismatch

`benches/vco_mismatch.py` runs the range, the band order, the pull over step
and Kvco/f of every seed of the duty bench, and for the reference band compares
the ring's frequency from its operating point with a kick and from a full-swing
start. Per seed it sweeps the ring current of every band at DC, measures the
frequency at vmid on the vco bench's curve bands, and measures the shape of
three bands inside the window, so Kvco/f is read inside each band as in the vco
bench. Every DC point is held to a count of Newton iterations and ngspice's
transient operating point is turned off, so a seed that does not converge is
listed as failed with its reason. Run it outside CI:

```
make vco-mismatch CORNER=tt
make vco-mismatch-all
```

The first target leaves its log and exit status in `build/vco_mismatch/`. The
second runs the three corners and writes `doc/vco_mismatch.md`
(`scripts/vco_mismatch_table.py`). The misses of the committed run are listed
under `vco_mismatch_range` in `signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and the nfet and pfet symbols |
| `spice/` | hand-written levels: `vco.spice`, `divider.spice`, `pll.spice` |
| `benches/` | bench scripts, the behavioural blocks of the bench loop, and the logic bench (`benches/logic/`) |
| `rtl/` | SystemVerilog controller, one module a file, with its ports, registers and sequence in `rtl/README.md` |
| `flow/` | the stock OpenROAD flow set-up of the controller on asap7, with its constraints (`flow/README.md`) |
| `model/` | the loop model (transfer functions, noise, cold start, phase step) and measurements on waveforms |
| `scripts/` | netlisting helpers, and the generators of the crossings configuration and its page |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | pytest suite, its inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review, failures, wire-load and crossing tables, plots |

`make flow` runs the controller through the stock OpenROAD flow once, as the
flow bench does in sign-off, and prints its route violations, its worst setup
and hold slack over the slow and fast corners and its power at 250 MHz.

`make cells` netlists every leaf into `build/cells/` and adds the wire load.
`make wire2x` builds the same netlists with every wire load doubled, into
`build/wire2x/cells/`. `make wire2x-signoff` runs the whole sign-off on them
(`signoff run signoff/pll.toml -D cells=build/wire2x/cells`) and keeps the
report in `build/wire2x/signoff/pll/`, apart from the normal run's
`build/signoff/pll/`. A FAIL verdict there is a result and does not stop the
target. Once both runs exist, `make wire-table` writes `doc/wire_load.md`, the
margin of every row at each corner at 0.15 and 0.30 fF
(`scripts/wire_table.py`).
