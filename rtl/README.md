# PLL controller

The controller runs the PLL from the 250 MHz reference. After reset it opens
the loop, clamps the control node to mid-rail and picks the oscillator band by
racing a counter on the reference against a counter on the feedback clock. It
then closes the loop, restarts the feedback divider on a reference edge and
watches lead and lag for lock. Every module has an asynchronous active-low
reset, and there are no latches and no initial blocks, so the design goes
through yosys (`make logic-synth`) and the stock OpenROAD flow as it is.

| File | Module | Contents |
|---|---|---|
| `pll_ctrl.sv` | `pll_ctrl` | top level, reset release in each clock domain |
| `cal_fsm.sv` | `cal_fsm` | start-up, band search, closest band, loop closing, lock timeout and recalibration |
| `race_counter.sv` | `race_counter` | synchronised start and stop, and the race count of one clock domain |
| `lock_monitor.sv` | `lock_monitor` | lock count, loss of lock, stopped feedback clock |
| `ctrl_regs.sv` | `ctrl_regs` | register block |
| `sync2.sv` | `sync2` | two-flop synchroniser |
| `reset_sync.sv` | `reset_sync` | asynchronous assertion, release on the second clock edge |

## Ports

The analog pins keep the names of the `pll` subcircuit in `spice/pll.spice`.
`ref` is a SystemVerilog keyword, so the reference pin is `ref_clk` here.

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref_clk` | in | 1 | 250 MHz reference, the clock of every register but the feedback counter (`ref` of the PLL) |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `reg_addr` | in | 2 | register address |
| `reg_wdata` | in | 8 | write data |
| `reg_write` | in | 1 | write strobe, sampled on the rising edge of `ref_clk` |
| `reg_rdata` | out | 8 | read data of `reg_addr`, combinational from registers |
| `fb` | in | 1 | feedback divider output, clock of the feedback counter |
| `lead`, `lag` | in | 1 each | PFD window flags, retimed on the falling edge of ref |
| `en` | out | 1 | bias enable, high from the first cycle after reset |
| `settle` | out | 1 | pedestal filter bypass, high for the start-up after reset |
| `cal`, `calb` | out | 1 each | loop open and clamped while `cal` is high |
| `band` | out | 5 | oscillator band (`band4` to `band0`) |
| `ndiv` | out | 3 | second divider ratio, D = ndiv + 6 (`ndiv2` to `ndiv0`) |
| `icp2x` | out | 1 | doubled pump current |
| `vihalf` | out | 1 | halved V-I gain |
| `rstb` | out | 1 | feedback divider reset, active low |

Every output except `reg_rdata` comes straight from a register. During reset
`cal` is high, `calb`, `en`, `rstb` and `settle` are low and `band` is 0.

## Registers

Write a register by holding `reg_addr` and `reg_wdata` with `reg_write` high
across one rising edge of `ref_clk`.

| Address | Register | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | ctrl | [2:0] ndiv = N/2 - 6, [3] recal, [4] band_ovr_en, [5] icp2x, [6] vihalf | read and write, recal reads 0 | 0x02 (N = 16) |
| 1 | band_ovr | [4:0] band | read and write | 0 |
| 2 | status | [0] locked, [1] cal_done, [2] cal_fail, [3] cal_busy, [4] lol_sticky, [5] lock_timeout, [6] bad_write | read, write 1 to clear bits 4 to 6 | 0 |
| 3 | band | [4:0] band in use | read | 0 |

A write to ctrl with an ndiv code above 4 is refused as a whole: the register
keeps its value, nothing restarts and bad_write is set. An accepted write to
ctrl restarts calibration when it changes ndiv or sets recal. A write that only
changes icp2x, vihalf or band_ovr_en does not. While band_ovr_en is set the
band pins follow band_ovr at once, and a calibration started then skips the
search and closes the loop on that band after the start-up.

lol_sticky, lock_timeout and bad_write stay set until you write 1 to them.
An event in the same cycle as the clearing write wins. cal_fail is cleared
when a write restarts calibration.

## Calibration

| Step | Reference cycles | Action |
|---|---|---|
| Start-up | 25 | `cal` high, `rstb` low, `settle` high after reset only |
| Band search | 5 x (4 + 32 + stop) | per bit from the MSB: set it, settle, race 32 counts, clear it if fb counted more |
| Closest band | 3 x (4 + 40 + stop) | race the chosen band and both neighbours, keep the smallest error |
| Close loop | 1 | band kept, `rstb` low for one cycle |
| Lock | 32 | `cal` low, `rstb` released on a reference edge, locked after 32 good cycles |

A race raises `run`, which reaches the reference counter and the feedback
counter through equal two-flop synchronisers, one in each domain. Both
counters count the edges that see their synchronised `run` high, so the
reference counter counts exactly the race length and the feedback counter
counts the same window to one edge. The band is set four cycles before the
counting window opens. After `run` falls the controller waits until the
feedback counter reports, through a third synchroniser, that it has stopped,
and then compares its count with the reference count. This stop adds 3 to 4
cycles to each race when fb runs near the reference frequency, so a
calibration takes 350 to 362 cycles (about 1.42 us) from the release of reset
to the fall of `cal`, some 18 more than the 25 + 5 x 36 + 3 x 44 of its
steps. The wait is limited to
16 cycles. A feedback counter that never started or never stopped in that
time counts as 0, so a dead or very slow oscillator ends the calibration with
cal_fail instead of a hang.

At the ends of the band range the closest-band step races bands 0, 1 and 2,
or 29, 30 and 31, so band 0 and band 31 are always raced. When two bands
miss by the same count and both count below the reference, the higher band is
kept, because it is then the closer one. Other ties keep the lower band.

With vihalf set when calibration starts, the three races of the closest-band
step run 160 counts each (about 713 cycles in all), which cuts the counting
error from 2.5 % to 0.6 % of frequency.

### cal_fail

The pull of a band is its whole continuous range over the control window
(vmid +-0.13 V), about 25 % of its frequency with the nominal V-I gain and
12.5 % with vihalf. cal_fail is raised when the band finally kept misses the
target by more than half its pull, read from the counts of that band's own
race:

| Race | Half the pull | cal_fail when the kept band's count differs from the reference count by |
|---|---|---|
| 40 counts | 12.5 % | more than 5 |
| 160 counts (vihalf) | 6.25 % | more than 10 |

Only the kept band is judged, never a neighbour raced in the last step. The
counts are set from the nominal pull. Where the measured pull is smaller (the
slow corner), a band that misses by less than these counts can still fail to
lock, and then the lock timeout below raises cal_fail.

## Lock and loss of lock

While the loop is closed, a cycle is good when lead and lag are both low and
a bit toggled by every feedback edge, sampled on the falling edge of ref, has
changed since the cycle before. locked is set after 32 consecutive good
cycles. A held lock is lost after four consecutive cycles with lead or lag
high, or four consecutive cycles in which the toggle bit has not changed,
which is a feedback clock stopped high or low. The loss sets lol_sticky and
clears locked. With fb stopped, lol_sticky reads 1 four reference cycles
after the first missing feedback edge.

| Event | Action |
|---|---|
| no lock 500 cycles after the loop closes | lock_timeout set, calibration runs again |
| a second timeout without a lock between | cal_fail set, the loop stays closed and no further calibration starts until the loop locks or a write restarts it |
| lock lost and not regained within 64 cycles | calibration runs again |

## Clock domains

The feedback counter, its synchroniser and the toggle bit are clocked by
`fb`, everything else by `ref_clk`. These signals cross, and each must be
declared asynchronous in timing:

| From | To | Signal | Crossing |
|---|---|---|---|
| `ref_clk` | `fb` | `run` | two-flop synchroniser |
| `fb` | `ref_clk` | feedback counter running | two-flop synchroniser |
| `fb` | `ref_clk` | feedback count, 10 bits | read only after the counter has stopped |
| `fb` | `ref_clk` | toggle bit | one falling-edge flop, read half a cycle later |
| `ref_clk` | `fb` | reset | `reset_sync` in the `fb` domain |

The falling-edge flop of the toggle bit has half a reference cycle (2 ns) to
settle. lead and lag change on the falling edge of ref and are read on the
rising edge, which is a half-cycle path.

## Verification

`benches/logic.py` is the logic bench (`signoff sim signoff/pll.toml logic`).
It compiles the controller with Icarus, runs the sequences below and prints
failures, unknown_outputs, worst_residual_pct and cpu_s. Every figure below is
from a behavioural loop, not from transistors.

| Run | Loop | Cases |
|---|---|---|
| sequence | Icarus, fb from a behavioural clock | reset values, refused ndiv codes, restarts, override, fb stopped, cal_fail at the count limits, no lock, dead oscillator |
| reset | Icarus, random inputs with a fixed seed before, during and after reset | output bits still unknown after reset |
| main | d_cosim | power-up at N = 16, ndiv 5 to 7 refused, retune to N = 12 and 20, relock after a kick of the control node, fb stopped high and low, lock on an override band |
| unreachable | d_cosim | band 31 30 % below the target, cal_fail must rise |
| end_band_12, end_band_20 | d_cosim | target 7 % outside band 0 at N = 12 and band 31 at N = 20, cal_fail stays low and the loop locks |
| no_lock | d_cosim, pump off | one lock timeout, one recalibration, then cal_fail |
| vihalf | d_cosim, fast-corner gain (alpha 0.85) | target midway between bands 0 and 1 |
| sweep | d_cosim | eight targets at N = 12, 16 and 20, residual held to 7.5 % |

The d_cosim runs close the loop in ngspice around the controller: a Verilog-A
oscillator of 32 bands, f = f0 ((8 + band)/8 (1 + kappa (vctrl - vmid)))^alpha
with kappa 1.2 (0.6 with vihalf) and alpha 0.8, and vctrl - vmid limited to
the control window of +-0.13 V. XSPICE dividers by 2 and by D with `rstb`,
an XSPICE PFD with lead and lag, and a behavioural pump that rolls off 0.2 V
from each rail close the loop. The filter has C1 and C2 cut by 4 and R doubled from the PLL's values,
which keeps the damping and halves the acquisition time.

## Results

Every figure below comes from one run of the logic bench,
`signoff sim signoff/pll.toml logic --corner tt`, on the behavioural loop
above. None is from transistors.

| Figure | Limit | Result |
|---|---|---|
| failures (118 checks of the sequence bench and the 14 co-simulation runs, 9 residual limits) | 0 | 0 |
| unknown_outputs after reset | 0 | 0 |
| worst_residual_pct over the 8 targets of the sweep | 7.5 | 4.70 (band 0 and 1 midway, N = 12 and 16) |
| residual with vihalf, target midway between bands 0 and 1, alpha 0.85 | 5.89 | 5.00 |
| release of reset to the fall of cal | | 349 to 362 cycles, 711 with vihalf |
| cal_done to locked (power-up, N = 12, N = 20, end bands, vihalf) | 500 | 79 to 123 cycles |
| fb stopped high or low to lol_sticky, counted from the first missing edge | 4 | 4 cycles |
| lock after a kick of the control node or a stopped fb | | 47 cycles without recalibration, about 520 with one |
| lock timeout and second timeout after cal_done (pump off) | 500 | 498, 497 cycles (read through the register port) |
| cpu_s of the whole bench | 300 (budget) | 159.5 |

The unreachable case keeps band 31, 30 % below the target, with cal_fail
set. The end-band cases keep band 0 at N = 12 (7.0 % above the target) and
band 31 at N = 20 (7.0 % below), with cal_fail low, and lock.
