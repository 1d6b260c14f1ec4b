Design review
=============

The plan of the PLL was reviewed before any circuit was drawn, and the plan was
changed for each fault that a reviewer could show with a worked case. A second
reading of the revised plan found four more cases (C1 to C4). The table keeps
each finding with its severity, the fix, and the test or run that covers it
in this repository. Where the part is not built yet, the row names the entry
of ``signoff/pending`` that keeps it open.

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
     - Preset bisected on the same VCO subcircuit to 0.03 % of N fref, .ic on
       vctrl and C1, a 100 ps step, a settling run on behavioural blocks.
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
     - Not built yet (``controller``). ``benches/loop.py`` and
       ``benches/vco.py`` select the band the same way at vmid.
   * - R4
     - Acquisition follows the slow pole, so cold start at ss took 2.6 to
       2.9 us against its budget.
     - risks lock_time
     - Acquisition budgeted at 1.15 us at ss, calibration shortened, 2.5 us
       in all.
     - Not built yet (``pll:spec:lock_time``).
   * - R5
     - cal_fail judged at vmid gave false failures at the ends of the range.
     - false failure
     - End bands raced in the last step, cal_fail on a miss of more than half
       the pull or a second lock timeout. See C3 for the remaining fault.
     - Not built yet (``controller``, ``pll:spec:logic_bench``).
   * - R6
     - lead and lag read up and dn after the reset pulse had cleared them, so
       both were set at zero phase error.
     - blocks lock indication
     - lead and lag from the order of the ref and fb edges, each sampled
       60 ps late and retimed on the falling edge of ref.
     - ``benches/pfd_window.py`` prints lead and lag at 0, +-30 and +-90 ps.
       Both are low at 0 and +-30 ps, only lead is set with ref 90 ps early,
       and only lag with fb 90 ps early, at tt, ss and ff. The reset delay
       is 56 ps at tt, 76 ps at ss and 45 ps at ff.
   * - R7
     - A plain converter pair gave 3 to 3.7 % sigma of duty at 5 GHz.
     - blocks duty
     - Ring outputs AC-coupled into self-biased inverters.
     - ``benches/outbuf_duty.py`` prints the duty at 5 GHz. The 20-seed duty
       bench is not built yet (``pll:spec:duty_low``, ``pll:spec:duty_high``).
   * - R8
     - The V-I and multiplier input branches at 0.35 mA gave 2.9 to 3.6 ps of
       jitter on their own.
     - blocks jitter
     - Branches sized for 8kT gamma/(I Veff) under 2e-16 /Hz in all, the
       pedestal filtered below 100 kHz.
     - ``benches/vco.py`` prints each branch's current and overdrive from an
       operating point. At tt the V-I output carries 1.88 mA at 0.24 V and
       the multiplier input 1.94 mA at 0.20 V, 1.56e-16 /Hz in all. At ss
       the sum is 2.58e-16 /Hz, above the rule, and stays open
       (``r8_branch_noise_ss``). The jitter shares come with the model
       (``pll:spec:jitter``).
   * - R9
     - The filter resistor's noise goes as Kvco/Icp, 1.0 ps at 20 uA.
     - degrades jitter
     - Icp raised to 35 uA.
     - ``benches/pump_dc.py`` prints the pump current. Jitter shares come
       with the model (``pll:spec:jitter``).
   * - R10
     - With vihalf the pull is +-6 %, and a loop that loses lock after a good
       search had no timeout.
     - wrong logic state
     - A 500-cycle lock timeout recalibrates once, and the vihalf pull is
       stated in the datasheet.
     - ``benches/vco.py`` prints the pull with vihalf. The timeout is not
       built yet (``controller``).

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
     - ``benches/bias_start.py`` starts the bias from off at each corner.
       With settle high, iped settles within 1 % in 39 ns at tt, 62 ns at
       ss and 25 ns at ff, and steps by less than 0.05 % when settle falls.
       Held low, it takes 8.8 to 17.7 us. The controller's start-up step and
       the model's lock time are not built yet (``controller``,
       ``pll:spec:lock_time``).
   * - C2
     - When the ring or divider stops with fb high, lead stays low and lag
       holds its last value, so locked stays high with no output clock.
     - wrong logic state
     - A bit toggled by fb and sampled on the falling edge of ref, unchanged
       for four cycles, declares loss of lock. The logic bench stops fb high
       and low.
     - Not built yet (``review_fb_stuck_lock``).
   * - C3
     - At N = 12 on a part whose band 0 runs at 2.58 GHz, the search ends at
       band 1 and the last step keeps band 2, 2.8 % from target. Band 0,
       raced only as a neighbour, misses by 14 %, more than half its pull,
       and raises cal_fail on a good calibration.
     - false failure
     - cal_fail judges only the band finally kept.
     - Not built yet (``review_cal_fail_kept_band``).
   * - C4
     - The calibration residual is half a step at band 0 (6.25 % of
       current, 5 % of frequency) plus one count in 40 (2.5 %), 7.5 % in
       all, not 4 %. With vihalf the pull is about 6 %, so a band 0 that
       needs 6.8 % cannot lock.
     - blocks lock with vihalf
     - With vihalf set, the last race runs 160 counts, which leaves about
       5.6 %. The datasheet restates the drift allowance.
     - Not built yet (``review_residual_vihalf``). ``benches/vco.py``
       prints the pull with vihalf: +-5.7 % at tt, +-3.6 % at ss and
       +-6.8 % at ff at the 4 GHz band (sign-off run of the vco bench).
