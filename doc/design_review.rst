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
     - Two-run form in CI (behavioural ring and dividers for settling, 30 cycles on transistors from
       the settled state); the whole transistor run is ``make loop``, recorded outside CI.
     - ``loop`` bench prints the CPU time per simulated ns of both runs; ``make loop CORNER=tt`` is
       recorded in doc/loop_runs.md.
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
     - Count ck4 instead of fb, crossover retargeted to 5.5 MHz, Ci raised to 40 pF.
     - Pending: the logic's trim and the ``model`` bench are not built yet.
   * - R6
     - The planted Cp fault could not move a model row, because the model took Ci, Rp and Cp as
       typed constants.
     - high
     - The model measures Ci, Rp, Cp and vprop_ref from runs of the lpf netlist at the corner.
     - The ``loop`` bench measures the filter at each corner (filter_values); the test
       ``test_a_ten_times_ripple_capacitor_raises_the_peaking`` shows Cp x 10 raising peaking by over
       2 dB in the model. The fault entry itself is pending.
   * - R7
     - The lock detector compared windows with each other, so a ring stuck off frequency reads as
       locked, and edge coincidence gives a false loss of lock.
     - high
     - Compare each window with its expected count and accumulate slip.
     - Pending: the logic is not built yet.
   * - R8
     - cal_fail built on counts at the search point rejects a reachable target.
     - medium
     - cal_fail from the measured Kv slope extended to the window ends.
     - Pending: the logic is not built yet.
   * - R9
     - Lock time by the plan's own terms is 3.8 to 5.3 us against the 3 us stretch row.
     - medium
     - Honest budget of 3.25 us; lock_time stays an unmet stretch row until the model shows
       otherwise.
     - Pending: the ``model`` bench is not built yet.
   * - R10
     - The ring's random jitter term is 2.3 to 2.6 ps once the loop's high-pass is applied, over the
       3 ps stretch at ss with flicker and pumps.
     - medium
     - Ring budgeted at 4 mW.
     - Pending: the noise budget is not built yet.
   * - S1
     - Nothing aligns div_count to the reference, so the slip accumulated from pump enable keeps the
       initial phase (up to three ck4 cycles) and lock is never raised.
     - high
     - Before lock, a failing window clears the slip; a slip of 2 or more counts as loss only after
       lock. Starting phases across the whole period get a logic case.
     - Pending: the logic is not built yet.
   * - S2
     - Stopping when the ten-cycle mean moves less than 0.1 ps leaves up to 1.1 ps of tail at ss,
       because the windows are 40 ns apart and the slow pole is 450 ns.
     - high
     - The settling run is judged by the tail still to come, the movement between the last two
       windows over exp(40 ns / tau) - 1 with tau from the model at the corner, which must be under
       0.1 ps. vint starts at its open-loop value for the target.
     - ``loop`` bench (settle_tail_ps, part of locked); ``tests/test_loop.py`` checks the tail of a
       known exponential.
   * - S3
     - The pump's limit of 0.1 fC per idle cycle allows 3.2 ps of static phase error at ss by itself.
     - high
     - Net charge per idle cycle, mismatch included, limited to 0.7 ps x Ii at 0.20, 0.325 and
       0.45 V.
     - ``pump`` bench figure charge_offset_ps, held by the project's row pump_charge_offset.
