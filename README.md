# ALPCAL: self-calibrating clock PLL

ALPCAL is a charge-pump PLL for the forwarded clock of a die-to-die link. It
multiplies a 250 MHz reference by an even N from 12 to 20 and drives 3.0 to
5.0 GHz (4.0 GHz nominal) into the forwarded-clock bump, taken as 100 fF. It is
a pre-layout design on the ASAP7 predictive FinFET PDK at 0.7 V +-5 %, from
-40 to 125 C.

The oscillator is a four-stage differential ring with symmetric loads and
replica bias, fed by a V-I converter and a 5-bit binary-weighted current
multiplier that sets its band. A controller (not built yet) opens the loop,
clamps the control node to mid-rail and races a reference counter against a
feedback counter to pick the band, so the loop only has to pull out the
band's quantisation and drift and the oscillator gain stays small.

```
ref -> PFD -up/dn-> CP -> SW1 -+- vctrl -> V-I -> MULT -> ring (4 stages, replica) -+-> OUTBUF -> clk_out (bump 100 fF)
        ^            LF: R - C1, C2  |           ^ band[4:0]                          +-> DIVBUF -> /2 (TSPC) -> /D (6..10) -+
        +---------------------- fb --+--------------------------------------------------------------------------------------+
 BIAS -> CP, V-I, replica, vmid   SW2 - vmid (cal)
```

## Results

Figures are from the schematic (leaf netlists from xschem with 0.15 fF on
every net) unless marked otherwise. Each names the bench that made it. The
vco and loop figures come from `signoff run signoff/pll.toml` on this
revision, the others from the block benches run by hand at each corner. A
corner is tt (0.70 V, 25 C), ss (0.665 V, 125 C, R and C +20 %) or ff
(0.735 V, -40 C, R and C -20 %).

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Range covered by the selectable bands | 3.0 to 5.0 GHz | 2.56 to 5.57 GHz | 2.81 to 5.37 GHz | 2.47 to 5.72 GHz | vco bench, schematic |
| Pull over step, worst selectable band | 2 or more | 3.59 | 2.04 | 4.31 | vco bench, schematic |
| Band 0 and band 31 at vmid | | 2.39, 6.65 GHz | 2.98, 6.65 GHz | 2.18, 6.67 GHz | vco bench, schematic |
| alpha kappa over the selectable bands | | 0.83 to 0.90 /V | 0.41 to 0.59 /V | 1.00 to 1.05 /V | vco bench, schematic |
| Pull with vihalf at the 4 GHz band | | +-5.7 % | +-3.6 % | +-6.8 % | vco bench, schematic |
| Phase error over the last 10 of 40 cycles, N = 16, after a 100 ps step | 50 ps or less | 14.9 ps | 41.2 ps | 17.9 ps | loop bench, schematic |
| Power at 4 GHz, buffer included | 20 mW or less | 4.15 mW | 3.00 mW | 6.05 mW | loop bench, schematic |
| Preset error of the open-loop frequency | 0.03 % | 0.013 % | 0.002 % | 0.003 % | loop bench, schematic |
| Pump current up, down | 35 uA | 35.6, 35.6 uA | 28.1, 27.9 uA | 46.8, 46.8 uA | loop bench, schematic |
| Oscillator gain at the lock point | | 3.36 GHz/V | 2.03 GHz/V | 4.02 GHz/V | loop bench, schematic |
| Phase error after 2 us, fitted bench blocks | | 1.0 ps | 0.3 ps | 0.6 ps | loop bench settling run, behavioural |
| Duty at 5 GHz into 100 fF, no mismatch | 46 to 54 % under mismatch, not judged here | 50.4 % | 49.9 % | 50.7 % | benches/outbuf_duty.py, schematic, ideal ring drive |
| Rise and fall at the bump, 20 to 80 % | | 15.2, 13.9 ps | 22.5, 19.2 ps | 10.8, 10.4 ps | benches/outbuf_duty.py, schematic |
| PFD reset delay | 40 to 80 ps | 56 ps | 76 ps | 45 ps | benches/pfd_window.py, schematic |
| lead and lag wrong at 0, +-30, +-90 ps | 0 | 0 | 0 | 0 | benches/pfd_window.py, schematic |
| Pump up/down mismatch over vmid +-0.13 V | 5 % | 0.25 % | 3.7 % | 0.08 % | benches/pump_dc.py, schematic |
| Clamp of vctrl and vc1 to vmid, to 1 mV | 20 ns | 6.0 ns | 11.2 ns | 3.3 ns | benches/calsw_clamp.py, schematic |
| Divider ratio errors, N = 12 to 20 | 0 | 0 | 0 | 0 | benches/divider.py, schematic |

The loop bench bisects vctrl on the open-loop VCO with its loads, presets
vctrl and C1 to it, starts the reference 100 ps ahead of the first feedback
edge, and runs 40 reference cycles on 799 transistors. At tt the whole bench
(15 ngspice runs, 105,738 time points of the closed loop and open-loop runs)
took 2258 s of ngspice analysis on one core, about 40 minutes of wall time a
corner. The plot below is the tt run.

![Lock transient at tt](doc/plots/lock_tt.png)

![Tuning curves](doc/plots/tuning.png)

The tuning curves come from 11 measured points a corner (bands 0 to 31 in
steps of 4 at vmid, and the two ends of the range), with every other band and
control voltage interpolated on frequency against ring current.

The ring's swing and the headroom of its tail and pair at 0.665 V have not
been measured on the final sizing. No jitter figure is given yet: the model bench that estimates it from
simulated sensitivities and device noise is not built, and ngspice's devices
are silent in transient, so no transistor run shows random jitter.

### Blocks swapped one at a time

The loop was first closed on behavioural blocks at tt and then moved to
transistors a block at a time. Every run starts from its own preset with the
reference 100 ps early (`benches/loop.py --behavioural`).

| Blocks on transistors | Oscillator gain | Worst error, last 10 cycles | Error at cycle 40 |
|---|---|---|---|
| none (`benches/loop_behavioural.py`) | 3.84 GHz/V | 11.6 ps | -11.6 ps |
| PFD, pump, bias, switches, filter, buffer | 3.59 GHz/V | 11.1 ps | -11.1 ps |
| the above and the VCO | 3.37 GHz/V | 3.4 ps | -3.4 ps |
| all, the divider too | 3.36 GHz/V | 14.9 ps | -14.9 ps |

The transistor divider moved the end of the run by about 11 ps. The cause
has not been isolated. Its output edge reaches the PFD with another slope and
driver than the bench source on ref, so a static offset is the likely one,
and a longer transistor run would show whether the error stays there.
The swap runs used the same PFD netlist as the sign-off run.


Rows that are not met yet, and parts not built yet, are listed in
`signoff/pending`, which CI prints on every run.

## Getting started

The machine needs ngspice 45 with OSDI, xschem, the ASAP7 PDK under
`$PDK_ROOT` (`/opt/pdk` by default), GNU make and Python 3.11. The sign-off
tool `signoff` must be on the path: the project needs it and does not ship it.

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

While you work on one block, run one bench at one corner:

```
signoff sim signoff/pll.toml loop --corner tt
```

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and the nfet and pfet symbols |
| `spice/` | hand-written levels: `vco.spice`, `divider.spice`, `pll.spice` |
| `benches/` | bench scripts and the behavioural blocks of the bench loop |
| `model/` | measurements on waveforms |
| `scripts/` | netlisting helpers |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | pytest suite and its inputs (`tests/cases/`) |
| `doc/` | design review, failures, plots |

`make cells` netlists every leaf into `build/cells/` and adds the wire load.
`make wire2x` builds the same netlists with every wire load doubled, into
`build/wire2x/cells/`.
