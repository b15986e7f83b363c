# Control logic in the transistor decks

The loop bench's whole-PLL transistor deck takes its control lines from the real txpll_ctrl. The logic runs inside ngspice as an XSPICE d_cosim instance, which ngspice's vlnggen script builds with Verilator into a shared library. The wrapper txpll_cosim (rtl/cosim/txpll_cosim.v) sets SKIP_CAL, so the sequencer is in RUN from reset with the pumps on, the preset off on its middle tap, and band, icp and ndiv on the override codes. These codes are the wrapper's parameters (OVERRIDE_BAND, OVERRIDE_ICP and OVERRIDE_NDIV), set at build time, and the register port is tied off.

The loop bench builds the library once a run, in its run folder (pllsim/cosim.py), after the ring fit has chosen the band, with ndiv = N/4 - 4 and the icp that the logic's own trim gives around the fitted ring. `make loop` takes icp 3. vlnggen runs Verilator with `-j 1` and `--x-initial-edge`.

## Ports

d_cosim passes one input vector and one output vector, and the first node of each is its most significant bit. tests/test_cosim.py checks that order with a small counter (tests/cases/cosim_counter.v).

| Bit | Node | Function |
|---|---|---|
| din[2] | ref | reference at the detector's input, after the bench's kit drivers |
| din[1] | ck4 | div_tspc output |
| din[0] | rst_n | reset, from a PWL source, released at 0.3 ns |
| dout[20:15] | band5_b to band0_b | band |
| dout[14:13] | ndiv1_b, ndiv0_b | ndiv |
| dout[12:10] | icp2_b to icp0_b | icp |
| dout[9] | en_b | pump_en |
| dout[8] | preset_en_b | preset_en |
| dout[7:6] | preset_sel1_b, preset_sel0_b | preset_sel |
| dout[5:1] | logic_count4 to logic_count0 | cycle_count |
| dout[0] | logic_lock | lock |

d_cosim holds every output at 0 until its first evaluation, after the operating point, so a line sent plainly would start at the wrong level on every bit that resets high. Each control line therefore leaves the wrapper as the XOR of its level with its reset level. In the deck a d_inverter restores the level on the lines that reset low, and a dac_bridge (0 to vdd, 20 ps edges) drives the inverted level onto `<name>_b`, which feeds the line's INVx2 driver cell. Without `--x-initial-edge` a reset held low from time 0 is no edge to Verilator, and the flops would start at 0 instead of their reset values. ref, ck4 and rst_n enter through adc_bridges with both thresholds at vdd/2. The bridges, the inverters and d_cosim have 1 ps delays, since XSPICE defaults to 1 ns.

## The count read back

A reference edge registers the ck4 count of the cycle that ended two edges before it, and the first two edges after reset release go to the reset synchroniser. Cycle 2 is therefore the first that the logic counts whole, so the 20-cycle run without the step reports cycles 2 to 17 and the 14-cycle step run cycles 2 to 11. The bench reads the five count nodes 0.2 ns after each reference edge, and a node between 20 % and 80 % of vdd fails the read. The count must be N/4 in every reported cycle, and the misses are printed as logic_count_misses.

In the loop bench run at tt on 583d0d4 (`CORNER=tt python3 benches/loop.py`) the logic counted 6 in each of cycles 2 to 17 of both runs. The reference sampled the Gray count 48 ps after the ck4 edge that makes fb, because div_count retimes fb by a flip-flop and an inverter, and 28 ps after it once the 20 ps step has moved the reference, so the sample stays clear of the count's transition.

## Cost

On 583d0d4 the base transistor run at tt (band 14, N = 24), cut to five reference cycles, was run from the same start with fixed control lines and with the logic, twice each, one run at a time.

| Run | CPU-s | Newton iterations | Time points |
|---|---|---|---|
| fixed lines | 130.4 and 146.2 | 29833 | 7627 |
| txpll_ctrl in d_cosim | 144.9 and 134.5 | 29855 | 7639 |
| txpll_ctrl alone on the same ref and ck4 waves | 1.11 and 0.99 | | 31443 |

The logic costs 1.0 % more on the means, well inside the 12 % spread between equal runs on the shared machine. The library build adds about 10 CPU-seconds to a bench run. fb's edges in the two runs differ by at most 64 fs. The lock detector needs 128 reference cycles after its first full window, so it acts only in `make loop` (benches/loop_full.py), which prints the logic's lock flag with its progress.
