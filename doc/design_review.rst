Design review
=============

The plan of the PLL was reviewed before any circuit was drawn, and the plan was
changed for each fault that a reviewer could show with a worked case. A second
reading of the revised plan found four more cases (C1 to C4). The first loop
on transistors was then reviewed (L1 to L10), and the plan revised after it
was read once more (P1 to P5). Each table keeps the finding with its
severity, the fix, and the test or run that covers it in this repository.
Where the part is not built yet, the row names the bench that will cover it
and the entry of ``signoff/pending`` that keeps it open.

A figure from a block bench comes from ``signoff sim signoff/pll.toml BENCH
--corner CORNER`` on the schematic of this revision, which runs the same
command that ``signoff run`` runs.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The first loop (20 uA, 7 kOhm, 33 pF, C2 = C1/20) reached 11 to 12 MHz
       of bandwidth at 1.5 times the nominal loop gain.
     - blocks bandwidth_high
     - Loop sized from the -3 dB bandwidth with C2: 35 uA, 3.45 kOhm, 70 pF,
       C2 = C1/30.
     - ``xschem/loopfilt.sch`` and ``xschem/cpump.sch`` carry these values.
       ``benches/loop_behavioural.py`` closes the loop on them at tt and
       prints the linear-model bandwidth and peaking at RC 0.64, 1 and 1.44.
       ``benches/vco.py`` prints alpha kappa over the selectable bands:
       0.83 to 0.90 at tt, 0.41 to 0.59 at ss and 1.00 to 1.05 at ff, a
       spread of 2.6 to 1 over corners against the 2 to 1 of the plan
       (``loop_gain_spread``). The model rows stay open (``pll:spec:bandwidth_low``,
       ``pll:spec:bandwidth_high``, ``pll:spec:peaking``).
   * - R2
     - A 40-cycle transistor run ends inside the slow R C1 tail, and a preset
       1 to 2 mV off adds 20 to 45 ps.
     - risks lock
     - Preset found by a secant search on the same VCO subcircuit to 0.03 % of
       N fref, .ic on vctrl and C1, a 100 ps step, a settling run on
       behavioural blocks.
     - ``benches/loop.py`` prints the preset error, the phase error of each of
       the 40 cycles and lock_error_ps over the last ten (row lock_typical).
       The model start from the same offset comes with the model
       (``pll:spec:agreement``).
   * - R3
     - The race biased the search by one to three counts, and a wrong high
       bit could not be undone.
     - risks lock_time
     - Equal synchronised start and stop, decision on the fb count at the
       reference count, last step over the band and both neighbours.
     - ``rtl/race_counter.sv`` and ``rtl/cal_fsm.sv``. The logic bench
       sweeps eight targets at N = 12, 16 and 20 through d_cosim: worst
       residual 4.70 % against 7.5 %.
   * - R4
     - Acquisition follows the slow pole, so cold start at ss took 2.6 to
       2.9 us against its budget.
     - risks lock_time
     - Acquisition budgeted at 1.15 us at ss, calibration shortened, 2.5 us
       in all.
     - The model bench counts the calibration as the controller runs it,
       with up to four cycles a race for the feedback counter's stop (370
       cycles), then acquisition from the worst residual and the lock count
       (row ``lock_time``).
   * - R5
     - cal_fail judged at vmid gave false failures at the ends of the range.
     - false failure
     - End bands raced in the last step, cal_fail on a miss of more than half
       the pull or a second lock timeout. See C3 for the remaining fault.
     - Logic bench: end bands at N = 12 and N = 20 (band 0 and band 31,
       7 % outside, cal_fail low, locked) and an oscillator that cannot
       reach the target (cal_fail high).
   * - R6
     - lead and lag read up and dn after the reset pulse had cleared them, so
       both were set at zero phase error.
     - blocks lock indication
     - lead and lag from the order of the ref and fb edges, each sampled
       60 ps late and retimed on the falling edge of ref.
     - ``benches/pfd_window.py`` (rows ``pfd_lead_lag``,
       ``pfd_reset_delay_min`` and ``pfd_reset_delay_max``) prints lead and
       lag at 0, +-30 and +-90 ps. Both are low at 0 and +-30 ps, only lead
       is set with ref 90 ps early, and only lag with fb 90 ps early, at tt,
       ss and ff, with the wire load as netlisted and doubled. The reset
       delay is 54.9 ps at tt, 70.3 ps at ss and 45.5 ps at ff.
   * - R7
     - A plain converter pair gave 3 to 3.7 % sigma of duty at 5 GHz.
     - blocks duty
     - Ring outputs AC-coupled into self-biased inverters.
     - ``benches/outbuf_duty.py`` (rows ``outbuf_duty_low`` and
       ``outbuf_duty_high``) prints the duty at 5 GHz without mismatch:
       50.41 % at tt, 49.87 % at ss and 50.67 % at ff. The 20-seed duty
       bench is not built yet (``pll:spec:duty_low``, ``pll:spec:duty_high``).
   * - R8
     - The V-I and multiplier input branches at 0.35 mA gave 2.9 to 3.6 ps of
       jitter on their own.
     - blocks jitter
     - Branches sized for 8kT gamma/(I Veff) under 2e-16 /Hz in all, the
       pedestal filtered below 100 kHz.
     - ``benches/vco.py`` prints the rule's figure from operating points
       (row ``vco_branch_noise``): 1.28e-16, 1.79e-16 and 0.88e-16 /Hz at
       tt, ss and ff on the new core. The pedestal filter is not below
       100 kHz (``vco_chain_noise``). The jitter shares come from the model
       bench (``pll:spec:jitter``).
   * - R9
     - The filter resistor's noise goes as Kvco/Icp, 1.0 ps at 20 uA.
     - degrades jitter
     - Icp raised to 35 uA.
     - ``benches/pump_dc.py`` prints the pump current, 35.2 uA up and down at
       tt from a 10 uA reference. Jitter shares come with the model
       (``pll:spec:jitter``).
   * - R10
     - With vihalf the pull is +-6 %, and a loop that loses lock after a good
       search had no timeout.
     - wrong logic state
     - A 500-cycle lock timeout recalibrates once, and the vihalf pull is
       stated in the datasheet.
     - ``benches/vco.py`` prints the pull with vihalf. Logic bench case
       no_lock (pump off): lock_timeout, one recalibration, then cal_fail and
       no third calibration.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The pedestal reference is filtered below 100 kHz, a time constant of
       at least 1.6 us, while start-up allows 0.1 us. The band search would
       run on a pedestal still rising from a few percent of its value, keep
       every bit, and end near band 31.
     - blocks lock_time
     - A switch bypasses the filter resistor while settle is high during
       start-up. The controller releases settle before the first race.
     - ``benches/bias_start.py`` (rows ``bias_start`` and
       ``bias_pedestal_settle``) starts the bias from a supply ramp at each
       corner. With settle high, iped settles within 1 % in 39 ns at tt,
       62 ns at ss and 25 ns at ff, and steps by less than 0.05 % when settle
       falls. With settle held low, iped has reached only 0.07 %, 2.1 % and
       0.003 % of its value when the search would start at 100 ns. The
       controller holds settle for its 25 start-up cycles.
   * - C2
     - When the ring or divider stops with fb high, lead stays low and lag
       holds its last value, so locked stays high with no output clock.
     - wrong logic state
     - A bit toggled by fb and sampled on the falling edge of ref, unchanged
       for four cycles, declares loss of lock. The logic bench stops fb high
       and low.
     - Logic bench case main: with fb stopped high and low, lol_sticky is
       set four cycles after the first missing edge, then the loop relocks.
   * - C3
     - At N = 12 on a part whose band 0 runs at 2.58 GHz, the search ends at
       band 1 and the last step keeps band 2, 2.8 % from target. Band 0,
       raced only as a neighbour, misses by 14 %, more than half its pull,
       and raises cal_fail on a good calibration.
     - false failure
     - cal_fail judges only the band finally kept.
     - Sequence bench case kept_near (a neighbour misses by 9 counts, the
       kept band by 4, cal_fail low) and the logic bench's end_band_12.
   * - C4
     - The calibration residual is half a step at band 0 (6.25 % of
       current, 5 % of frequency) plus one count in 40 (2.5 %), 7.5 % in
       all, not 4 %. With vihalf the pull is about 6 %, so a band 0 that
       needs 6.8 % cannot lock.
     - blocks lock with vihalf
     - With vihalf set, the last race runs 160 counts, which leaves about
       5.6 %. The datasheet restates the drift allowance.
     - The controller runs 160-count races with vihalf, and the logic bench
       keeps the residual at 5.00 %. ``benches/vco.py`` prints the pull with
       vihalf on the new core: +-7.5 % at tt, +-6.2 % at ss and +-7.0 % at ff
       at the 4 GHz band. The datasheet is not written yet
       (``review_residual_vihalf``).

Findings on the first loop
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At ss the multiplier's PMOS input diode leaves 0.25 to 0.30 V on the
       V-I output node, which puts the V-I sink mirror and its cascodes, the
       pedestal sink, the multiplier's output cascode and the replica
       amplifier in triode. alpha kappa over vmid +-0.13 V runs from 0.24 /V
       (ss) to 1.26 /V (ff), 5.3 to 1, where the vco bench near vmid printed
       2.6 to 1.
     - blocks bandwidth_low, risks lock at ss
     - Rework the oscillator's current path so that every source and
       cascode of the V-I converter, multiplier, replica and ring stays 50 mV
       above its vdssat at 0.665 V and 125 C over the whole window and every
       selectable band, with alpha kappa within 2 to 1.
     - The current path was rebuilt (see the review of the core below). The
       vco bench prints alpha, kappa and Kvco/f at three points of the window
       on every selectable band and a headroom table by nets. Its sign-off
       sims on the filtered core give a least headroom of 113, 52 and 146 mV
       and Kvco/f of 0.99 to 1.31, 0.75 to 1.25 and 0.94 to 1.19 /V (tt, ss,
       ff; rows ``vco_headroom``, ``vco_gain_low``, ``vco_gain_high``).
   * - L2
     - The ring swings 0.13 to 0.18 V at ss, 0.23 V at tt and 0.27 V at ff
       against 0.3 V, because the PMOS load sits just above threshold at ss,
       and its gate-capacitor load depends on the swing level.
     - degrades jitter and gain spread
     - Set the swing to about 0.3 V at ss from a resistor-defined reference,
       and load the ring with a capacitor that does not depend on voltage.
     - The swing is set by a divider of vdd (0.55 vdd) through the replica,
       and each output carries an ideal 47 fF times cap_scale. The vco bench
       prints the swing: 0.27 to 0.34 V at tt, 0.218 to 0.263 V at ss and
       0.34 to 0.39 V at ff over the selectable bands, so the ss row
       ``ring_swing_low`` is unmet and listed.
   * - L3
     - The loop bench released the divider 0.6 ns after an unbalanced start
       of the ring, so the first feedback periods ran 0.5, 0.8 and 0.3 % slow
       (tt, ss, ff) and the phase error grew from 100 ps to 121, 139 and
       113 ps before the loop acted.
     - blocks agreement
     - Let the ring settle with the divider in reset, then release it and
       place the reference 100 ps ahead of the first whole feedback period.
     - The loop bench holds the divider in reset for 7 ns and prints
       ``ring_settle_ns`` (1.17, 1.18 and 0.15 ns at tt, ss and ff on the
       filtered core) and the first four feedback periods. What is left comes
       from the divider's own start (``doc/failures.md``), and the model
       is given the mean closed-loop error. Agreement 5.4, 8.5 and 3.3 %
       (row ``agreement``).
   * - L4
     - The open-loop preset on 4 ns windows to 0.03 % misses a closed-loop
       frequency error of about -0.065 % at ss, worth about 37 of the 41 ps
       over the last ten cycles.
     - risks lock at ss, agreement
     - Preset on a later and longer window with the pump idle, by secant
       steps to about 0.01 % (P4), and give the model the closed-loop
       frequency error measured from the feedback periods.
     - The loop bench presets on the whole deck with the pump idle in
       three runs (-0.0014, 0.0000 and -0.0004 % at tt, ss and ff) and
       prints the closed-loop frequency error from the feedback periods
       (+0.0006, -0.0014 and +0.0107 %), which the model takes.
   * - L5
     - The lock error over the last ten of 40 cycles is the undershoot of
       the pole-zero doublet, not a static offset, which is only -2 to
       -4.5 ps for the PFD, pump and divider together. The statement that
       the transistor divider adds an 11 ps static error has no support.
     - wrong statement in the docs
     - Take the static offset from the PFD and pump bench and correct the
       text.
     - The README's statement was removed. In the loop bench the error
       over the last ten cycles is 15.3, 16.7 and 17.8 ps (tt, ss, ff) and
       the model, started from the same cycle-0 error, follows it within
       5.4, 8.5 and 3.3 % of the step. The pump bench (PFD and pump in lock)
       is not built yet and will print the static offset at each corner
       (``pll:spec:spur``).
   * - L6
     - The calibration clamp's Nk1 and Nk2 drew 3.8 mA at tt (2.9 at ss, 5.3
       at ff) for the whole calibration, and Nt1 and Nt2 dragged vmid, a
       20 kOhm source, onto vc1. With 20 mV of offset on Nk1, C1 kept 7.4 mV
       at release, about 0.6 % of frequency.
     - degrades calibration residual
     - An RC delay in the cell ends the fast clamp 21, 31 and 13 ns after
       cal rises (tt, ss, ff), so it takes 80, 92 and 70 pC a calibration.
       The replica reaches vc1 through an isolation gate that opens before
       the replica stops, and each replica switch is four repeated
       instances. The bench judges against the idle vmid. With mismatch the
       divider copy still left C1 about 11 mV off, so the divider now only
       slews C1 for 7.8, 11.6 and 4.9 ns, and a loop that stores its own
       offsets drives vc1 onto the live bias vmid until 21, 31 and 13 ns,
       after which a small tie holds it (review of the clamp below).
     - ``benches/calsw_clamp.py`` (rows ``clamp_vctrl`` and ``clamp_vc1``)
       with mismatch seed 1 on the cell: 9.3, 15.4 and 5.7 ns for vctrl and
       9.0, 14.8 and 5.9 ns for vc1 (tt, ss, ff), against 20 ns. Run by
       hand without mismatch, 9.2, 15.5 and 5.6 ns.
   * - L7
     - The pump's dummy-node follower had a 10 uA tail and could not source
       the 28 to 47 uA imbalance, so at a 94 ps error the charge fell 12 %,
       9.5 % and 19 % short (tt, ss, ff).
     - degrades acquisition and agreement
     - Follower tail of 60 uA, with a second 60 uA on icp2x, and a 200 fF
       hold on the dummy node.
     - ``benches/pump_dc.py`` (rows ``pump_charge_large_*``) drives the pump
       with PFD-like pulses. At 94 ps it delivers 99.0, 99.3 and 98.6 % of
       the DC current per ps (tt, ss, ff), and 98.9, 99.4 and 97.8 % with
       icp2x. At 10 ps it delivers 100.4 to 100.7 %.
   * - L8
     - The range rows and pull_over_step map operating-point currents
       through a curve fitted to 11 transient points. At ss pull_over_step
       is 2.035 against 2.0, a 1.8 % margin on points never simulated in
       transient.
     - sign-off figure not simulated
     - Simulate the ends of the worst band in transient and print the
       interpolation error beside each figure.
     - The vco bench simulates in transient the points that set
       cover_low, cover_high and pull_over_step and prints the interpolation
       error beside each: at most 0.24 % at the three corners on the new
       core.
   * - L9
     - The loop bench took about 38 minutes a corner, and CI 39 to 52
       minutes on 8 cores. On a 2-core machine, within CI's 120 minutes,
       the whole specification would not land.
     - blocks landing on a 2-core machine
     - Hold CI to about 200 core-minutes, faults included, with the loop
       bench near 20 minutes a corner (P4, P5).
     - Every bench prints ``cpu_s``. The six block benches take 270 s of
       CPU at tt, 261 s at ss and 238 s at ff between them. The loop bench
       takes 1656, 1474 and 2754 s on 974 transistors (tt, ss, ff) in the CI
       run, with every core busy, where
       ff restarts at 2 ps after 'timestep too small'. In the CI run of
       8cd755f it took 1123, 1038 and 1117 s at 4 ps on 1724 transistors.
   * - L10
     - Seven README figures and the C1 and R6 figures came from block
       benches run by hand with no log, three benches exited 0 when their
       own criteria failed, failures.md quoted 20-seed figures that no bench
       made, and spicerun's pattern for a failed measure never matched.
     - records a figure that no run makes
     - Each block bench is a command bench of ``signoff/pll.toml`` with the
       project's rows, exits non-zero when its criterion fails, and shares
       its deck writing and failure checks in ``benches/spicerun.py``.
     - The rows named above for pfd_window, divider, calsw_clamp,
       bias_start, pump_dc and outbuf_duty. ``tests/test_block_benches.py``
       and ``tests/test_bench_measures.py`` test each bench function with a
       known answer.

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A cascoded NMOS sink under the multiplier's PMOS diode, each at
       0.2 V of overdrive and 50 mV above vdssat, needs 0.77 to 0.91 V at
       ss, so L1's headroom rule cannot close on that stack.
     - blocks L1's fix
     - Run the branches at 0.1 V and 3.6 mA, or change the current path so
       that no PMOS diode stacks on a cascoded sink. Power budget 12 mW.
     - No PMOS diode stacks on a cascoded sink in the new core: every sink
       at the V-I output is one device. The vco bench's headroom table gives
       52 mV least at ss. The loop bench at tt measured 5.23 mW for the
       whole PLL on the new core.
   * - P2
     - A 2 to 1 spread from 0.55 to 1.1 times the nominal gain passes a
       spread test but gives 3.4 MHz at ss.
     - blocks bandwidth_low
     - Hold Kvco/f between 0.67 and 1.33 /V at every point of the window,
       every selectable band and every corner.
     - The vco bench's Kvco/f rows (0.74 to 1.31 /V over the corners) and
       the model bench, which gave 7.24 to 7.70 MHz at tt and 5.34 to
       6.67 MHz at ss on the new core before its noise step stopped (see
       ``doc/failures.md``).
   * - P3
     - With vihalf the residual is 5.1 to 5.8 % and the pull 5.6 to 6.5 %,
       so only 0.5 to 0.7 % is left for drift near band 0, which the clamp's
       offset (L6) can use up. A target midway between bands 0 and 1 at ff
       can time out twice and raise cal_fail.
     - false failure with a trim set
     - The datasheet states the drift allowance by band, and the logic
       bench runs vihalf at a target midway between bands 0 and 1.
     - The logic bench runs vihalf at a target midway between bands 0 and 1
       (alpha 0.85): residual 5.00 % against 5.89 %, cal_fail low, locked.
       The datasheet is not written yet (``review_residual_vihalf``). The
       clamp's share comes from ``benches/calsw_clamp.py`` (L6).
   * - P4
     - A preset to 0.005 % by bisection takes about 13 runs, which with the
       40 cycles puts the loop bench at 25 minutes a corner or more.
     - blocks the CI budget
     - Preset to 0.01 % by secant steps from the measured Kvco in three
       runs, with the loop bench held to 20 minutes a corner.
     - Three preset runs at every corner, within 0.0014 %. The bench
       prints ``preset_runs`` and ``preset_error_pct``.
   * - P5
     - The bench budgets sum to 150 core-minutes, and the faults, which
       rerun their rows at every corner, add 50 to 80.
     - blocks landing on a 2-core machine
     - About 200 core-minutes in all, each fault aimed at the shortest
       bench that shows it.
     - ``.ci/run`` prints the sum of the benches' ``cpu_s`` and the run's
       total. The CI run of this revision took 202.9 core-minutes in 64.7
       minutes on 8 cores: the loop bench 98.1, the model bench 33.2, the
       two faults 38.8 and the vco bench 15.8 (README, Cost of CI).

Review of the oscillator core
-----------------------------

The rebuilt current path of the V-I converter, multiplier, replica and delay
cell was reviewed before it was drawn, by one reviewer who had only the
specification and the changed plan. The reviewer worked from single-device
operating points at each corner, a small circuit of the V-I output, a
20,000-seed Monte Carlo of the multiplier and a loop model for jitter, so
every jitter and duty figure below is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - K1
     - Noise of a swing reference made as irep times a resistor goes straight
       into the frequency: about 1e-14 /Hz at ss, 49 times the branch rule.
     - blocks jitter
     - The swing reference is a 1.76 k and 1.44 k divider of vdd with a
       0.8 k source and 20 pF to vdd, about 1.3e-16 /Hz at ss and filtered
       above 10 MHz. A slower filter would outlast the start-up, because the
       replica has no settle pin.
     - model bench, jitter shares (``pll:spec:jitter``)
   * - K2
     - The V-I loop's amplifier at 0.6 to 2.5 uA has 45 to 78 nV/rtHz of
       input noise, which acts as noise on vctrl.
     - blocks jitter
     - The amplifier runs at 20 to 100 uA a side (59 uA at vmid, ss), about
       7 nV/rtHz at vmid.
     - model bench, jitter shares
   * - K3
     - One mismatch pair, the replica tail against the vbn diode, moves
       every band by about 30 % sigma at ss, and band 31 clears 5.0 GHz by
       only 9.7 %.
     - blocks range under mismatch
     - The vbn diode, the replica tail and the pedestal sink are eight
       instances each, so offsets are averaged, not cancelled. No mismatch
       run of the vco bench exists.
     - listed as ``vco_mismatch_range``
   * - K4
     - The branch rule leaves out the path that carries the ring current.
       Over the whole path the figure is several times the rule.
     - risks jitter
     - The vco bench prints every branch: 7.4e-16 to 7.8e-16 /Hz over the
       whole path against 1.28e-16 to 1.79e-16 for the two branches of the
       rule. The multiplier output now runs at twice the tail current. The
       pedestal filter stays near 20 ns, because vi has no settle pin.
     - ``vco_branch_noise`` row; listed as ``vco_chain_noise``
   * - K5
     - A single-fin multiplier unit varies by 25 % sigma at ff, and 72 % of
       ff seeds had a selectable band pulling less than twice its step.
     - risks range
     - Each unit is two instances, and the lowest selectable band at ff is
       band 4, which pulls 2.93 times its step without mismatch.
     - vco bench pull_over_step; listed as ``vco_mismatch_range``
   * - K6
     - With ss transistors and passives at -20 %, the sinks at the V-I
       output fall under saturation and the iped pin needs 0.50 to 0.53 V.
     - risks range and bandwidth at the crossing
     - The multiplier input is 900 fins and the pedestal diode three fins,
       so at ss the sinks keep more than 0.2 V and iped sits at 0.33 V. The
       crossing itself was not run.
     - vco bench headroom table and iped pin voltage
   * - K7
     - With 0.3 V of swing each 28 mV pair offset costs about 3 % of duty,
       about 4.2 % sigma in all at 5 GHz.
     - risks duty
     - The ring pair is four instances a side. The 20-seed duty bench is
       not built yet.
     - ``pll:spec:duty_low``, ``pll:spec:duty_high``
   * - K8
     - The plan's range table gave 2.7 GHz for cover_low at ss, put alpha
       in the pull-over-step formula and irep at 8.4 uA.
     - wrong statement
     - The measured figures replace the table: cover_low 2.50 GHz at ss,
       lowest selectable band at ff is band 4.
     - vco bench

Review of the lead and lag path
-------------------------------

The PFD's lead and lag path was rebuilt to cut the loop bench's device count
(270 to 184 transistors in the PFD). The ports, the up and down flip-flops,
the drivers, the reset NAND and its 13-stage delay did not change. The plan
was reviewed before it was drawn, by one reviewer who had only the
specification and the changed plan. The edges below were found by bisection
to 1 ps on the pfd_window deck, one cycle at a 2 ps step, on the first-loop
core. The bisection, seed and hold decks were run once for this review and
are not among the project's benches, so only the pfd_window figures are
rerun by CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - A lean lead and lag line sized for 60 ps at tt gives 77 to 82 ps at
       ss before mismatch.
     - risks the lead and lag window
     - The line is centred on the old window instead. Its edge is 53/54,
       69 and 56 ps (tt, ss, ff) against 57/58, 78 and 46/47 ps before.
     - Window edge by bisection at tt, ss and ff; ``benches/pfd_window.py``
       at the three corners with no lead or lag error.
   * - Q2
     - A four-stage line of 1-fin stages has 3 ps of edge sigma at ss under
       20 mV of mismatch.
     - risks the window at ss
     - Six stages of 2 fins.
     - Seven fixed seeds at ss gave a sampling delay sigma of 1.15 ps (lead)
       and 1.63 ps (lag) against 1.43 and 1.75 ps before. The samplers' own
       setup mismatch is not in the figure, and the seeds were not rerun
       through the bisection.
   * - Q3
     - With 1-fin stages the 0.15 fF wire is a large share of each load, so
       doubled wire loads move the edge by 17 to 20 %.
     - degrades the doubled wire-load margin
     - 2-fin stages with 20-fin gate loads.
     - Doubled wire loads move the edge by +13 % at tt (53 to 60 ps) and
       +16 % at ss (69 to 80 ps). The reset delay, which this change does
       not touch, reads 92.5 ps at ss with doubled wire loads, over its 40
       to 80 ps budget (``pfd_reset_wire2x``).
   * - Q4
     - The line's last edge is 26 to 35 ps, not 15 ps.
     - wrong statement
     - The last stage is unloaded. A loaded last stage let the sampler take
       fb early, so a heavier load gave a smaller window.
     - Window edge by bisection at tt, ss and ff.
   * - Q5
     - A hold check that stops only ref never holds the lag sampler.
     - degrades the hold check
     - Stop ref and fb in turn at both levels, at the hot corners.
     - Hold decks at ss 125 C and at ff 0.665 V 125 C, with lead and lag
       both set and clear: every held output stays within 0.03 V, and a
       copy without the lag sampler's holds fails.

Review of the calibration clamp
-------------------------------

The clamp's divider copy was cut to a short slewing pulse, and a nulling
loop (a pair and two inverters, each storing the offset of the stage before
it on a 50 fF coupling capacitor) now drives vc1 onto the live bias vmid.
The changed plan was reviewed by one reviewer who had only the specification
and the plan, after the cell had been drawn and run on the clamp bench. The
reviewer modelled the loop in small decks of its own, not the cell's
netlist. The answers come from the clamp bench on the cell.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix or answer
     - Test or run
   * - V1
     - With an NMOS-only output switch, vc1 is pulled up through a source
       follower, and an 11 mV residual below vmid takes 10.6 ns at ss and
       -40 C, so the row is met at about 22 ns.
     - blocks clamp rows if NMOS-only
     - Both switches of the output T are transmission gates (48 fins a
       side), which the reviewer's decks show settle in 3.6 to 4.8 ns.
     - calsw.sch, devices Non, Nop, Nwn and Nwp
   * - V2
     - The pair is powered at the rise of cal, so at ff its output is still
       settling when the holds open after 4.9 ns, and vc1 ends 1.5 to
       1.6 mV off at 20 ns in the reviewer's model.
     - blocks clamp_vc1 at ff in the model
     - Not seen on the cell. The clamp bench at ff (0.735 V, -40 C, R and C
       -20 %) settles in 5.7 and 5.9 ns and leaves vc1 0.075 mV off at the
       fall of cal. Powering the pair from the start of cal would remove
       the dependence on the window and was not tried.
     - ``benches/calsw_clamp.py`` at ff, seed 1 and seed 4
   * - V3
     - With R and C at +20 % at ss the divider pulse ends at 16.7 ns and a
       3-sigma residual settles after 22 ns.
     - risks clamp rows
     - The ss corner of every bench already takes R and C at +20 %, and the
       pulse figures of the plan are those of the ss run. Seeds 1 to 5 at ss
       settle in 14.8 to 17.4 ns.
     - ``benches/calsw_clamp.py`` at ss, seeds 1 to 5 (seeds 2 to 5 by hand)
   * - V4
     - The isolation gate and the keeper are at l = 40 nm, which the kit's
       rules do not allow, and the cards are extracted at 21 nm.
     - risks a drawn layout, wrong statement
     - Mended. The isolation gate is a single 20 nm device of 400 fins and
       the keeper a single 20 nm inverter, because stacked pairs there left
       decks at ff without an operating point (``doc/failures.md``). Two
       stacked kit-length devices leak about the same as one 40 nm device
       (43 pA at tt, 1.78 nA at ff and 125 C in the reviewer's decks).
     - ``benches/calsw_clamp.py`` at tt, ss and ff, 5.5 nA into the filter
       at ss (``build/a3i/sim_calsw_clamp_ss``, schematic)
   * - V5
     - The keeper draws 0.019 to 1.24 uA over the corners, not 0.2 to
       0.4 uA, and sits 17 to 35 mV above vdd/2.
     - wrong statement
     - The statement is corrected to the range.
     - reviewer's operating points of a 1-fin keeper
   * - V6
     - The loop's least phase margin is at ff and -40 C (35 degrees, 32.5
       with R and C low), not at ff hot, and its gain is highest at ss and
       -40 C.
     - wrong statement
     - The statement is corrected. The ff corner of the bench is that
       case, and it settles with one overshoot of about 1 mV.
     - ``benches/calsw_clamp.py`` at ff
   * - V7
     - Only vc1 is nulled, and vctrl follows through R and C2.
     - risks clamp_vctrl
     - vctrl meets its row on the cell at every corner, 9.3, 15.4 and
       5.7 ns (tt, ss, ff).
     - ``benches/calsw_clamp.py``, row ``clamp_vctrl``

Review of the PFD at twice the wire load
----------------------------------------

With every wire load doubled the PFD's reset delay read 92.2 ps at ss
against its 40 to 80 ps rows, and lead and lag stayed low at +-90 ps. The
reset line was cut from 13 inverters to 7, each inner node loaded by a gate
of 29 nmos and 29 pmos fins that swamps the wire, and the NAND, the clear
path, the window lines and the samplers were widened. The change was reviewed
by one reviewer who had only the specification and the changed plan, after
the cell had been drawn. The reviewer ran small decks of its own on the gate
loads' capacitance and on the samplers' leakage, not on the cell's netlist.
The answers come from the pfd_window bench on the cell (``signoff sim``, with
``-D cells=build/wire2x/cells`` for 0.30 fF).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix or answer
     - Test or run
   * - W1
     - The plan as read gave no figures for the changed cell at either wire
       load, and the window edge recomputed from the plan's own line and
       commit times (84 to 88 ps at ss, 0.30 fF) leaves 2 to 6 ps inside
       the +-90 ps case.
     - high
     - On the cell the reset delay is 54.9, 70.3 and 45.5 ps (tt, ss, ff) at
       0.15 fF and 57.7, 75.0 and 47.1 ps at 0.30 fF, with no wrong lead or
       lag in any of the six runs. By 5 ps sweeps of the pfd_window deck the
       window edge lies at 70 to 75 ps at ss, 0.30 fF, and 40 to 45 ps at ff,
       0.15 fF, so 15 and 10 ps clear of the +-90 and +-30 ps cases. The
       spur and static offset come from the pump bench in the CI run of this
       revision, and the crossings were not run again on the new cell.
     - ``benches/pfd_window.py`` rows ``pfd_reset_delay_min``,
       ``pfd_reset_delay_max``, ``pfd_lead_lag`` at both loads
       (``doc/wire_load.md``); ``benches/pump.py`` row ``spur``
   * - W2
     - The loop deck at a 4 ps step was shown to pass a reset pulse at tt
       alone; an abort at ff or ss would restart the bench at a smaller step.
     - medium
     - Confirmed and not mended. In the CI run of 3aa1a3d the tt lock run
       stopped on 'timestep too small' at 4 ps and the bench ran again at
       2.5 ps, and at ff the lock run stopped at 2.5 ps and ran again at
       2 ps. Every run of the bench restarts at the smaller step, so preset
       and lock still share one step and the rows hold (14.5, 16.9 and
       17.4 ps, agreement 4.9, 8.6 and 2.8 %), but the bench took 3024 and
       3425 s of CPU at tt and ff against 1656 and 2754 s before
       (later 1123, 1038 and 1117 s in the CI run of 8cd755f). The tt stop came from
       the samplers' bare stack nodes, and with a gate load on each the tt
       bench runs at 4 ps in one attempt. ff still falls back
       (``doc/failures.md``).
     - ``benches/loop.py``, ``max_step_ps`` in its log
   * - W3
     - At a 4 ps step a 40 to 80 ps reset pulse gets one or two points an
       inner edge, so the up and dn overlap could carry several ps of error.
     - medium
     - The rows are not taken from the loop deck. pfd_window runs at a 1 ps
       step at every corner, and the pump bench at 2 ps, where its charge
       per cycle is within 0.0003 fC of a 1 ps run.
     - ``benches/pfd_window.py``, ``benches/pump.py``
   * - W4
     - With fb missing for a whole reference period at ff and 125 C, the
       wider stage-3 pull-up (3 fins) lets the floating lag sampler output
       drift to 0.56 V in 4 ns, so lead and lag can both read high.
     - medium
     - Not changed. A missing fb edge is a loss of lock, and the lock
       monitor counts any cycle with lead or lag high as bad, so both flags
       high give the right reading. A stopped fb is also caught by the
       toggle bit in four cycles.
     - logic bench cases with fb stopped high and low
   * - W5
     - The split of the old reset delay into NAND, line and clear does not
       add up to the totals by 0.3 to 0.5 ps, and 60 % of the wire
       sensitivity, not half, lay outside the line.
     - low
     - The split came from separate crossings of explore decks and is given
       only as the reason for the change. The rows are judged on the total.
     - none

Findings of the model bench
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - M1
     - On the new core the model bench estimates 24.9, 25.8 and 22.0 ps of
       jitter at tt, ss and ff against 4 ps. The V-I pedestal filter
       resistor (100 kOhm from iped to the sinks' gate, corner 5.5 to
       12 MHz) puts 51 nV/rtHz (ss) on a net that moves the ring by 22 to
       33 GHz/V, and alone gives 20 to 22 ps.
     - blocks jitter
     - Filter the pedestal gate below 10 kHz with a start-up bypass, widen
       the multiplier's band switches, and lower the replica half-cell,
       ring and V-I chain noise by 12, 7 and 6 dB.
     - The model bench on the filtered core (below) estimates 3.18, 3.91
       and 2.26 ps at tt, ss and ff, with the pedestal path at 0.41 ps and
       the swing reference at 0.29 ps at ss (row ``jitter``).

Review of the filtered core
---------------------------

The pedestal gate and the swing reference gained 10 MOhm and 5 pF filters
with a start-up bypass closed while settle is high, and the ring, replica,
multiplier switches and V-I loop were widened. The changed plan was reviewed
before it was drawn, by one reviewer who had only the specification and the
plan. The start-up and leakage figures in the last column come from hand
decks of the bias, the V-I converter into 0.33 V and the replica, run once
for this review and not among the project's benches. The other figures come
from the vco and model benches.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Scaling the V-I current and the ring's load by four while the
       pedestal sinks stay at 1.81 mA moves every band by 1 - 3p/4, where p
       is the pedestal's share of the current.
     - blocks range, risks bandwidth
     - The V-I output is not scaled. Its loop's R0 falls by eight and its
       driver, copy and diode grow by eight at the same current density, so
       the pedestal keeps its ratio to the vctrl part. The factor of four
       sits in the multiplier's output units and everything after them.
     - vco bench: band 0 at ss runs at 1.0933 GHz before and 1.0932 GHz
       after, cover 2.49 to 5.65 GHz at ss, Kvco/f 0.75 to 1.25 /V.
   * - S2
     - Gate leakage of a PMOS reference pair across 12 MOhm moves the
       swing reference 1.1 to 2.2 mV, 89 to 173 MHz after the band search.
     - risks cold-start lock
     - The reference pair stays NMOS, and the drift is budgeted in hertz.
     - Operating points with settle low put ref within 0.18 mV of the
       divider (ff transistors at 0.665 V and 125 C), 14 MHz at the ring's
       -77 GHz/V on vbp, against at least 32 MHz of margin.
   * - S3
     - An rvt bypass leaves ref 1.23 mV off at 100 ns at ss and -40 C.
     - risks cold-start lock
     - Both bypass gates are slvt, 16 fins a side.
     - From a 10 ns supply ramp with settle high, ref is within 2.9 uV of
       the divider at 100 ns at ss (-40 and 125 C), against 0.2 mV, and the
       V-I output current within 0.31 % of its DC value.
   * - S4
     - The pedestal gate's leakage budget leaves out the bypass gate's own
       gate leakage.
     - wrong statement
     - The budget counts it.
     - With settle low the pedestal gate sits at most 0.33 mV below the
       diode, of which the bypass gate gives 0.03 to 0.04 mV, about 7 MHz
       at 4 GHz.
   * - S5
     - 40 nm vbp loads carry 0.56 to 0.60 of the 20 nm current, so the
       replica must drive vbp 42 to 69 mV lower and the headroom table
       moves.
     - wrong statement, degrades supply rejection
     - The loads stay at 20 nm and are widened at the same current density.
     - vco bench: least headroom at ss 51.6 mV against 52.0 mV before
       (row ``vco_headroom``).

Review of the band-switched ring loads
--------------------------------------

The ring stops for 3 to 5 of the 20 mismatch seeds and its swing at ss
falls to 0.22 V, because its symmetric loads are fixed while the tail
current spans 39 to 8 over the bands. The changed plan keeps a base load
group in each stage and adds two groups, switched by ``band3`` and ``band4``
through PMOS headers, in fins of 1 : 1 : 2, with the replica tracking them.
It adds ports ``header3 header4`` to ``delay_cell`` and ``band3 band4`` in and
``header3 header4`` out to ``replica``, and 50 devices. The plan was reviewed
before any part of it was drawn, by one reviewer who had only the
specification and the plan. Nothing below has been simulated, so the last
column names the run that each finding asks for. The verdict was to proceed
with the named changes, and to draw no ring until R1 is settled, the R2 sweep
shows a diode size that meets headroom and gain together, and the range at
ss has a named recovery (R9).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A switched group's header is shared by both sides of the stage. With
       it off, the group's source node floats while its biased devices keep
       vbp on their gates, so they can join outp and outn and cut the gain
       that the change is meant to restore.
     - blocking
     - One header a side, or drive only the off groups' vbp gates to vdd.
     - Floating-node voltage and added differential conductance at bands
       0, 7 and 15, tt, ss and ff at 125 C and 0.665 V.
   * - R2
     - At the bottom of each segment (bands 0, 8, 16, 24) each group carries
       band 0's current density, so its diode meets the limit that fails
       headroom at the crossings today. No diode size is shown that also
       keeps the stage gain above the start condition at each segment top.
     - major
     - Sweep the diode to biased-load ratio first.
     - Half-cell and replica bench: 50 mV headroom at the segment bottoms
       at the crossings, stage gain at the segment tops, tt, ss, ff.
   * - R3
     - The base group has no header, so the groups differ by the header's
       drop, and the headroom at ss has 2 mV of margin.
     - major
     - An always-on matching header on the base group, or a bound on the
       drop.
     - Header drops and headroom at ss and at the crossings.
   * - R4
     - The duty bench and the ring probe put delvtrand on the devices of a
       subcircuit's definition, so the four ring stages share one draw,
       while the specification sets an offset on every device.
     - major
     - Give each instance its own draw.
     - ``spicerun.with_mismatch`` writes one copy of each subcircuit for
       every instance path, with its own draws
       (``tests/test_block_benches.py``). The duty bench at tt and
       ``benches/ring_mismatch.py`` at tt, ss and ff were run with it on the
       present cell (``doc/failures.md``).
   * - R5
     - In bands 0 to 7 only one load instance a side is on, so the ring to
       replica load offset is larger than today's.
     - major
     - Split the base group into two instances.
     - Mismatch probe at every selectable band, the 3.0 GHz band included.
   * - R6
     - Low stage gain explains the stopped seeds but not the running seeds
       at 2.94 to 11.81 GHz on one band, nor the ff seeds that jump between
       about 2 and 8 GHz.
     - major
     - Find the second mode or common-mode loop before claiming the cure.
     - Stage phases, vbp and output common mode of the extreme seeds.
   * - R7
     - The band step is smallest at 23 to 24, and the added diode gate
       capacitance changes the load at each boundary, so a band can come
       out slower than the one below or break the pull over step.
     - major
     - Size the groups for monotonic boundaries.
     - Boundary steps at every corner and crossing, and on the probe seeds.
   * - R8
     - The band search decides first at bands 16, 8 and 24, just after the
       headers switch, and the replica must settle vbp within the search's
       settle cycles.
     - major
     - Size the replica's compensation for the switched load.
     - Replica step response at each segment change, fed to the logic bench
       and the cold-start model.
   * - R9
     - Raising the swing at ss from 0.218 to 0.25 V lowers the top of the
       ss range from 5.65 GHz to about 4.93 GHz by the plan's own delay law.
     - major
     - Name the recovery (load capacitance or tail current against power).
     - vco bench: cover_high at ss and cover_low at ff together.
   * - R10
     - Jitter at ss is 3.92 ps against 4 ps, and header noise moves whole
       groups, which the vbp sensitivity does not show.
     - major
     - Model ring and replica headers as noise sources and size them to the
       budget.
     - Model bench with the header nodes' sensitivity.
   * - R11
     - The duty miss at ff (seed 19, 54.27 %) lies on a band whose loads the
       plan does not change.
     - major
     - Treat the pair and buffer offsets at ff as a separate item.
     - Duty bench at ff with independent draws (R4).
   * - R12
     - No stopped seed in 20 is weak evidence, since added devices redraw
       every seed.
     - major
     - Report a start margin per seed.
     - Loop gain at the balance point against the start threshold, per seed.
   * - R13
     - CI is already at 315.2 core-minutes against 200, and the change adds
       50 devices to every oscillator bench.
     - major
     - State what each bench cuts.
     - CPU of every bench in a CI run.
   * - R14
     - Headered and base groups follow vdd differently.
     - minor
     - None planned.
     - df/dvdd per segment beside today's.
   * - R15
     - The plan leaves out the wire loads of the new nets, the header state
       in reset, the area of the headers and a fault for swapped header
       bits.
     - minor
     - Add them to the plan.
     - Doubled wire-load run, and a header-swap fault that pull over step
       catches.

Findings of the third landing
-----------------------------

The landed tree was run whole on a clean clone and its oscillator core was
read as netlists, with the duty bench's seed records. The findings and the
state of each in this revision follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Each stage's load is a 2 x 16-fin diode beside a 2 x 272-fin vbp
       device, so it acts as a current source. The stage balances 74 mV
       below vdd, and one sigma of offset between a stage and the replica
       stops the ring.
     - blocks duty_low and duty_high
     - Symmetric loads switched with the band, reviewed before they were
       drawn (K1 to K4 below). The replica's amplifier, half-cell loads and
       tail and the stages' tails are split into unit devices, 30 tail
       units a stage, so their offsets average. No seed stops at any corner.
     - The duty bench measures the balance, the stage gain and the start
       margin of every seed at its own 5 GHz point (rows ring_balance,
       ring_start_margin, ring_stopped_seeds). The balance is 95 mV at tt
       against 100 mV, and at ff two seeds run on their diodes and do not
       settle, so those rows stay open (``doc/failures.md``, Replica
       offset sets the balance).
   * - T2
     - The running seeds span 2.94 to 11.81 GHz on one band at tt, and two
       ss seeds reach only 4.42 GHz on band 31.
     - calibration cannot cover the range on every die
     - Follows from T1. On the band-switched core with split tails the
       seeds run at 4.29 to 6.64 GHz on band 18 at tt (ring start bench,
       matched point), and at ff at 4.15 to 7.48 GHz on band 11.
     - ``benches/vco_mismatch.py`` (``make vco-mismatch``) runs the range,
       band order, pull over step and Kvco/f of every seed, and
       ``doc/vco_mismatch.md`` tables the runs at tt and ss. There the
       reference band spans 3.98 to 5.91 and 3.90 to 4.89 GHz (log sigma
       8.96 and 6.59 % against about 5 %), and seeds miss the band order,
       pull over step and Kvco/f. At ff (``doc/vco_mismatch_ff.md``) 11 of
       the 20 seeds give no figures, because a low band falls in vctrl or
       a DC sweep does not converge. Open in ``vco_mismatch_range``.
   * - T3
     - The mismatch writer put delvtrand into each subcircuit's
       definition, so the four ring stages shared one draw.
     - every mismatch figure was of the wrong population
     - ``spicerun.with_mismatch`` writes a copy of each named subcircuit for
       every instance path, with its own draws, and expands m into single
       devices. A cell placed once keeps the draws it had.
     - ``tests/test_block_benches.py`` (two instances differ, a seed
       repeats, another seed differs, m expanded, the simulator reads each
       instance's offset). The ring probe at tt, ss and ff and the duty
       bench at tt were run with it (``doc/failures.md``).
   * - T4
     - Devices at l = 40 and 80 nm in bias, calsw, cpump, delay_cell, mult,
       pfd, replica and vi.
     - every headroom, gain and mismatch figure of those cells rests on
       devices that cannot be drawn
     - Series stacks of 20 nm devices where length was used, in bias,
       cpump, pfd, vi and mult. delay_cell and replica are drawn at 20 nm.
       calsw's switches between mid-rail nodes and its keeper are single
       20 nm devices, and its fast clamp keeps pairs with held midpoints.
     - ``tests/test_netlists.py`` checks every device of the cells at
       20 nm. pump_dc, pump, calsw_clamp, bias_start and pfd_window at tt,
       ss and ff, and the vco, model and loop benches (``doc/failures.md``).
       calsw_clamp, pump and loop at tt, ss and ff on calsw at 20 nm
       (``build/a3i``, schematic).
   * - T5
     - No device carried junction areas, so the junction capacitance was
       zero.
     - the divider, PFD and buffer speeds and the ff loop bench rested on
       bare nodes
     - The nfet and pfet symbols write asej, adej, psej and pdej from the
       fin count, one 27 nm fin pitch by one 54 nm gate pitch a fin. The
       ring's loads (188 to 140 fF), the PFD's reset-line loads and the
       pump's dummy hold were resized to keep their rows.
     - ``tests/test_netlists.py`` checks every built device. In the CI run
       of 2f1a79e every row met in the CI run of 9b44057 is met, and the ff
       loop deck runs at the shared 4 ps step (``doc/failures.md``, section
       "Device junctions", for what moved).
   * - T6
     - The jitter estimate is 3.92 ps at ss against 4 ps, and T1, T4 and T5
       move the ring and the bias chain.
     - the jitter row can fall with the repairs
     - The band-switched core halves the ring's power, and the model bench
       weights the bias nets by the free-running ring's sensitivity.
     - Model bench at every corner. The estimate is 2.61, 3.13 and 2.31 ps
       at tt, ss and ff (CI run of 23cb4af, model on schematic noise), so
       the 3 ps stretch is missed at ss only.
   * - T7
     - CI took 315 core-minutes and 65 minutes on 8 cores.
     - over the plan's 200 core-minutes
     - The ff loop deck runs at 4 ps, and identical parallel devices are
       written as one line with m in nominal runs (``scripts/collapse.py``,
       a test that both forms give one operating point). The band-switched
       core and the 20 nm stacks added devices.
     - ``.ci/run`` prints the total: 239.2 core-minutes and 53.1 minutes on
       8 cores in the CI run of 552918a, with every fault, after 375.5 and
       63.9 in the CI run of 23cb4af without the model fault. The duty
       bench carries each seed's own state to a new band, and the ff loop
       deck runs at the shared 4 ps. Open in ``ci_budget``.
   * - T8
     - At ff four seeds jump between about 2 and 8 GHz from band to band.
     - a band search that picks the wrong band
     - Follows from T1. On the band-switched core the jumps come from seeds
       whose ring runs on its load diodes at low currents, with a smaller
       swing and a higher frequency. Two ff seeds of the duty bench do so
       at their 5 GHz band and do not settle.
     - ``benches/vco_mismatch.py`` runs one band from its operating point
       with a kick and from a full swing and compares the two. The duty
       bench at ff (open in ``duty_low``).

Review of the symmetric-load core
---------------------------------

The plan for a core on symmetric loads (a diode and a vbp device of equal
size on each side, load groups switched by band3 and band4, the replica
setting its low level to vbp, every gate at 20 nm) was reviewed before the
core was drawn, by one reviewer who had only the specification and the plan.
The reviewer sized a ring of its own in small decks (a 512-fin pair a side,
load units of 11 fins, 66 uA a unit, 120 fF, an ideal replica amplifier),
not the project's cells, so the figures in the second column are the
reviewer's. The plan was fixed for each finding before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - Groups switched by band3 and band4 alone let the current per load
       fin fall from 1.875, 1.44 or 1.29 to 1 at bands 7 to 8, 15 to 16 and
       23 to 24. At ss the swing falls from 0.316 to 0.252 V at 7 to 8, the
       frequency jumps 23 %, and pull over step is 0.83 there, with a gap
       that no band reaches.
     - blocks pull_over_step
     - Binary load groups on every band bit: a fixed group of 8 units and
       groups of 1, 2, 4, 8 and 16, so the current per load fin is the same
       in every band.
     - vco bench pull over step over every neighbouring band, at tt, ss and
       ff, on the new core.
   * - K2
     - With the swing set by the load's Vsg, d ln f / d ln I is only 0.57
       to 0.60 at ss, so Kvco/f falls to 0.62 to 0.66 /V on the upper bands.
     - blocks vco_gain_low
     - Set kappa from the simulated slope, or hold the swing by a reference.
       The drawn core keeps the swing reference and its amplifier, and its
       frequency then rises as the 0.91 to 1.03 power of the current within
       a band.
     - vco bench Kvco/f at both window edges on every selectable band.
   * - K3
     - At ff and -40 C the balance sits where the vbp device is saturated
       and the diode barely on, with a gain of about 9, so a -25 mV tail
       offset moves the balance from 0.173 to 0.061 V below vdd.
     - blocks the balance row at ff
     - A linear part in the load, or more tail instances. A triode part was
       tried in decks and lowered the balance at ff (``doc/failures.md``), so
       the drawn core makes the diode smaller than the vbp device instead.
     - ``benches/ring_start.py`` at every corner.
   * - K4
     - A stacked vbn diode facing single 20 nm tails gives a tail to iring
       ratio of 1.77 to 1.94 over corners, which moves the band placement by
       about seven codes.
     - degrades range and band placement
     - The vbn diode, the replica tail and the stage tails built alike.
       They are single 20 nm devices at one current density in the drawn
       core.
     - vco bench band 0 and 31 at vmid on the new core.

Review of the quadrature plan
-----------------------------

The first plan for the quadrature output takes clk_q from p2/n2, two stages
after the ring output outp/outn, through a second outbuf into its own
100 fF bump. A dummy divbuf on p2/n2 gives each half of the ring one outbuf
and one divbuf to drive, and the duty bench prints clk_q's duty, the
quadrature error and the added power over its 20 seeds. It was read by one
reviewer who had only the specification and the plan. The reviewer's
figures come from a four-inverter chain into 100 fF at tt, a stand-in for
outbuf, not the project's cell. The output is not built in this revision,
so every finding is open under ``quadrature_output`` in
``signoff/pending``. The fix column gives the planned change, and the last
column names the test that will close it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - The plan asserts that p2 lags outp by 90 degrees without deriving it
       from the cell's polarity and the crossing. A swapped pair at the
       buffer would make clk_q lead.
     - every quadrature row rests on it
     - delay_cell is non-inverting by name (the pair device on inp drains
       outn) and only d4 is crossed, so each stage lags its input by an
       eighth of a period and p2 lags outp by 90 degrees, as read from
       the netlists and not yet simulated. The port table will state it.
     - A ring transient at tt prints the order of the rising crossings of
       outp, p1, p2 and p3.
   * - Q2
     - A one-sided limit on a signed error passes a tap on p1 (-45
       degrees) or an early outlier.
     - a wrong tap would be signed off
     - Two rows, quad_error_low and quad_error_high, with the worst seed
       chosen by magnitude and printed with its sign.
     - pytest on the measure with errors of both signs, and a copy with
       the tap on p1 that must fail.
   * - Q3
     - A DDR lane uses both edges of clk_q. With 54 % and 46 % duty and no
       rise-to-rise error the falling edge is 16 ps off at 5 GHz.
     - clk_q useless for centring while every row passes
     - Measure each clk_q edge against the middle of the clk_out half
       period that it must centre in, rise and fall, and hold the worse.
     - pytest on a synthetic edge train with known duty and offset.
   * - Q4
     - The worst of 20 seeds sits near 1.9 sigma, and the two buffers'
       mismatch does not cancel.
     - a yield loss that the rows pass
     - Print the mean and sigma over the seeds beside the worst seed, with
       a draw on every device that sets a stage delay.
     - The duty bench's printed mean and sigma.
   * - Q5
     - Supplies of their own hide the coupling of the two buffers through
       a shared grid (0.2 to 0.75 ps per 10 mV in the reviewer's chain).
     - a systematic skew and jitter that no run shows
     - Both buffers and the ring on one supply behind a grid resistance,
       with a 0 V sense source for quad_power.
     - The duty bench with the shared grid.
   * - Q6
     - The added loads must be in every bench that holds the ring.
     - range and model figures on a lighter ring
     - clk_q's buffer and the dummy are placed in the vco level that every
       bench includes.
     - range_high at ss with its margin before and after.
   * - Q7
     - Only 5 GHz is run, where the tails have most overdrive.
     - the worst quadrature case can be missed
     - The quadrature rows at 3 and 5 GHz, and once at the crossings.
     - The duty bench and make crossings.
   * - Q8
     - No enable, and an enable on one buffer alone builds in a skew.
     - an integrator cannot turn clk_q off
     - The same gated last stage in both buffers, clk_out's tied on, the
       output held low when off, the enable changed only in reset or
       calibration, a register bit with a stated reset value.
     - The logic bench and the reset test, and a transient that toggles
       the enable.
   * - Q9
     - The dummy's fixed capacitor does not copy the TSPC stage's changing
       input, and the bumps may see different wire loads.
     - a small even and odd cycle error
     - The dummy drives a copy of the divide-by-2 stage, and the error is
       reported per cycle.
     - The duty bench and the doubled wire-load table.
   * - Q10
     - No jitter figure for clk_q or between the two clocks.
     - a DDR timing budget cannot be closed
     - Model estimates of clk_q's jitter and of the jitter between clk_out
       and clk_q, labelled as estimates.
     - The model bench.
   * - Q11
     - A flat or missing clk_q could give no value, zero or NaN.
     - the measure could pass a dead output
     - The measure fails on a missing edge.
     - pytest cases at +5, -5, 45 and -90 degrees, a swapped pair and a
       flat clk_q.
   * - Q12
     - The power row gains the buffer and the dummy.
     - the figure of merit worsens
     - The power row run with clk_q on, and its margin stated before and
       after.
     - The loop bench's power at tt.

Review of the diode-tracking swing reference
--------------------------------------------

At ff, 0.735 V and -40 C with R and C 20 % high, a load diode carried the
whole half-cell current at the fixed swing of 0.55 vdd, so every band's
frequency fell as vctrl rose and no N locked. The plan replaced the swing divider with
copies of a load unit's diode and switch, sunk by a fixed share of irep, so
that the diode's share of the current stays near a set value at every
corner. It was reviewed before it was drawn, by one reviewer who had only
the specification and the plan. The reviewer's figures come from its own
decks (a half-cell with an ideal amplifier and tail current, a mirror, the
tail alone), not the project's cells. The plan was then changed: the
reference keeps the divider as a clamp, so the swing never exceeds
0.55 vdd, and the diode's share was lowered. The figures in the last
column come from the vco bench on the drawn cells (schematic), at tt, ss
and ff in the CI run of 1ae33d1 and at the crossings in ``make crossings``
(doc/crossings.md).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The prototype's reference switch was 8 fins at a share of a unit's
       current, so the diode carried 0.38 to 0.44 of the current at vmid,
       not 0.55, and 4.4 fins cannot be drawn.
     - major
     - A 4-fin switch and 5-fin diode in each of four copies, sunk by a
       degenerated mirror of 13 irep, about half a unit's current.
     - vco bench at tt, ss and ff, and at the crossings
   * - G2
     - With the swing set by the diode alone, ref falls to 0.18 V at ss,
       0.665 V, 125 C with R and C low, and the half-cell tail is left
       with 0.13 V.
     - blocking
     - The reference node is clamped to the divider, so ref never falls
       below 0.45 vdd. Where the clamp acts it holds dq 12 mV below the
       divider.
     - vco bench at ss_rc_low: least headroom 0.0464 V before and after
   * - G3
     - The static swing spreads from 0.308 to 0.482 V over the processes
       and the passive spread at 0.665 V and 125 C.
     - major
     - The clamp bounds the swing at 0.55 vdd. The diode's drop sets it
       only where it is smaller.
     - vco bench swing at ss (0.255 to 0.292 V) and at ss_rc_low
   * - G4
     - A single 2-fin irep diode puts a 12 to 42 % sigma on the sink
       current, and +27 % brings back a diode that carries the whole
       current at vmid - 0.13 V.
     - blocking
     - The irep diode is four 1-fin instances with 0.1 V of degeneration,
       the sink 13 instances, and the share at vmid about 0.5, so the
       window's bottom sits near 0.6.
     - ``make vco-mismatch`` and the duty bench
   * - G5
     - Below the window, at 0.65 of a unit's current, the diode takes the
       whole current again.
     - minor
     - None. The V-I converter holds the ring current within its window,
       and a loss of lock recalibrates.
     - none
   * - G6
     - The amplifier's input level follows ref, which moves its pair current
       by 4.5 times between the crossings.
     - minor, to check
     - ref now stays between 0.45 vdd and the diode's level, a smaller
       range than the plan's.
     - vco bench at the crossings
   * - G7
     - Offsets of the V-I converter and the replica cut the ring current
       against the fixed 13 irep, so seed 13's 5 GHz band slowed as vctrl
       rose.
     - blocking
     - Those devices and the stage tails are split into more instances.
     - duty bench, seed_gain_low
