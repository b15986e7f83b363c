# Control logic

`txpll_ctrl` (rtl/) starts the PLL, trims its bandwidth and watches its lock. It runs on the 250 MHz reference, and a small second domain on ck4 (ring / 4 from div_tspc) counts ring cycles. Every measurement in the logic is the number of ck4 edges over a window of reference cycles, so a count of M per reference cycle means the ring is on target (N = 4 M). Counting ck4 instead of fb gives M times the resolution.

After reset the sequencer holds vint at the 0.325 V preset, waits for the ring to start, searches the band, measures the integral gain Kvi at the two outer preset taps, picks the proportional pump current from it, and then releases the preset and enables both pumps. The lock detector takes over from there. The whole sequence is counted in reference cycles, and lock follows reset release after 2.78 or 2.91 us at every corner and N in the real-number models (Results).

| Module | Contents |
|---|---|
| txpll_ctrl | top, reset synchroniser, wiring |
| txpll_ck4_counter | ck4 domain: reset synchroniser, 5-bit binary counter, Gray register |
| txpll_count_sync | two-flop synchroniser of the Gray count, Gray to binary, ck4 edges per reference cycle |
| txpll_sequencer | start-up sequence, band search, Kv measurement, calibration check, output registers |
| txpll_trim | icp from the Kv count |
| txpll_lock_detect | 32-cycle windows against 32 M, slip, lock and loss |
| txpll_regs | register block |
| txpll_reset_sync | asynchronous assert, synchronous release |

## Counting ck4

The ring's fastest band at ff reaches 14.18 GHz at vint 0.45 V (ring bench, clean-clone CI run of revision c972707), so ck4 runs at 3.55 GHz, and a calibration in the top bands runs the ring there. A counter that dropped counts would read such a band as slow and steer the search the wrong way, so the ck4 domain holds nothing but a 5-bit incrementer and one XOR rank to Gray code. The reference domain samples the Gray count through two flops each cycle and takes the difference from the last sample, modulo 32. At 3.6 GHz a reference cycle sees at most 15 new counts, well inside the 32 that the difference can tell apart. A sample taken during a Gray transition is either the old or the new value, so no count is ever lost, only moved by one cycle. The sums over any window are therefore exact to one count at each end.

The per-cycle count is also the output `cycle_count`, which reads M in lock (the loop decks check it). It lags the ring by three reference cycles.

## Start-up sequence

| State | Code | Outputs | Leaves when |
|---|---|---|---|
| IDLE | 0 | preset 0.325 V, pumps off | enable is set |
| STARTUP | 1 | preset 0.325 V, band 32 | STARTUP_WAIT x 4 cycles have passed (16) |
| STEADY | 2 | as above | one 32-cycle window is counted, or after a start that was still moving, two 128-cycle windows agree within two counts (or 63 windows pass) |
| PRESET | 3 | preset 0.325 V, band 32 | PRESET_SETTLE x 4 cycles after a restart, one cycle after the 128-cycle steady windows of a slow start |
| BAND_SETTLE | 4 | band under test | BAND_SETTLE cycles (4) |
| BAND_COUNT | 5 | band under test | 32 cycles counted |
| BAND_CHOOSE | 6 | | one cycle |
| KV_SETTLE | 7 | preset at 0.25 V, then at 0.40 V | PRESET_SETTLE x 4 cycles (16) |
| KV_COUNT | 8 | as above | 128 cycles counted (256 with KV_LONG), twice |
| CHECK | 9 | preset held | one cycle |
| RELEASE | 10 | preset at the nearest tap | PRESET_SETTLE x 2 cycles (8), skipped when the nearest tap is the one held |
| PULL_IN | 11 | preset off, pumps on | PULL_IN x 32 cycles (none by default) |
| RUN | 12 | preset off, pumps on, lock detector running | restart, ndiv change, loss of lock with restart set |
| FAIL | 13 | preset 0.325 V, pumps off, cal_fail | restart or ndiv change |

The specification asks for lock within 3 us of reset release, band search included (a stretch row), which is 750 reference cycles. The table gives the budget as `make model CORNER=tt MODEL_NDIV=2` runs it on this revision (real-number models). The same cycles are taken at every corner and N.

| Step | Cycles | Ends at (us after reset release) |
|---|---|---|
| reset synchroniser and IDLE | 2 | 0.009 |
| STARTUP, ring wait | 17 | 0.077 |
| STEADY, one window of band 32 | 32 | 0.205 |
| first probe, band 32, compared with the window before | 32 | 0.333 |
| five more probes, 4 + 32 cycles each | 180 | 1.053 |
| BAND_CHOOSE | 1 | 1.057 |
| Kv at the 0.25 V tap, 17 + 128 cycles | 145 | 1.637 |
| Kv at the 0.40 V tap, 17 + 128 cycles | 145 | 2.217 |
| CHECK | 1 | 2.221 |
| RELEASE to the middle tap, 8 + 1 cycles | 9 | 2.257 |
| pumps on | 1 | 2.261 |
| four lock windows and the lock register | 130 | 2.781 |
| a fifth window, when the first one holds the phase acquisition | 32 | 2.909 |

The earlier sequence took 1794 cycles (7.18 us). It waited 76 cycles for the ring and two 128-cycle steady windows, settled each band probe for 8 cycles, measured three 256-cycle Kv windows after 48 cycles of preset settling each, always waited 49 cycles at RELEASE and 129 cycles of pull-in. Each window here is argued below from the count's resolution and from what it must wait for.

A restart (the RESTART bit, a new ndiv, or a loss of lock with RESTART_ON_LOSS set) goes to PRESET, which moves vint back to 0.325 V and searches again without the start-up wait and without the steady windows, since the ring is running. Restarts are ignored in STARTUP and STEADY, which read ndiv live anyway. Clearing ENABLE returns to IDLE from any state.

### Ring start-up

The ring starts with its supply. Today's ring is within 1 % of its final frequency 86.8, 107.6 and 61.6 ns after the supply ramp at tt, ss and ff (ring bench startup_ns), and its bias settles with a time constant of 18.9, 23.4 and 13.4 ns (ring_startup_s in tests/cases/model_*.txt). A band search on a ring that is still speeding up reads every band as too slow and ends in a band that is too fast.

We wait 16 cycles, so the first window starts 77 ns after reset release even when the supply comes up with the release. The sequencer counts band 32 for one 32-cycle window, and the search's first probe counts the same band right after it. When the two agree within two counts, the probe stands as the first step of the search. For a start f(t) = f_final (1 - exp(-t/tau)), two contiguous windows of length Tw that start at t differ by

    C (tau / Tw) (1 - exp(-Tw/tau))^2 exp(-t/tau)

counts, with C the settled count of one window. Band 32 counts C = 90 in 32 cycles at ss, so at t = 77 ns the pair differs by 0.60 counts for a ring that starts at reset release, and by 0.10 counts in the model, whose ring starts 41 ns before it. A ring at a constant frequency gives two contiguous windows at most one count apart, so the limit of two never holds a settled ring back.

When the pair differs by more, the ring is starting slowly, and the sequencer falls back to 128-cycle windows until two agree within two counts. A short window cannot judge a slow start. With tau = 528 ns (the first loop's ring bias with slow passives, design review V6) two 32-cycle windows of band 32 differ by 15 counts at the start, and by under two while the ring is still 8 % slow, so a pair of short windows would pass it too early.

What the rule guarantees follows from the counts. Each window is exact to one count at each end, so a pair within two counts means the true change between the windows was under four counts. For an exponential start the later window is then short of the settled count by less than 4 / (exp(Tw/tau) - 1) counts. For tau = 528 ns and Tw = 512 ns that is 2.4 of the 359 counts of band 32 at ss (0.68 %). The deficit falls to 0.53 % by the first probe 32 cycles later and to about 0.1 % by the last probes, which decide the band, well inside the one count of a 32-cycle probe (0.5 to 0.8 %). The case v6_slow_start_ss runs this start: the short pair fails, the long windows wait it out, and the band is right, with lock after 6.0 us. A start far slower still, whose windows change by under four counts in 512 ns while the ring is slow, would pass the rule, but such a ring is not starting at all, and the Kv check or the lock detector then fails it.

## Band search

The search sets one bit a step, from bit 5 down, and counts ck4 over 32 cycles with vint at 0.325 V. A probe faster than the target (count above 32 M) keeps its bit, because a higher code is slower. After six steps the code c is the slowest band that was still fast, and c + 1 is the last band that read slow. Both were probed exactly, so the sequencer keeps their counts and picks whichever is nearer the target. For example, at N = 24 the target is 192 counts. If band 22 read 194 and band 23 read 187, band 22 is chosen.

The first probe (band 32) follows the steady window directly. Every later probe waits BAND_SETTLE cycles, 4 by default: one cycle for the band output's flop and three for the count pipeline, so the first ck4 edge counted is the first one of the new band. The bank switches settle within a few ring cycles, a small part of a reference cycle. With the band override set, the search is skipped and the Kv measurement runs in the override band after two agreeing 128-cycle steady windows.

## Kv measurement and trim

With the chosen band, the preset moves to 0.25 V, settles for PRESET_SETTLE x 4 cycles, and ck4 is counted over W = 128 reference cycles (256 with KV_LONG set). The same is done at 0.40 V. The difference D between the two counts gives

    Kvi = D x 4 x f_ref / (W x 0.15 V)

in Hz/V of the ring. At tt, N = 24, `make model` gives D = 60 counts (Kvi = 3.1 GHz/V). Each count is exact to one at each end, so D is good to two counts, 3.3 % here and 5.6 % at the smallest D of the logic bench's cold starts (D = 36 at ss, N = 16, Kvi = 2.0 GHz/V over the ss taps). A step of icp moves Ip by 7 to 14 %, so two counts move icp by at most one step, and only near a rounding edge (r5_trim_edges_tt). The bandwidth that follows is a row of the model bench (doc/model.md).

The settling is sized from the preset's time constant and the count's integral error. vint approaches the tap as dv exp(-t/tau), so a window that starts t after the preset moved miscounts by (Kvi/4) dv tau exp(-t/tau) ck4 edges. Of the 16 settling cycles one goes to the preset output's flop and three to the count pipeline, which leaves 13 cycles (52 ns). With preset_tau 17.2, 23.3 and 12.2 ns at tt, ss and ff (tests/cases/model_*.txt, a little above the 16.3, 22.4 and 11.3 ns that the model bench measured on this revision) and the local gain at the tap, the two windows together miscount by at most 0.21, 0.51 and 0.04 counts, 0.3, 0.8 and 0.1 % of D. Both errors shorten D, and together they stay well under its two counts of resolution. We measure the 0.25 V tap first because vint sits at 0.325 V after the search, so only the second move spans the whole 150 mV.

The crossover is wc = Kvp Ip Rp / N (Kvp in Hz/V gives rad/s). The pump bias holds Ip Rp at (7 + icp) x 0.13 V, and Kvp = r Kvi with r = Kvp/Kvi, which the ring bench gives as 0.251, 0.217 and 0.292 at tt, ss and ff in the band nearest 6 GHz. Putting Kvi from the counts into wc = 2 pi x 6.6 MHz gives

    7 + icp = K x M / D,   K = wc x W x 0.15 V / (r x f_ref x 0.13 V)

For W = 128, r = 67/256 and f_ref = 250 MHz, K = 93.6, and twice that for W = 256. The quotient is rounded to the nearest step and clamped, so icp runs from 0 (7 Iu) to 7 (14 Iu). At tt, N = 24, D = 60 gives 93.6 x 6 / 60 = 9.36, so icp is 2.

The crossover target is 6.6 MHz, not the plan's 5.5 MHz. Kvp / Kvi falls to 0.22 at ss, and at 5.5 MHz the closed-loop bandwidth there sat under the 6 MHz floor (5.75 MHz at ss, N = 28, in a model bench run on an earlier revision that did not land). The trim knows neither the corner's Kvp/Kvi nor its Iu Rp, so the crossover that it reaches moves with the corner. With the pump currents, Rp and Kvp/Kvi of tests/cases/model_*.txt it comes to 5.9 to 6.4 MHz at tt, 5.0 to 5.5 MHz at ss and 6.8 to 6.9 MHz at ff in the logic bench's cold starts.

txpll_trim holds K as the parameter CROSSOVER_KHZ (6600) and takes r from the KV_RATIO register (67/256 = 0.262 by default), and computes it at elaboration with 2 pi as 710/113. No divider is built. Instead, icp counts how many of the rounding thresholds 7.5, 8.5, ... 13.5 the quotient passes, each as one comparison of K M against a constant multiple of D.

## Calibration check

The target T = M W must lie between the two counts, c(0.25) <= T <= c(0.40). The ring's frequency rises with vint, so the loop then locks with vint between those taps, whatever the shape of the ring's curve. The taps are a ladder off vdd, so in volts the accepted window is 0.25 to 0.40 V at tt, 0.2375 to 0.38 V at ss and 0.2625 to 0.42 V at ff (preset taps in tests/cases/model_*.txt). That is inside the 0.20 to 0.45 V over which the pumps are specified at every corner.

The earlier check fitted a parabola through three taps and extended it by 5/3 of the tap spacing. Its window was documented as 0.20 to 0.45 V, which holds at tt, but with the ladder's taps it reached 0.190 to 0.4275 V at ss and 0.210 to 0.4725 V at ff, and beyond the taps it trusted the parabola. A ring whose gain falls towards 0.20 V faster than the parabola says then passed a target that it reaches only outside the window. In r8_slow_end_cubic_outside_ss the ss ring carries a cubic term of -3 per cubic volt about 0.325 V, which leaves its relative gain at 0.20 V at 0.10 per volt instead of 0.24, and the target lies 1 % beyond the 0.2375 V tap. Run against the earlier RTL, that case locked with vint at 0.204 V and still falling, where this check raises cal_fail.

We give up the reach beyond the taps, 0.5 to 1.3 % of frequency at the slow end of a band and 3.2 to 5.1 % at the fast end (model parameters of the three corners). The windows of neighbouring bands between their taps still overlap, by at least 2.8, 1.2 and 4.7 % at tt, ss and ff (bands 0 and 1, where the bank's steps are largest), so every frequency of the range lies inside some band's window, and the one retry in the neighbouring band reaches it when the search's band misses it by a little. The range ends keep their margin: band 0 at the 0.40 V tap runs 10.9, 8.6 and 14.0 GHz and band 63 at the 0.25 V tap 2.34, 1.63 and 3.44 GHz at tt, ss and ff, against 7.0 and 4.0 GHz.

If T lies beyond the fast end, the sequencer tries the next faster band once, and beyond the slow end the next slower band. If the neighbour fails too, if there is no neighbour, or if D is zero or negative (a stopped or broken ring), the sequencer goes to FAIL and raises cal_fail. Lock is never raised in FAIL.

When T is inside, the tap nearest the straight-line prediction of vint is kept for the release: the 0.25 V tap when T lies within a quarter of D above c(0.25), the 0.40 V tap when it lies within a quarter of D below c(0.40), and the 0.325 V tap otherwise. The search chose the band nearest the target at 0.325 V, so this is mostly the middle tap. When it is the 0.40 V tap, which the preset still holds after the second count, RELEASE is skipped. Otherwise RELEASE waits PRESET_SETTLE x 2 = 8 cycles, and the pumps come on 10 cycles (40 ns) after the preset moved, with at most 18 % of the 71 mV step left at ss. The pull-in needs vint near the tap, not a settled count, and those 13 mV are worth about 0.3 ck4 cycles of phase at ss.

## Lock detector

The detector starts with the pumps, since PULL_IN is 0 by default. It sums ck4 over 32-cycle windows, compares each window with 32 M and adds the difference to the slip. The slip is the phase that the ring has gained on the reference since it was last cleared, in ck4 cycles.

| Condition at the end of a window | Before lock | After lock |
|---|---|---|
| slip within +-1 | count the window, lock after 4 in a row | keep the slip |
| slip 2 or more either way | clear the slip and the window count | loss: lock drops, lol is set, slip cleared |

div_count starts at any phase against the reference, so the pumps first pull the phase in by up to M ck4 cycles. The proportional path does this within about 25 cycles, with vprop at a rail for the first dozen. When the acquisition moves the slip by two or more, the first window fails, the slip is cleared at the present phase, and lock follows one window later (2.91 instead of 2.78 us).

While the integral path then pulls vint from the tap to its target, the proportional path holds a phase offset of Kvi dv / wc ring cycles, which decays with the slow closed-loop pole. The nearest tap keeps dv under 37.5 mV, which at tt is at most about 0.8 ck4 cycles. In the model bench's runs the loop locked within 35 mV of the middle tap. If that offset still moved the slip by two after lock, the detector would report a false loss and restart the sequence, and this is why the earlier sequence waited 129 cycles before the detector started. A sweep of cold starts at every corner and N with the reference delayed by 0 to 3750 ps in 250 ps steps (192 runs of `build/model/cold_start_obj/cold_start +params=tests/cases/model_C.txt +ndiv=K +settle=600 +ref_offset_ps=X` after `make model`) locked after 2.78 us in 59 runs and after 2.91 us in 133, and lol stayed clear for the 600 cycles after lock in every run. The logic bench's cold starts hold lock for eight windows with every window at 32 M within one.

In true lock with fb edges on the sampling reference edge, windows read 32 M + 1 and then 32 M - 1, and the slip stays within one. A ring held 25 % off target or a stopped ck4 fails every window and never locks.

The detector resolves one ck4 cycle over its four windows, and we keep that edge as it is. A ring a quarter count a window fast (0.13 % at M = 6) gains one count in four windows, which the rule cannot tell from a locked ring that toggles between 32 M + 1 and 32 M - 1. Lock therefore rises after the fourth window, and the slip reaches two by the eighth, which is a loss with lol set and, with RESTART_ON_LOSS, a restart. A ring that far off its target is not under loop control, and the sticky lol reports it. A detector that waited for more windows would only move the same edge to a smaller offset and add its windows to every lock. With RESTART_ON_LOSS cleared the detector starts again after the loss, so lock comes back for at most four windows at a time (w7_quarter_count_tt).

After a loss, lol stays set until a 1 is written to its bit. With RESTART_ON_LOSS set the sequence restarts from PRESET, and otherwise the detector keeps trying to lock again with the pumps on. The lock output is the detector's lock in RUN and never with cal_fail.

## Registers

The register port writes one byte a reference cycle (reg_we, reg_addr, reg_wdata). Reads return the addressed register one cycle after reg_addr. Writes during the two cycles after reset release are lost to the reset synchroniser. Unmapped addresses read 0.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | read/write | 0 ENABLE, 1 RESTART_ON_LOSS, 2 BAND_OVERRIDE, 3 ICP_OVERRIDE, 4 SKIP_CAL, 5 KV_LONG, 7 RESTART (write 1 to restart, reads 0) | 0x03, or 0x1f with SKIP_CAL |
| 0x1 | NDIV | read/write | 1:0 ndiv, M = 4 + ndiv; a new value restarts the sequence | OVERRIDE_NDIV |
| 0x2 | BAND_VALUE | read/write | 5:0 band used with BAND_OVERRIDE | OVERRIDE_BAND |
| 0x3 | ICP_VALUE | read/write | 2:0 icp used with ICP_OVERRIDE | OVERRIDE_ICP |
| 0x4 | STARTUP_WAIT | read/write | ring start-up wait in units of 4 cycles | 4 (64 ns) |
| 0x5 | PRESET_SETTLE | read/write | preset settling before a Kv count in units of 4 cycles, and the release waits half of it | 4 (64 ns) |
| 0x6 | BAND_SETTLE | read/write | cycles before each band probe is counted | 4 |
| 0x7 | PULL_IN | read/write | 32-cycle windows between pump enable and the lock detector's start | 0 |
| 0x8 | STATUS | read, write 1 to clear lol | 0 lock, 1 lol, 2 cal_fail, 7:4 state code | 0x00, or 0xc0 with SKIP_CAL |
| 0x9 | BAND | read | band on the output | |
| 0xA | ICP | read | icp on the output | |
| 0xB | KV_DIFF_LOW | read | D, bits 7:0 | 0 |
| 0xC | KV_DIFF_HIGH | read | D, bits 12:8, sign extended | 0 |
| 0xD | SLIP | read | present slip, signed | 0 |
| 0xE | KV_RATIO | read/write | Kvp/Kvi of the ring for the trim, in 1/256 | KV_RATIO |

With BAND_OVERRIDE set, the band output takes BAND_VALUE in every state outside the start-up and the search, and with ICP_OVERRIDE set, icp takes ICP_VALUE in every state. The calibrated values are kept for when an override is cleared. SKIP_CAL makes every start and restart go straight to RUN: no preset, pumps on at once, no pull-in wait, and the lock detector running. Since restarts are ignored while the ring starts, SKIP_CAL written after reset takes effect at the next start from IDLE (clear ENABLE, then set it with SKIP_CAL) or at a restart after the start-up.

## Parameters

| Parameter | Default | Use |
|---|---|---|
| SKIP_CAL | 0 | reset value of SKIP_CAL, BAND_OVERRIDE and ICP_OVERRIDE; with 1 the logic is in RUN from reset |
| OVERRIDE_BAND | 32 | reset value of BAND_VALUE and of the calibrated band |
| OVERRIDE_ICP | 3 | reset value of ICP_VALUE and of the calibrated icp |
| OVERRIDE_NDIV | 2 | reset value of NDIV |
| CROSSOVER_KHZ | 6600 | trim target |
| KV_RATIO | 67 | reset value of the KV_RATIO register, Kvp/Kvi in 1/256 |

With SKIP_CAL = 1 and the three codes a transistor run can start in lock with the lock detector running as soon as the reset synchroniser releases, two reference cycles after rst_n. The d_cosim wrapper rtl/cosim/txpll_cosim.v does this in the loop bench (doc/cosim.md).

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_ref | in | 1 | reference, 250 MHz |
| rst_n | in | 1 | reset, active low, asynchronous assert, released through a synchroniser in each domain |
| ck4 | in | 1 | ring / 4 from div_tspc, up to 3.6 GHz |
| reg_we, reg_addr, reg_wdata | in | 1, 4, 8 | register write port |
| reg_rdata | out | 8 | register read data |
| band | out | 6 | ring band, 0 fastest, 63 slowest |
| icp | out | 3 | proportional pump current, Ip = (7 + icp) Iu |
| ndiv | out | 2 | divider, M = 4 + ndiv |
| pump_en | out | 1 | both pumps on |
| preset_en | out | 1 | vint held at the preset tap |
| preset_sel | out | 2 | tap: 00 0.25 V, 01 0.325 V, 10 0.40 V |
| lock | out | 1 | locked |
| cal_fail | out | 1 | calibration failed |
| lol | out | 1 | loss of lock seen, sticky |
| cycle_count | out | 8 | ck4 edges in the last reference cycle |

Every output is a flop in the reference domain, so none glitches during a state change.


## Verification

`make logic` lints rtl/ with Verilator -Wall (no waivers), runs the reset test in Icarus and then the testbench around the real-number model (benches/logic.py, the sign-off's `logic` bench). The reset test (tests/logic/txpll_reset_tb.sv) releases reset with both clocks running and reports every output that is unknown at any clock edge after reset is asserted, once with SKIP_CAL = 0 and once with 1. The testbench (tests/logic/txpll_logic_tb.sv) runs one case per simulation, with the model's parameters from tests/cases/model_tt.txt, model_ss.txt and model_ff.txt. A second copy of the model, held at a preset, measures the bands that the logic chose, so the checks do not rely on the logic's own counts. The expected reset values and the trim law's constants (6.6 MHz, 0.15 V between the Kv taps, Iu Rp = 0.13 V, Kvp/Kvi = 67/256, 128-cycle windows) are typed in the testbench rather than read from the design.

Three rules hold in every case. Lock is never raised with cal_fail. When lock rises, the testbench's own count of ck4 edges over the last four windows is within three of 128 M. The pumps come on only after vint was held at both Kv taps for a window each since the pumps were last off, unless the testbench set SKIP_CAL. Two earlier rules, pumps on while the preset holds vint and lock with the pumps off, checked signals that decode the same state register and could not fire, so they were replaced by the last two.

| Case | Checks |
|---|---|
| lint_rtl | Verilator -Wall on rtl/ gives no warning |
| cold_nN_corner (N = 16 to 28, tt, ss, ff) | lock, no cal_fail, 32 M counts a window for eight windows in lock, vint in lock within 0.20 to 0.45 V, band nearest the target at 0.325 V within one count, D within 3 counts of the probe's, icp the nearest step of the trim law applied to D (either step within 0.02 of a rounding edge). The crossover that icp gives with the corner's pump currents, Rp and Kvp/Kvi is printed |
| cold_n24_kv_long_tt | the cold start at N = 24 with KV_LONG set, 256-cycle Kv windows |
| phase_P_tt | the cold start at N = 24 with the reference started at eight phases across its period |
| cal_fail_fscale_0p5_tt, cal_fail_fscale_0p4_ff | ring at half speed (tt) or 0.4 of its speed (ff) for N = 28: cal_fail, pumps off, never lock. At ff the half-speed ring reaches 7.09 GHz, so the loop locked there and the case used 0.4 instead |
| ndiv_change_tt, ndiv_change_no_restart_on_loss_tt | ndiv 2 to 3 in lock, with RESTART_ON_LOSS set and cleared: lock drops, the sequence restarts, new lock at 7 counts a cycle and the right band |
| ndiv_change_skip_cal | ndiv changed in lock with SKIP_CAL: lock falls on the write edge and stays low with ck4 at 6/7 of the new target |
| loss_restart_tt, loss_hold_tt | ring 15 % faster in lock: lol set and the sequence restarts and locks again, or with restart cleared stays in RUN until lol is cleared by writing 1 |
| registers | reset values, every writable register written and read back, read-only status, overrides on the outputs |
| skip_cal_tt | SKIP_CAL with the calibrated codes: pumps on at once, lock within 400 cycles |
| r7_lock_detect | in RUN through SKIP_CAL, ck4 at 80/64 of the target and stopped ck4 for 200 windows give no lock, ck4 on target with edges jittered by 3 ps about the reference edge locks with no loss for 200 windows, and stopped ck4 from reset gives cal_fail. Before this revision the first two parts ran while the sequencer was still calibrating, so they could not fail |
| w7_quarter_count_tt | ck4 a quarter count a window fast with restart cleared: lock after four windows, loss within four more, and afterwards lock for at most four windows at a time |
| v6_slow_start_ss | ss with the ring's start-up time constant set to 528 ns (the first loop's, design review V6): the steady windows wait it out and the band is still right |
| v7_fastest_band_ff | Kv measured in band 0 at ff with the ring scaled so that ck4 runs at 3.6 GHz at the 0.40 V tap: the logic's counts match the testbench's, cal_fail for N = 28; then a search at the corner's own speed finds the right band |
| r5_trim_edges_tt | icp at every rounding edge with counts off by up to 2: within one step, and the exact rounding otherwise |
| r8_fast_end_*_ff, r8_slow_end_*_ss | fastest band at ff and slowest at ss, with the ring scaled so that the target is 1 % inside the count at the outer tap (lock with vint between the outer taps) or 1 % outside (cal_fail) |
| r8_slow_end_cubic_*_ss | the same at the slow end with a cubic term of -3 per cubic volt in the ring (ring_a3, optional in the parameter file), which flattens the ring below its 0.25 V tap |

The planted fault tests/faults/band_search_sign.patch reverses the comparison of the band search, and the testbench then fails. A copy of this revision with KV_RATIO 76 instead of 67 failed 29 of the 42 cases (every cold start and phase case on its icp, and the registers case on the reset value). That run is not kept as a fault.

The model parameters of the three corners are test inputs, written by scripts/model_cases.py from the figures of the landed block benches: the ring, pump and loop benches of a clean-clone CI run of revision c972707 and `CORNER=tt|ss|ff python3 benches/lpf.py` on this revision (same circuits), all on the schematic netlists. The ring's band table is fitted to within 2.18, 3.02 and 1.55 % at tt, ss and ff. The model bench measures these parameters itself at each corner.

## Results

Every figure here comes from the real-number models around the RTL, not from transistors.

| Run | Result |
|---|---|
| `python3 benches/logic.py` (and `signoff sim signoff/txpll.toml logic`) | 42 cases, 0 failures, unknown_outputs 0, lint clean, 56 s wall and 57 CPU-seconds for `signoff sim` from a fresh build on one core |
| the same with tests/faults/band_search_sign.patch applied to a copy | 34 of 42 cases fail (every cold start and phase case, the two ndiv changes and two losses after a cold start, skip_cal, the Kv-long cold start, V6, V7, R5 and five R8 cases) |
| `make model CORNER=tt MODEL_NDIV=2` | lock 2.91 us after reset release, band 14, icp 2, D = 60, settled static phase error +0.104 ps |
| `make model CORNER=ss MODEL_NDIV=2` | lock 2.91 us, band 6, icp 3, D = 54, +0.082 ps |
| `make model CORNER=ff MODEL_NDIV=2` | lock 2.91 us, band 28, icp 1, D = 69, +0.134 ps |
| `signoff sim signoff/txpll.toml model --corner tt`, `ss`, `ff` (blocks measured on the schematic netlists) | lock_us 2.909 at every corner (2.78 or 2.91 us at each N), bandwidth 7.83 to 7.91, 7.54 to 8.29 and 8.50 to 8.54 MHz, peaking at most 0.62, 0.39 and 0.76 dB (doc/model.md) |

The static phase error of `make model` is fb minus the nearest reference edge, the mean of 20 cycles after 1000 cycles in lock. At tt it matches the integral pumps' balance by hand: t_on (Idn - Iup) / Iup = 34.34 ps x 0.117 uA / 38.73 uA = 0.104 ps. After only 200 cycles in lock the ss run still read +7.9 ps, since the slow closed-loop pole there is about 430 ns.

With the fault applied, the four R8 cases at ss stopped on Verilator's convergence limit (the ring model's wake-up scheduling at a ring scaled far from its band) instead of a verdict. They count as failed cases; on the unpatched design no case reaches that limit.
