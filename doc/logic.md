# Control logic

`txpll_ctrl` (rtl/) starts the PLL, trims its bandwidth and watches its lock. It runs on the 250 MHz reference, and a small second domain on ck4 (ring / 4 from div_tspc) counts ring cycles. Every measurement in the logic is the number of ck4 edges over a window of reference cycles, so a count of M per reference cycle means the ring is on target (N = 4 M). Counting ck4 instead of fb gives M times the resolution.

After reset the sequencer holds vint at the 0.325 V preset, waits for the ring to start, searches the band, measures the integral gain Kvi at the preset taps, picks the proportional pump current from it, and then releases the preset and enables both pumps. The lock detector takes over from there.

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
| STARTUP | 1 | preset 0.325 V, band 32 | STARTUP_WAIT x 4 cycles have passed (304 ns) |
| STEADY | 2 | as above | two 128-cycle counts differ by one or less, or after 63 windows |
| PRESET | 3 | preset 0.325 V, band 32 | PRESET_SETTLE x 4 cycles after a restart, one cycle after STEADY |
| BAND_SETTLE | 4 | band under test | BAND_SETTLE cycles |
| BAND_COUNT | 5 | band under test | 32 cycles counted |
| BAND_CHOOSE | 6 | | one cycle |
| KV_SETTLE | 7 | preset at 0.25, 0.40, then 0.325 V | PRESET_SETTLE x 4 cycles |
| KV_COUNT | 8 | as above | 256 cycles counted, three times |
| CHECK | 9 | | one cycle |
| RELEASE | 10 | preset at the nearest tap | PRESET_SETTLE x 4 cycles |
| PULL_IN | 11 | preset off, pumps on | PULL_IN x 32 cycles (512 ns) |
| RUN | 12 | preset off, pumps on, lock detector running | restart, ndiv change, loss of lock with restart set |
| FAIL | 13 | preset 0.325 V, pumps off, cal_fail | restart or ndiv change |

A band search on a ring that is still speeding up picks a band that is too fast. The first loop's ring bias followed vddosc with a time constant of about 400 ns (528 ns with slow passives); today's ring is within 1 % of its final frequency 86.8, 107.6 and 61.6 ns after the supply ramp at tt, ss and ff (ring bench startup_ns). We wait the programmed time and then keep counting in 128-cycle windows until two windows agree within one count, so a slower start is waited for as well. With an exponential start-up this leaves about 0.2 % of frequency to go, a small part of a band step (about 3 %). In `make model` at tt, N = 24, the pumps come on 6.14 us after reset release and lock follows at 7.18 us, so the 3 us lock-time stretch row is missed by this sequence; the two 128-cycle steady windows, the three 256-cycle Kv windows and the four lock windows are most of it. The lock time is a row of the model bench, which is not built yet (pending).

A restart (the RESTART bit, a new ndiv, or a loss of lock with RESTART_ON_LOSS set) goes to PRESET, which moves vint back to 0.325 V and searches again without the start-up wait. Restarts are ignored in STARTUP and STEADY, which read ndiv live anyway. Clearing ENABLE returns to IDLE from any state.

## Band search

The search sets one bit a step, from bit 5 down, and counts ck4 over 32 cycles with vint at 0.325 V. A probe faster than the target (count above 32 M) keeps its bit, because a higher code is slower. After six steps the code c is the slowest band that was still fast, and c + 1 is the last band that read slow. Both were probed exactly, so the sequencer keeps their counts and picks whichever is nearer the target. For example, at N = 24 the target is 192 counts. If band 22 read 194 and band 23 read 187, band 22 is chosen.

The first probe (band 32) follows the start-up directly. Every later probe waits BAND_SETTLE cycles (8 by default) for the new band and the count pipeline before it counts. With the band override set, the search is skipped and the Kv measurement runs in the override band.

## Kv measurement and trim

With the chosen band, the preset moves to 0.25 V, settles for PRESET_SETTLE x 4 cycles (192 ns by default, against 150 ns to 1 mV in the filter), and ck4 is counted over W = 256 reference cycles (128 with KV_LONG cleared). The same is done at 0.40 V and then at 0.325 V. The difference D between the counts at 0.40 V and 0.25 V gives

    Kvi = D x 4 x f_ref / (W x 0.15 V)

in Hz/V of the ring. At tt, N = 24, `make model` gives D = 120 counts (Kvi = 3.1 GHz/V), so the count resolution of two counts is under 2 %.

The crossover is wc = Kvp Ip Rp / N (Kvp in Hz/V gives rad/s). The pump bias holds Ip Rp at (7 + icp) x 0.13 V, and Kvp = r Kvi with r = Kvp/Kvi, which the ring bench gives as 0.251, 0.217 and 0.292 at tt, ss and ff in the band nearest 6 GHz. Putting Kvi from the counts into wc = 2 pi x 6.6 MHz gives

    7 + icp = K x M / D,   K = wc x W x 0.15 V / (r x f_ref x 0.13 V)

For W = 128, r = 67/256 and f_ref = 250 MHz, K = 93.6, and twice that for W = 256. The quotient is rounded to the nearest step and clamped, so icp runs from 0 (7 Iu) to 7 (14 Iu). At tt, N = 24, D = 120 gives 187.2 x 6 / 120 = 9.36, so icp is 2.

The crossover target is 6.6 MHz, not the plan's 5.5 MHz. Kvp / Kvi falls to 0.22 at ss, and at 5.5 MHz the closed-loop bandwidth there sat under the 6 MHz floor (5.75 MHz at ss, N = 28, in a model bench run on an earlier revision that did not land). The model bench of the next step measures the bandwidth on this revision; until then the bandwidth rows are pending.

txpll_trim holds K as the parameter CROSSOVER_KHZ (6600) and takes r from the KV_RATIO register (67/256 = 0.262 by default), and computes it at elaboration with 2 pi as 710/113. No divider is built. Instead, icp counts how many of the rounding thresholds 7.5, 8.5, ... 13.5 the quotient passes, each as one comparison of K M against a constant multiple of D.

## Calibration failure

From the three counts we extend the ring's curve to the ends of the control window. The ring's gain is not constant over vint. In the model at tt (tests/cases/model_tt.txt) the relative frequency is 1 + 0.517 x + 1.80 x^2 for x = vint - 0.325 V, so the gain at 0.20 V is nearly zero. A straight line through the 0.25 V and 0.40 V counts would then promise about 2 % more reach at 0.20 V than the ring has, and a target there would pass the check and never lock. We therefore fit a parabola through the counts c(0.25), c(0.325) and c(0.40) and extend it by 5/3 of the tap spacing:

    c(0.45) = (40 c(0.40) + 10 c(0.25) - 32 c(0.325)) / 18
    c(0.20) = (10 c(0.40) + 40 c(0.25) - 32 c(0.325)) / 18

For a straight line these reduce to c(0.40) + D/3 and c(0.25) - D/3. The target T = M W lies inside the window when c(0.20) <= T <= c(0.45). The logic compares 18 T with the two numerators, so no divider is needed.

If T lies beyond the fast end, the sequencer tries the next faster band once, and beyond the slow end the next slower band. If the neighbour fails too, if there is no neighbour, or if D is zero or negative (a stopped or broken ring), the sequencer goes to FAIL and raises cal_fail. Lock is never raised in FAIL. Note that the counts at the search point alone would reject reachable targets at the window ends, which is why the check uses the measured curve.

When T is inside, the nearest tap to the predicted vint (on the straight line) is kept for RELEASE. A prediction below 0.2875 V releases from 0.25 V, above 0.3625 V from 0.40 V, and otherwise from 0.325 V. This shortens the pull-in at the ends of the window.

## Lock detector

After RELEASE the pumps run for PULL_IN windows (4, or 512 ns) before the detector starts. While the integral path pulls vint from the tap to its target, the phase error moves by up to about half a ck4 cycle. If the detector started at once it could lock with a slip of 1 and then read 2 a window later, a false loss and a needless restart. The detector starts when the sequencer enters RUN. It sums ck4 over 32-cycle windows, compares each window with 32 M and adds the difference to the slip. The slip is the phase that the ring has gained on the reference since it was last cleared, in ck4 cycles.

| Condition at the end of a window | Before lock | After lock |
|---|---|---|
| slip within +-1 | count the window, lock after 4 in a row | keep the slip |
| slip 2 or more either way | clear the slip and the window count | loss: lock drops, lol is set, slip cleared |

div_count starts at any phase against the reference, so before lock a failing window clears the slip and acquisition starts again from the present phase. In true lock with fb edges on the sampling reference edge, windows read 32 M + 1 and then 32 M - 1, and the slip stays within one. A ring held 25 % off target or a stopped ck4 fails every window and never locks.

After a loss, lol stays set until a 1 is written to its bit. With RESTART_ON_LOSS set the sequence restarts from PRESET, and otherwise the detector keeps trying to lock again with the pumps on. The lock output is the detector's lock in RUN and never with cal_fail.

## Registers

The register port writes one byte a reference cycle (reg_we, reg_addr, reg_wdata). Reads return the addressed register one cycle after reg_addr. Writes during the two cycles after reset release are lost to the reset synchroniser. Unmapped addresses read 0.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | read/write | 0 ENABLE, 1 RESTART_ON_LOSS, 2 BAND_OVERRIDE, 3 ICP_OVERRIDE, 4 SKIP_CAL, 5 KV_LONG, 7 RESTART (write 1 to restart, reads 0) | 0x23, or 0x3f with SKIP_CAL |
| 0x1 | NDIV | read/write | 1:0 ndiv, M = 4 + ndiv; a new value restarts the sequence | OVERRIDE_NDIV |
| 0x2 | BAND_VALUE | read/write | 5:0 band used with BAND_OVERRIDE | OVERRIDE_BAND |
| 0x3 | ICP_VALUE | read/write | 2:0 icp used with ICP_OVERRIDE | OVERRIDE_ICP |
| 0x4 | STARTUP_WAIT | read/write | ring start-up wait in units of 4 cycles | 19 (304 ns) |
| 0x5 | PRESET_SETTLE | read/write | preset settling in units of 4 cycles | 12 (192 ns) |
| 0x6 | BAND_SETTLE | read/write | cycles before each band probe is counted | 8 |
| 0x7 | PULL_IN | read/write | 32-cycle windows between pump enable and the lock detector's start | 4 |
| 0x8 | STATUS | read, write 1 to clear lol | 0 lock, 1 lol, 2 cal_fail, 7:4 state code | 0x00, or 0xc0 with SKIP_CAL |
| 0x9 | BAND | read | band on the output | |
| 0xA | ICP | read | icp on the output | |
| 0xB | KV_DIFF_LOW | read | D, bits 7:0 | 0 |
| 0xC | KV_DIFF_HIGH | read | D, bits 12:8, sign extended | 0 |
| 0xD | SLIP | read | present slip, signed | 0 |
| 0xE | KV_RATIO | read/write | Kvp/Kvi of the ring for the trim, in 1/256 | KV_RATIO |

With BAND_OVERRIDE set, the band output takes BAND_VALUE in every state outside the start-up and the search, and with ICP_OVERRIDE set, icp takes ICP_VALUE in every state. The calibrated values are kept for when an override is cleared. SKIP_CAL makes every start and restart go straight to RUN: no preset, pumps on at once, no pull-in wait, and the lock detector running.

## Parameters

| Parameter | Default | Use |
|---|---|---|
| SKIP_CAL | 0 | reset value of SKIP_CAL, BAND_OVERRIDE and ICP_OVERRIDE; with 1 the logic is in RUN from reset |
| OVERRIDE_BAND | 32 | reset value of BAND_VALUE and of the calibrated band |
| OVERRIDE_ICP | 3 | reset value of ICP_VALUE and of the calibrated icp |
| OVERRIDE_NDIV | 2 | reset value of NDIV |
| CROSSOVER_KHZ | 6600 | trim target |
| KV_RATIO | 67 | reset value of the KV_RATIO register, Kvp/Kvi in 1/256 |

With SKIP_CAL = 1 and the three codes a transistor run can start in lock with the lock detector running as soon as the reset synchroniser releases, two reference cycles after rst_n. The d_cosim wrapper that does this in the loop bench is not built yet (pending, logic.cosim).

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

`make logic` lints rtl/ with Verilator -Wall (no waivers), runs the reset test in Icarus and then the testbench around the real-number model (benches/logic.py, the sign-off's `logic` bench). The reset test (tests/logic/txpll_reset_tb.sv) releases reset with both clocks running and reports every output that is unknown at any clock edge after reset is asserted, once with SKIP_CAL = 0 and once with 1. The testbench (tests/logic/txpll_logic_tb.sv) runs one case per simulation, with the model's parameters from tests/cases/model_tt.txt, model_ss.txt and model_ff.txt. A second copy of the model, held at a preset, measures the bands that the logic chose, so the checks do not rely on the logic's own counts.

| Case | Checks |
|---|---|
| lint_rtl | Verilator -Wall on rtl/ gives no warning |
| cold_nN_corner (N = 16 to 28, tt, ss, ff) | lock, no cal_fail, 32 M counts a window in lock, band nearest the target at 0.325 V within one count, icp within one step of the ideal from the measured Kv, D within 3 counts of the measured one |
| phase_P_tt | the cold start at N = 24 with the reference started at eight phases across its period |
| cal_fail_fscale_0p5_tt, cal_fail_fscale_0p4_ff | ring at half speed (tt) or 0.4 of its speed (ff) for N = 28: cal_fail, pumps off, never lock. At ff the half-speed ring reaches 7.09 GHz, so the loop locked there and the case used 0.4 instead |
| ndiv_change_tt, ndiv_change_no_restart_on_loss_tt | ndiv 2 to 3 in lock, with RESTART_ON_LOSS set and cleared: lock drops, the sequence restarts, new lock at 7 counts a cycle and the right band |
| loss_restart_tt, loss_hold_tt | ring 15 % faster in lock: lol set and the sequence restarts and locks again, or with restart cleared stays in RUN until lol is cleared by writing 1 |
| registers | reset values, every writable register written and read back, read-only status, overrides on the outputs |
| skip_cal_tt | SKIP_CAL with the calibrated codes: pumps on at once, lock within 400 cycles |
| r7_lock_detect | ck4 at 80/64 of the target and stopped ck4 for 200 windows: no lock; ck4 on target with edges jittered by 3 ps about the reference edge: lock and no loss for 200 windows; stopped ck4 from reset: cal_fail |
| v6_slow_start_ss | ss with the ring's start-up time constant set to 528 ns (the first loop's, design review V6), five times the programmed wait: the steady windows wait it out and the band is still right |
| v7_fastest_band_ff | Kv measured in band 0 at ff with the ring scaled so that ck4 runs at 3.6 GHz at the 0.40 V tap: the logic's counts match the testbench's, cal_fail for N = 28; then a search at the corner's own speed finds the right band |
| r5_trim_edges_tt | icp at every rounding edge with counts off by up to 2: within one step, and the exact rounding otherwise |
| r8_* | fastest band at ff and slowest at ss, with the ring scaled so that the target is 1 % inside the parabola's reach at the window end: lock; 1 % outside: cal_fail |

The planted fault tests/faults/band_search_sign.patch reverses the comparison of the band search, and the testbench then fails.

The model parameters of the three corners are test inputs, written by scripts/model_cases.py from the figures of the landed block benches: the ring, pump and loop benches of a clean-clone CI run of revision c972707 and `CORNER=tt|ss|ff python3 benches/lpf.py` on this revision (same circuits), all on the schematic netlists. The ring's band table is fitted to within 2.18, 3.02 and 1.55 % at tt, ss and ff. The model bench of the next step measures these parameters itself at each corner.

## Results

Every figure here comes from the real-number models around the RTL, not from transistors.

| Run | Result |
|---|---|
| `python3 benches/logic.py` (and `signoff sim signoff/txpll.toml logic`) | 38 cases, 0 failures; unknown_outputs 0; lint clean; 32 s wall from a fresh build, one core |
| the same with tests/faults/band_search_sign.patch applied to a copy | 31 of 38 cases fail (every cold start, phase, ndiv, loss, skip_cal, V6, V7, R5 and three R8 cases) |
| `make model CORNER=tt MODEL_NDIV=2` | lock 7.18 us after reset release, band 14, icp 2, D = 120, settled static phase error +0.104 ps |
| `make model CORNER=ss MODEL_NDIV=2` | lock 7.18 us, band 6, icp 3, D = 108, +0.082 ps |
| `make model CORNER=ff MODEL_NDIV=2` | lock 7.18 us, band 28, icp 1, D = 137, +0.134 ps |

The static phase error of `make model` is fb minus the nearest reference edge, the mean of 20 cycles after 1000 cycles in lock. At tt it matches the integral pumps' balance by hand: t_on (Idn - Iup) / Iup = 34.34 ps x 0.117 uA / 38.73 uA = 0.104 ps. After only 200 cycles in lock the ss run still read +7.9 ps, since the slow closed-loop pole there is about 430 ns.

With the fault applied, the two R8 cases at ss stopped on Verilator's convergence limit (the ring model's wake-up scheduling at a ring scaled far from its band) instead of a verdict. They count as failed cases; on the unpatched design no case reaches that limit.
