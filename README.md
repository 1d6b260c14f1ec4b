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
every net) unless marked otherwise. Each names the bench that made it. A
corner is tt (0.70 V, 25 C), ss (0.665 V, 125 C, R and C +20 %) or ff
(0.735 V, -40 C, R and C -20 %).

RESULTS_TABLE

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
