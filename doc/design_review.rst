Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. They worked concrete cases through it by hand and with small numeric
loop models (no circuit simulation) and reported faults with a failing case. A second read of the
plan and the specification added the cases S1 to S3, also without simulation. The table keeps each
finding, the fix that the plan or the design took, and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The lowest band at ff misses 4.0 GHz once the bank capacitors shrink by 10 % (fmin about
       4.22 GHz), and a 5-bit bank leaves 5.2 % overlap at ss.
     - high
     - Bank sized for about 2.85 to 9.5 GHz at tt with the capacitor spread folded in, 6-bit bank,
       TSPC to 12.5 GHz and counter to 3.1 GHz at ff.
     - ``ring`` bench rows range_low, range_high and band_overlap at tt, ss and ff; ``make div-bench``
       at ff for the divider speeds.
   * - R2
     - A 400 ns closed-loop run ends inside the slow integral settling, so the static phase error
       reads the start condition (each 1 mV of vint preset error leaves 2 to 3.4 ps).
     - high
     - Settling run until the remaining tail is under 0.1 ps, presets from an open-loop fit of the
       same netlist accurate to 5e-5, static phase error taken from the settling run.
     - ``loop`` bench: the ring fit stops only at 5e-5, and the settling run reports the tail still
       to come (settle_tail_ps). The run with vint preset 1 mV off is pending.
   * - R3
     - A closed loop of about 350 BSIM-CMG devices costs about 10 ms a time point, so 1 us takes
       about 50 minutes a corner.
     - high
     - Two-run form in CI (behavioural ring and dividers for settling, two 20-cycle runs on
       transistors from the settled state); the whole transistor run is ``make loop``, recorded
       outside CI.
     - ``loop`` bench prints the CPU time per simulated ns of both runs; ``make loop CORNER=tt`` is
       recorded in doc/loop.md.
   * - R4
     - Static phase error at ss exceeds 2 ps from switch leakage, charge sharing at the switch
       nodes and the low Ii at ss.
     - high
     - Current-steering integral pump with a dump node held at vint by a unity-gain buffer, ladder
       powered in lock, budget at t_on 50 ps and Ii at ss.
     - ``pump`` bench: net charge per cycle with overlapping 40 ps pulses at 0.20, 0.325 and 0.45 V
       (charge_offset_ps) and idle leakage (leak_na) at every corner; ``loop`` bench spe_ps at tt, ss
       and ff.
   * - R5
     - Bandwidth and peaking can't both hold: the Kv measurement resolves only 10 %, and Ii/Ci
       spreads 0.72x to 1.46x, so peaking reaches 2.1 dB at ff.
     - high
     - Count ck4 instead of fb over 128-cycle Kv windows (256 with KV_LONG), crossover
       retargeted (6.6 MHz in txpll_trim), Ci raised to 40 pF.
     - ``logic`` bench case r5_trim_edges_tt (icp at every rounding edge, counts off by up to 2)
       and the icp check of every cold start; ``model`` bench rows bandwidth_low, bandwidth_high
       and peaking after the logic's own trim at N = 16 to 28 (7.54 to 8.54 MHz and at most
       0.76 dB over tt, ss and ff).
   * - R6
     - The planted Cp fault could not move a model row, because the model took Ci, Rp and Cp as
       typed constants.
     - high
     - The model measures Ci, Rp, Cp and vprop_ref from runs of the lpf netlist at the corner.
     - The ``model`` bench measures the filter at each corner from the lpf netlist; the fault
       ``cp_ten_times`` (Cp entered as 4 pF) raises peaking_max_db to 4.53 dB at tt in a patched
       copy and fails the peaking row.
   * - R7
     - The lock detector compared windows with each other, so a ring stuck off frequency reads as
       locked, and edge coincidence gives a false loss of lock.
     - high
     - Compare each window with its expected count and accumulate slip.
     - ``logic`` bench case r7_lock_detect (ck4 at 80/64 of target and stopped: no lock; on target
       with 3 ps of edge jitter about the reference edge: lock held for 200 windows), and the
       loss cases.
   * - R8
     - cal_fail built on counts at the search point rejects a reachable target.
     - medium
     - cal_fail from the counts at the two outer preset taps, measured in the chosen band and
       its neighbour (a parabola extended beyond the taps at first, see W6).
     - ``logic`` bench cases r8_* (target 1 % inside and outside each end: lock, cal_fail) and
       cal_fail_*.
   * - R9
     - Lock time by the plan's own terms is 3.8 to 5.3 us against the 3 us stretch row.
     - medium
     - Honest budget of 3.25 us; lock_time stays an unmet stretch row until the model shows
       otherwise.
     - ``model`` bench lock_us: 2.91 us at tt, ss and ff after the windows were cut (W4), a met
       stretch row.
   * - R10
     - The ring's random jitter term is 2.3 to 2.6 ps once the loop's high-pass is applied, over the
       3 ps stretch at ss with flicker and pumps.
     - medium
     - Ring budgeted at 4 mW.
     - ``model`` bench rj_rms_ps, an estimate from .noise and charge-kick runs (doc/budget.md):
       0.93, 1.27 and 0.64 ps at tt, ss and ff, the ring's white noise 0.32 to 0.72 ps and its
       bias filter 0.49 to 0.94 ps of it.
   * - S1
     - Nothing aligns div_count to the reference, so the slip accumulated from pump enable keeps the
       initial phase (up to three ck4 cycles) and lock is never raised.
     - high
     - Before lock, a failing window clears the slip; a slip of 2 or more counts as loss only after
       lock. Starting phases across the whole period get a logic case.
     - ``logic`` bench cases phase_137ps_tt to phase_3637ps_tt (eight starting phases 500 ps
       apart), each locking at N = 24.
   * - S2
     - Stopping when the ten-cycle mean moves less than 0.1 ps leaves up to 1.1 ps of tail at ss,
       because the windows are 40 ns apart and the slow pole is 450 ns.
     - high
     - The settling run is judged by the tail still to come, the movement between the last two
       windows over exp(40 ns / tau) - 1 with tau from the model at the corner, which must be under
       0.1 ps. The run starts from the lock state that two held-ring runs predict (doc/failure_settle_start.md).
     - ``loop`` bench (settle_tail_ps, part of locked); ``tests/test_loop.py`` checks the tail of a
       known exponential.
   * - S3
     - The pump's limit of 0.1 fC per idle cycle allows 3.2 ps of static phase error at ss by itself.
     - high
     - Net charge per idle cycle, mismatch included, limited to 0.7 ps x Ii at 0.20, 0.325 and
       0.45 V.
     - ``pump`` bench figure charge_offset_ps, held by the project's row pump_charge_offset.

Review of the first loop (measured)
-----------------------------------

After the first loop landed, its netlists were measured with the project's benches and a few
separate decks. These cases come from simulation, each under the conditions it names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The off band switches left their capacitor nodes floating, so the ring's frequency followed
       its history (about +690 ppm over 150 to 200 ns at tt, band 14).
     - high
     - A hold PMOS from each bottom plate to its stage node, on whenever the switch is off.
     - ``ring`` bench drift_ppm (0.49, 1.71 and 0.87 ppm at tt, ss and ff), project row
       ring_drift. The transistor loop's hold is the project row loop_hold (``loop`` bench,
       0.25, 1.00 and 0.77 ps at tt, ss and ff).
   * - V2
     - 76 devices at l=40n, which ASAP7 cannot draw (GATE.W.1).
     - high
     - Two-high stacks in the ring and pump_bias, six-high stacks in the cp_int sources, mirrors
       and sense, retuned.
     - ``tests/test_netlist.py`` fails on any built device whose length is not 20 nm, and on its
       case tests/cases/long_channel.spice; every ring and pump row at tt, ss and ff.
   * - V3
     - Random pump mismatch of 6.58 % at one sigma (pump_mc, tt).
     - high
     - Larger stacked sources, mirrors, sense and correction devices (cp_int 10294 fins against
       1138, UP switch node 16.6 fF against 7.2 fF, doc/pump.md).
     - Project row pump_mismatch_sigma (``pump_mc`` mismatch_sigma_pct 1.21, 1.00 and 1.45 % at
       tt, ss and ff). The new charge offset spread (2.27, 2.66 and 1.85 ps at one sigma, from the
       switch drive) is listed as pending (check.charge_offset_spread).
   * - V4
     - The pump missed at ss, -40 C, 0.665 V (3.09 % and 1.42 ps).
     - high
     - The six-high source stacks cut the uncompensated slope to about 19 %/V, which one Rslope follows
       over every condition.
     - Project rows pump_mismatch_cold_low and pump_charge_offset_cold_low (``pump`` bench with
       ``at``, 0.65 % and 0.26 ps at ss). The bench finds its operating points there with vdd at DC
       (doc/failure_pump_disabled_op.md).
   * - V5
     - The proportional pump's source nodes sat at the rails between pulses (1.66x charge per
       pulse, -1.6 fC net per cycle at tt).
     - medium
     - Each side's current is steered between vprop and a dump node held near vdd/2.
     - ``pump`` bench prop_gain_ratio (0.95 at every corner) and prop_charge_fc (-0.61, -0.44 and
       -0.89 fC); the ``loop`` bench prints deterministic_jitter_pp_ps (0.45, 0.42 and 0.46 ps).
   * - V6
     - The ring's bias followed vddosc through about 400 ns, so an early band search saw a wrong
       band.
     - medium
     - Bias filter of 10 kOhm and 2 pF (20 ns).
     - ``ring`` bench startup_ns (86.8, 107.6 and 61.6 ns at tt, ss and ff). The sequencer waits
       64 ns and checks the first band probe against a window before it, and after a pair that
       disagrees waits until two 128-cycle counts agree within two; ``logic`` bench case
       v6_slow_start_ss runs the ss model with a 528 ns start-up time constant and locks in the
       right band (6.0 us).
   * - V7
     - ck4 reaches 3.33 GHz in the top bands at ff, above the counting domain's timing.
     - medium
     - The ring's top band at ff is now 14.18 GHz (ck4 3.55 GHz), and div_tspc and div_count divide
       there (``make div-bench`` at ff, 14.5 and 3.6 GHz). The ck4 domain holds only a 5-bit
       counter and its Gray register.
     - ``logic`` bench case v7_fastest_band_ff (ck4 at 3.59 GHz in band 0 at the 0.40 V tap, every
       edge counted). The flow's SDC for 3.6 GHz is pending with the flow.
   * - V8
     - static_phase_error of -3.05 ps at ss while the pump bench gave 0.22 ps.
     - high
     - The ``front_end`` bench traced it to unequal upb and dn widths under the pump load (+0.76 ps
       at ss, -0.59 ps at ff). The detector's output stage went from 4 to 8 fins, with 9 on the
       NMOS of upb and dnb (Detector output stage under the pump load), and the settling run
       drives fb through the same kit inverters as ref.
     - Project row front_end_charge_offset (``front_end`` bench, -0.27, +0.40 and -0.56 ps at tt,
       ss and ff, 1.71, 2.14 and 1.34 ps at one sigma over 32 seeds); ``loop`` bench spe_ps
       (+0.04, -0.10 and +2.04; ff is pending ps).
   * - V9
     - CI ran 102 minutes under load, the buffer bench timing out.
     - high
     - Every bench runs its simulations one after another; the buffer's mismatch seeds run only
       at the worst condition of the nominal sweep; each bench's ``minutes`` is three times its
       measured time.
     - The README's verification time table; CI time in each closing note.

Review of the split into three landings (reading)
-------------------------------------------------

A clean clone of the first loop ran 53 minutes and 265 CPU-minutes, and three later submissions
ran past CI's limit. The work was split into three landings with a CPU share for each bench and
corner, and the split was read against the specification, the limits and the landed benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V10
     - The ring, buffer and loop benches started two to four ngspice runs inside signoff's own
       side-by-side runs (17 processes on 8 cores), and the loop bench cost about 70 CPU-minutes
       a corner.
     - high
     - A CPU share for each bench and corner; each bench's runs one after another.
     - The README's verification time table.
   * - T1
     - Per-bench caps in the work texts differed from the plan's table, so the landings together
       came to about 240 to 260 CPU-minutes.
     - high
     - The shares of the plan's table are the ones used.
     - The README's verification time table.
   * - T2
     - The ring bench ran about 290k points a corner, and a 600 ns drift run would add 180k more.
     - high
     - Ripple runs of two periods, shorter band and gain windows, drift windows over 200 ns from
       a settled bias.
     - ``ring`` bench CPU time (9.8, 8.5 and 12.0 minutes at tt, ss and ff).
   * - T3
     - A stop rule judged at the turning point of the undershoot from a 20 ps start reads the
       undershoot as static phase error.
     - high
     - The settling run starts from the predicted lock state with the model's quiet vint offset,
       and the rule is judged only after the model's own trajectory has settled.
     - ``loop`` bench settle_cycles (90, 190 and 240) and spe_ps at three corners.
   * - T4
     - A single transistor run that holds and then takes the step loses the subtraction of the
       base run, and a ring fit off by 5e-5 leaves about 1.5 ps of hand-off.
     - medium
     - Two runs of 20 cycles at 50 points a ring cycle; the ring fit to 1e-5 at the runs' own
       3.3 ps step.
     - The loop_hold row; model_error_pct at three corners.
   * - T5
     - The ring's bias filter settles over the first tens of nanoseconds, so drift windows from the
       start read settling as history.
     - medium
     - The drift run starts vbias by .ic at the level that a 2 ns probe shows.
     - ``ring`` bench drift_ppm at three corners.

Review of the logic, model and corners landings (measured and read)
-------------------------------------------------------------------

After the logic, the real-number models and the corners landed, the logic and its models were
read against the files and the model bench's runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W4
     - lock_us is 7.18 us at every corner and N against the 3 us stretch row. Of about 1794
       reference cycles the three 256-cycle Kv points with their settling take 915, the two steady
       windows 256, the band search 233, the release wait 49 (also when the nearest tap is
       already held), the pull-in 129 and the lock windows 130.
     - medium
     - Each window argued from the count's resolution and what it waits for: ring wait 16 cycles
       with one 32-cycle steady window checked against the first probe (128-cycle windows only
       after a pair disagrees), band settling 4 cycles, two 128-cycle Kv windows at the outer
       taps after 16 cycles of settling, release 8 cycles or none when the held tap is nearest,
       no pull-in. 695 or 727 cycles from reset release to lock.
     - ``model`` bench lock_us with bw_min_mhz, bw_max_mhz and peaking_max_db at tt, ss and ff
       (N = 16 to 28); the cold starts of the ``logic`` bench hold lock for eight windows.
   * - W5
     - The logic bench took its trim expectation from the design under test: check_trim read
       the KV_RATIO register and the reset test expected ``dut.KV_RATIO``, so a KV_RATIO of 76
       instead of 67 passed both.
     - medium
     - Reset values and the trim law's constants typed in the testbench; icp must be the law's
       nearest step for the design's Kv count, which must itself lie within 3 counts of the
       probe's.
     - A copy with KV_RATIO 76 fails 29 of the 42 ``logic`` cases (every cold start and the
       registers case).
   * - W6
     - The R8 window-end cases could not fail, since the model ring was exactly the parabola
       that CHECK extrapolated. The extrapolation accepted 0.190 to 0.4275 V at ss and 0.210 to
       0.4725 V at ff against the 0.20 to 0.45 V documented.
     - medium
     - CHECK accepts a target only between the counts at the two outer taps, so the loop locks
       between those taps whatever the ring's curve: 0.25 to 0.40 V at tt, 0.2375 to 0.38 V at
       ss and 0.2625 to 0.42 V at ff.
     - ``logic`` cases r8_slow_end_cubic_inside_ss and r8_slow_end_cubic_outside_ss (a cubic
       term flattens the ring below its taps; the earlier check locked the outside case near
       0.20 V) and the other r8 cases, which check vint in lock against the taps.
   * - W7
     - The lock detector's resolution edge was untested: a ring a quarter count a window fast
       raises lock after four windows and reports a loss at window eight.
     - low
     - Kept as it is and documented: four windows cannot tell that ring from a locked one, the
       loss and the sticky lol report it, and more windows would only move the edge.
     - ``logic`` case w7_quarter_count_tt.
   * - W12
     - A clean-clone CI took 47.7 minutes and 202 CPU-minutes, with the loop bench at 29 to 34.5
       minutes a corner as the longest path and the faults about 9 minutes after it; a 2-core
       machine would need about 101 of its 120 minutes.
     - high
     - The loop bench fits its ring from the band's preset-tap runs on the ring bench's deck and
       two or three centre runs on its own deck, and measures the detector and presets once; the
       model bench fits the ring's period to every fourth band; the ring bench runs only the bands
       that bracket the overlap window; the logic's sequence is 2.9 us long. Not reached: 30
       minutes and 150 CPU-minutes. The transistor runs and the settling run (100 cycles at ff,
       200 at ss) set the loop bench's 27 minutes, and the locked rows tie them to one bench.
     - Clean-clone CI of c9104a5: 35.3 minutes and 157.8 CPU-minutes; of 6136470 (settling runs
       started with the supply on): 32.2 minutes and 135.7 CPU-minutes, SIGNOFF OPEN with the
       three faults caught. CPU met; wall time stays in check.bench_times after three recorded
       attempts (doc/failure_ci_time.md).
   * - W13
     - Stale documents: the dividers' document gave the ff test speeds as 12.5 and 3.1 GHz where
       benches/div.py runs 14.5 and 3.6 GHz; the pump notes said the sense pair stays at 8 fins
       where the netlist has 24; the loop runs kept the first loop's drifts of -10.1, +28.1 and
       -6.6 ps beside today's hold figures without naming their netlists.
     - low
     - The dividers' bench table gives the frequencies of benches/div.py, and the ss and ff
       columns name the revision and frequencies that made them; the pump notes were merged
       into the pump document and its failure notes, which give the 24-fin sense pair; the old
       drifts stand only in the loop start failure note, named as the first sign-off run on the
       netlists of 3a0ed06.
     - Reading: doc/div.md, doc/pump.md, doc/failure_pump_source_slope.md,
       doc/failure_loop_start.md and doc/loop.md against benches/div.py and the built netlists.
   * - W14
     - fb from div_count's 2-fin inverter rose in 10.2 ps against ref's 3.85 ps, and the front end
       balanced with fb 2.16 ps early at ss.
     - medium
     - 2, 6 and 8-fin fb driver, copied into the settling runs.
     - Rows front_end_divider_offset, static_phase_error.
