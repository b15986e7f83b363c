# Control logic

`txpll_ctrl` (rtl/, one module a file) starts the PLL, sets its band and loop gain, and watches its lock. It runs on the 250 MHz reference and measures the ring by counting ck4 (the ring divided by four) over windows of reference cycles, M = N/4 = 4 + ndiv edges a cycle on target. ck4 reaches 3.6 GHz in the fastest band at ff, so its domain holds only a 5-bit counter and a Gray register, which the reference domain samples through two flops. Every window's sum is therefore exact to one count at each end.

## Calibration and lock

After reset release the sequencer holds vint at the 0.325 V preset tap with the pumps off and runs these steps, each counted in reference cycles:

| Step | States | Cycles |
|---|---|---|
| reset synchroniser | IDLE | 2 |
| ring wait | STARTUP | 17 |
| one window of band 32 | STEADY | 32 |
| band search, six 32-cycle probes | BAND_SETTLE, BAND_COUNT, BAND_CHOOSE | 213 |
| Kv counts at the 0.25 V and 0.40 V taps, 128 cycles each | KV_SETTLE, KV_COUNT | 290 |
| window check, preset to the nearest tap, pumps on | CHECK, RELEASE | 11 |
| four good 32-cycle lock windows | RUN | 130 or 162 |

Lock thus follows reset release after 2.78 us, or 2.91 us when the first window still holds the phase acquisition, at every corner and N.

The first probe counts band 32 again. If it agrees with the steady window within two counts, it stands as the search's first step. Otherwise the ring is still speeding up, and the sequencer counts 128-cycle windows until two agree before it searches.

The search sets one band bit a step from bit 5 down, and a probe that counts more than 32 M keeps its bit, since a higher code is slower. Of the last fast and the last slow band the nearer wins. At N = 24, for example, the target is 192, and if band 22 reads 194 and band 23 reads 187, band 22 is chosen.

The two Kv counts differ by D, and Kvi = 4 D f_ref / (W x 0.15 V) for a window of W = 128 cycles (256 with KV_LONG). The crossover is wc = Kvp Ip Rp / N, where the pump bias holds Ip Rp at (7 + icp) x 0.13 V and Kvp = r Kvi, with r = 67/256 from the KV_RATIO register. For a 6.6 MHz crossover this gives

    7 + icp = K M / D,   K = wc W 0.15 V / (r f_ref 0.13 V) = 93.6 for W = 128

rounded to the nearest step and clamped to 0 to 7. At tt and N = 24, D = 60 gives 9.36, so icp is 2. The trim assumes one Kvp/Kvi and one Iu Rp, so its crossover moves with the corner (pending as check.ring_gain_ratio).

The target W M must lie between the two Kv counts. The ring's frequency rises with vint, so the loop then locks between the outer taps (0.25 to 0.40 V at tt) whatever its curve ([Calibration window wider than documented](failure_logic_window_check.md)). A target outside is tried once in the neighbouring band. If that fails too, or D is not positive, the sequencer goes to FAIL, raises cal_fail and never raises lock. Otherwise the preset moves to the tap nearest the straight-line prediction of vint, and the pumps come on 8 cycles later, or at once when that tap is the 0.40 V one already held.

The lock detector adds each 32-cycle count's difference from 32 M to the slip, the ring's phase gain in ck4 cycles since the slip was cleared.

| Slip at the end of a window | Before lock | After lock |
|---|---|---|
| within one | window counted, lock after four in a row | kept |
| two or more | slip and window count cleared | loss, so lock drops, lol is set and the slip cleared |

The band is chosen once and is not tracked, so a later change of temperature or supply moves the vint that lock needs. A change that takes it out of 0.20 to 0.45 V, such as a warm-up from -40 C to 105 C at ss or a supply move across its +-5 % at tt, loses lock, and with RESTART_ON_LOSS the PLL calibrates again and is unlocked for about 3 us.

A loss with RESTART_ON_LOSS, the RESTART bit or a new ndiv starts the search again. SKIP_CAL sends every start straight to RUN on the override codes, which is how the loop bench's transistor runs start the logic ([Control logic in the transistor decks](cosim.md)).

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_ref, ck4, rst_n | in | 1, 1, 1 | reference, ring / 4, reset (asynchronous assert) |
| reg_we, reg_addr, reg_wdata | in | 1, 4, 8 | register write, one byte a cycle |
| reg_rdata | out | 8 | register addressed a cycle before |
| band, icp, ndiv | out | 6, 3, 2 | ring band (0 fastest), Ip = (7 + icp) Iu, M = 4 + ndiv |
| pump_en, preset_en, preset_sel | out | 1, 1, 2 | pumps on, vint held at tap 0.25, 0.325 or 0.40 V (00, 01, 10) |
| lock, cal_fail, lol | out | 1, 1, 1 | locked, calibration failed, loss seen (sticky) |
| cycle_count | out | 8 | ck4 edges in the last reference cycle |

Every output is a flop in the reference domain.

## Registers

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | read/write | 0 ENABLE, 1 RESTART_ON_LOSS, 2 BAND_OVERRIDE, 3 ICP_OVERRIDE, 4 SKIP_CAL, 5 KV_LONG, 7 RESTART | 0x03, 0x1f with SKIP_CAL |
| 0x1 | NDIV | read/write | 1:0 ndiv, a write restarts | 2 |
| 0x2, 0x3 | BAND_VALUE, ICP_VALUE | read/write | override codes | 32, 3 |
| 0x4 | STARTUP_WAIT | read/write | ring wait in units of 4 cycles | 4 |
| 0x5 | PRESET_SETTLE | read/write | Kv settling in units of 4 cycles, release waits half | 4 |
| 0x6 | BAND_SETTLE | read/write | cycles before each band probe | 4 |
| 0x7 | PULL_IN | read/write | 32-cycle windows from pump enable to the detector | 0 |
| 0x8 | STATUS | read, write 1 to clear lol | 0 lock, 1 lol, 2 cal_fail, 7:4 state code of txpll_sequencer | 0x00, 0xc0 with SKIP_CAL |
| 0x9, 0xA | BAND, ICP | read | codes on the outputs | |
| 0xB, 0xC | KV_DIFF_LOW, KV_DIFF_HIGH | read | D, bits 7:0 and 12:8 | 0 |
| 0xD | SLIP | read | present slip, signed | 0 |
| 0xE | KV_RATIO | read/write | Kvp/Kvi in 1/256 | 67 |

The parameters SKIP_CAL, OVERRIDE_BAND, OVERRIDE_ICP, OVERRIDE_NDIV and KV_RATIO set the reset values, and CROSSOVER_KHZ (6600) the trim's target.

## Verification and results

`make logic` lints rtl/ with Verilator -Wall (no waivers), runs the Icarus reset test and runs the logic bench (benches/logic.py), 42 cases around the real-number models. The models' parameters (tests/cases/model_*.txt) come from the ring, pump and loop benches of the clean-clone CI of c972707 and the lpf bench, and the expected values are typed in the testbench. Every figure below comes from the real-number models, not from transistors.

| Run | Result |
|---|---|
| logic bench (`signoff sim`) on 0931cc6 | 42 cases, 0 failures, no unknown output, lint clean, 57 CPU-seconds |
| the same with tests/faults/band_search_sign.patch | 34 of 42 cases fail, four of them by stopping on Verilator's convergence limit |
| `make model CORNER=tt`, `ss`, `ff` on 0931cc6, N = 24 | lock after 2.91 us at each corner, with band 14, 6 and 28, icp 2, 3 and 1, and D = 60, 54 and 69 |
| logic bench in the clean-clone CI of c9104a5 | 0 failures of 42 |

The model bench's lock time, bandwidth and peaking after this trim are in [Model bench, Results](model.md#results).
