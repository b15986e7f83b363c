# Control logic in the transistor decks

The whole-PLL transistor deck of the loop bench takes its control lines from the real txpll_ctrl. The logic runs inside ngspice as an XSPICE d_cosim instance, compiled by Verilator through ngspice's vlnggen script into a shared library. The wrapper txpll_cosim (rtl/cosim/txpll_cosim.v) sets SKIP_CAL, so the sequencer is in RUN from reset with the pumps on, the preset off on its middle tap, and band, icp and ndiv on the override codes. The codes are the wrapper's parameters (OVERRIDE_BAND, OVERRIDE_ICP and OVERRIDE_NDIV), given at build time. The register port is tied off and never written.

The loop bench builds the library once a run, in its run folder (pllsim/cosim.py), after the ring fit has chosen the band, with ndiv = N/4 - 4 and the icp that the logic's own trim gives in the real-number loop around the fitted ring (2 at tt). `make loop` takes icp 3. vlnggen runs Verilator with `-j 1` and `--x-initial-edge`, and the C++ is compiled with Verilator's own flags (`-Os`, no `-march`). The build took 10.1 CPU-seconds in the loop bench run at tt below.

## Ports

d_cosim passes one input vector and one output vector, and the first node of each vector is its most significant bit. tests/cases/cosim_counter.v, a counter of din[1] edges enabled by din[0], checks that order in tests/test_cosim.py.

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
| dout[5:1] | logic_count4 to logic_count0 | cycle_count, ck4 edges in one reference cycle |
| dout[0] | logic_lock | lock |

Each control line leaves the wrapper as the XOR of its level with its reset level. d_cosim holds every output at 0 until its first evaluation, after the operating point, so a line sent plainly would start at the wrong level on every bit that resets high. In the deck, a d_inverter restores the level on the lines that reset low, and a dac_bridge (0 to vdd, 20 ps edges) drives the inverted level onto `<name>_b`, which feeds the line's INVx2 driver cell as before. Every `<name>_b` node therefore sits at its reset level from the operating point on. Without `--x-initial-edge` a reset held low from time 0 is no edge to Verilator, and the flops would start at 0 instead of their reset values.

ref, ck4 and rst_n enter through adc_bridges with both thresholds at vdd/2. The bridges, the inverters and d_cosim itself have 1 ps delays, since XSPICE defaults to 1 ns.

## The count read back

A reference edge registers the ck4 count of the cycle that ended two edges before it, and the first two edges after reset release go to the reset synchroniser. Cycle 2 (from the first reference edge) is therefore the first that the logic counts whole, so the 20-cycle run without the step reports cycles 2 to 17 and the 14-cycle step run cycles 2 to 11. The bench reads the five count nodes 0.2 ns after each reference edge, and a node between 20 % and 80 % of vdd there fails the read. The count must be N/4 in every reported cycle of both transistor runs, and the bench prints the misses as `logic_count_misses`. In the loop bench run at tt (`CORNER=tt python3 benches/loop.py`), the logic counted 6 in each of cycles 2 to 17 of both runs.

The reference samples the Gray count 48 ps after the ck4 edge that makes fb (step run of the loop bench at tt), because div_count retimes fb by a flip-flop and an inverter. The 20 ps reference step brings that down to 28 ps, so the sample stays clear of the count's transition.

## Cost

The base transistor run of a loop bench run at tt (band 14, N = 24) was cut to five reference cycles (22.29 ns) and run from the same start with fixed lines and with the logic, in the order fixed, logic, logic, fixed, one run at a time. The logic alone was then run on the ref and ck4 waves of the logic run, with its bridges and reset source and nothing else, at the same step limit.

| Run | CPU-s | Newton iterations | Time points |
|---|---|---|---|
| fixed lines | 130.4 and 146.2 | 29833 | 7627 |
| txpll_ctrl in d_cosim | 144.9 and 134.5 | 29855 | 7639 |
| txpll_ctrl alone on the same waves | 1.11 and 0.99 | | 31443 |

The logic's run costs 1.0 % more on the means and 0.07 % more iterations, and the logic alone costs under 1 % of the run. The spread between two equal runs, 12 %, comes from other runs sharing the machine, and it hides the logic's share. The library build adds about 10 CPU-seconds to a bench run. fb's edges in the two runs differ by at most 64 fs.

The lock detector needs 128 reference cycles after its first full window, so it acts only in `make loop` (benches/loop_full.py), which prints the logic's lock flag with its progress and keeps it in result.json.
