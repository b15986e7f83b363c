# Transmit clock PLL

This is the transmit clock PLL of a 12 Gb/s half-rate serializer, a dual-path charge-pump PLL on ASAP7 LVT FinFETs at 0.7 V that makes 4.0 to 7.0 GHz from a 250 MHz reference. Its integral pump is current-compensated. The pump's bias senses the pump output voltage and adds a correction current, delta V over a resistor, that cancels the up/down mismatch caused by channel-length modulation. This is a pre-layout design on predictive models.

```
          +-------+  upb,dn  +--------+ vint  +------+
ref ----->|       |--------->| cp_int |---+-->|      |        +--------+
          |  pfd  |          +--------+   Ci  |      |  osc   |        |--> clkp
   fb --->|       |--------->| cp_prop|--+--->| ring |---+--->| outbuf |--> clkn
   |      +-------+ up..dnb  +--------+  Rp,Cp|      |   |    +--------+
   |                       icp[2:0] ^   vprop +------+   |
   |                                |        band[5:0]^  |
   |  +-----------+   +-----------+ |                 |  |
   +--| div_count |<--| div_tspc  |<---------------------+
   fb |  /4../7   |ck4|    /4     |
      +-----------+   +-----------+
            ^ ndiv[1:0]
```

The loop divides by N = 4 x (4 + ndiv), so N is 16, 20, 24 or 28 for 4, 5, 6 or 7 GHz. The ring's integral input `vint` sits on a grounded 40 pF capacitor, and its proportional input `vprop` on 10 kOhm to a reference with a 0.4 pF ripple capacitor, so the loop's zero lives in the oscillator and the proportional gain can be trimmed alone. Every device has the kit's one drawable gate length, 20 nm, and a longer channel is a series stack (tests/test_netlist.py fails on any other length in a built netlist).

The control logic txpll_ctrl starts the PLL, searches the band, measures Kv, trims icp and watches lock. The model bench measures every block at each corner into real-number models, lets the real logic calibrate itself around them at N = 16 to 28, and reads the bandwidth, peaking, lock time and the noise budget's random jitter estimate. The loop bench runs the loop on transistors at each corner, with the logic driving every control line.

## Blocks

| Part | Source | Document |
|---|---|---|
| pfd | analog/leaves/pfd.sch | [Phase-frequency detector](doc/pfd.md) |
| pump_bias, cp_int, cp_prop | analog/leaves/pump_bias.sch, cp_int.sch, cp_prop.sch | [Charge pumps and their bias](doc/pump.md) |
| lpf | analog/leaves/lpf.sch | [Loop filter](doc/lpf.md) |
| ring | analog/leaves/ring.sch | [Ring oscillator](doc/ring.md) |
| div_tspc, div_count | analog/leaves/div_tspc.sch, div_count.sch | [Dividers](doc/div.md) |
| outbuf | analog/leaves/outbuf.sch | [Output buffer](doc/outbuf.md) |
| txpll_ctrl, the control logic | rtl/*.sv | [Control logic](doc/logic.md) |
| real-number models and model bench | model/, benches/loop.py --model, pllsim/blocks.py | [Model bench](doc/model.md) |
| noise budget | pllsim/noise.py, model/budget.py | [Noise budget](doc/budget.md) |
| loop bench and `make loop` | benches/loop.py, benches/loop_full.py, pllsim/loop.py | [Loop bench](doc/loop.md) |
| co-simulation of the logic | rtl/cosim/txpll_cosim.v, pllsim/cosim.py | [Control logic in the transistor decks](doc/cosim.md) |

The leaves are xschem schematics, drawn and wired, with their repeated cells and the series stacks of 20 nm devices in analog/cells. The upper level analog/txpll.sp is hand-written SPICE. `make netlist` netlists every leaf with xschem and flattens its cells into it (scripts/netlist.py), with one wire load of 0.15 fF (cwire_BLOCK) on every net of the flattened leaf. `make compare-leaves REFERENCE=folder` matches each built leaf against another build of it with netgen, and `make pictures` exports the schematics to doc/schematics. The drawings replaced generated grids of unwired devices, and netgen matched each one to the netlist it replaced ([Leaf comparison](doc/leaf_compare.md)). Each design failure has a note with its cause and fix (doc/failure_*.md), and doc/design_review.rst keeps every review finding with the run that covers it.

## Results

Every figure comes from the schematic netlists (no layout exists), from the clean-clone `.ci/run` of commit c9104a5 (signoff run of every bench at every corner), except the loop bench's rows and front_end_divider_offset. Those come from `signoff sim` of the loop and front_end benches at each corner, the front_end bench on 871c07a and the loop bench on the next revision, whose behavioural tcb reaches the fb driver through 1 kOhm, since the settling run now drives the counter's own fb driver ([Static phase error from the counter's fb edge](doc/failure_fb_edge.md)). Rows that are not met, and parts not built, stand in signoff/pending.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| range_low, fmin_ghz | at most 4.0 GHz | 2.305 | 1.604 | 3.408 | ring bench | met |
| range_high, fmax_ghz | at least 7.0 GHz | 11.08 | 8.772 | 14.18 | ring bench | met |
| band_overlap, overlap_min_pct | at least 5 % | 8.19 | 5.77 | 9.61 | ring bench | met |
| supply_jitter_pp_ps (5 mVpp, 100 MHz on vddosc) | at most 20 ps | 13.52 | 14.31 | 13.16 | ring bench, noiseless transient | met |
| ring_drift, drift_ppm (project row) | at most 20 ppm | 0.49 | 1.71 | 0.87 | ring bench, 20 ns windows over 200 ns | met |
| pump_mismatch, mismatch_pct (0.20 to 0.45 V, no trim) | at most 3 % | 0.383 | 0.302 | 1.127 | pump bench | met |
| pump_charge_offset, charge_offset_ps (project row) | at most 0.7 ps | 0.134 | 0.645 | 0.685 | pump bench | met, thin at ff |
| pump rows at -40 C and 0.665 V (project rows) | 3 % and 0.7 ps | 0.700, 0.154 | 0.652, 0.262 | 0.791, 0.547 | pump bench with `at` | met |
| pump_mismatch_sigma, mismatch_sigma_pct (project row) | at most 3 % | 1.208 | 1.002 | 1.448 | pump_mc bench, 32 seeds | met |
| front_end_charge_offset, charge_offset_ps (project row) | at most 1.0 ps | 0.27 | 0.40 | 0.56 | front_end bench, nominal | met |
| front_end_divider_offset, divider_offset_ps (project row, worst of N = 24 and 28) | -2 to 2 ps | -0.153 | -0.448 | +0.316 | front_end bench, fb from div_count | met |
| duty_low and duty_high | 45 to 55 % | 47.56 to 53.07 | 47.60 to 52.85 | 46.75 to 53.63 | buffer bench, nominal and 50 seeds | met |
| lock_typical and lock_corners, locked | 1 | 1 | 1 | 1 | loop bench | met |
| static_phase_error, spe_ps | -2 to 2 ps | -0.281 | -0.339 | -0.330 | loop bench, settling run (behavioural ring and counter, the counter's own fb driver) | met |
| loop_hold, hold_drift_ps (project row) | at most 2 ps | 1.21 | 0.54 | 1.01 | loop bench, transistor run without the step | met |
| power, power_mw (6.0 GHz) | at most 20 mW | 4.479 | 3.187 | 6.511 | loop bench, transistor run without the step | met (tt row) |
| model_agreement, model_error_pct | at most 20 % | 8.58 | 4.10 | 5.19 | loop bench, step response against the real-number models | met |
| bandwidth_low, bw_min_mhz (N = 16 to 28, after the logic's trim) | at least 6 MHz | 7.833 | 7.527 | 8.503 | model bench, real-number models of the schematic | met |
| bandwidth_high, bw_max_mhz | at most 12 MHz | 7.908 | 7.546 | 8.544 | model bench | met |
| peaking, peaking_max_db | at most 2 dB | 0.604 | 0.453 | 0.764 | model bench | met |
| random_jitter, rj_rms_ps (100 kHz to 100 MHz, worst N) | at most 4 ps (3 stretch) | 0.932 | 1.260 | 0.642 | model bench, estimate from .noise and charge-kick runs ([Noise budget](doc/budget.md)) | met |
| lock_time, lock_us (stretch, band search included) | at most 3 us | 2.909 | 2.909 | 2.909 | model bench, real logic around the real-number models | met, stretch (gates nothing) |
| logic_bench, failures | 0 | 0 of 42 cases, all corners in one run | | | logic bench, RTL around the real-number models | met |
| logic_reset, unknown_outputs | 0 | 0 | | | logic bench, Icarus reset test | met |
| logic slack and routing | | | | | flow bench | not built, pending |

The same run printed these figures outside the rows, at tt, ss and ff:

- the integral pump's charge offset spread, 2.27, 2.66 and 1.85 ps at one sigma (pump_mc, pending as check.charge_offset_spread), and 1.71, 2.14 and 1.34 ps with the detector (front_end)
- the deterministic jitter of the locked transistor run, 0.497, 0.418 and 0.477 ps peak to peak of the ring period (a noiseless run, so no random jitter), from the loop bench runs named above
- logic_count_misses, the cycles in which txpll_ctrl's own ck4 count in the transistor runs was not N/4, 0 at every corner.

## Verification time

Each bench runs its ngspice runs one after another, and signoff runs the benches side by side, one core each. The table gives each bench's minutes at each corner in the clean-clone `.ci/run` of commit bd0abcc, from its run folder's first and last file (for one process at a time, its CPU time), against the plan's share. Each bench's time-out (`minutes` in signoff/txpll.toml) is at least three times its longest time there.

| Bench | tt | ss | ff | Share a corner | minutes |
|---|---|---|---|---|---|
| ring | 8.9 | 7.2 | 11.4 | 10 | 52 |
| pump | 0.8 | 0.8 | 0.8 | 2 | 4 |
| pump at -40 C, 0.665 V (`at`) | 0.7 | 0.7 | 0.7 | with the pump's | 4 |
| pump_mc | 2.9 | 2.6 | 2.8 | 3 | 14 |
| front_end | 6.1 | 6.2 | 6.6 | 3 | 20 |
| buffer | 2.0 | 2.0 | 2.1 | 2.5 | 9 |
| loop | 22.6 | 16.7 | 28.1 | 18 | 105 |
| model | 2.0 | 1.7 | 2.0 | 3.5 | 18 |
| logic (once, no corners) | 0.7 | | | 1 | 4 |

The loop bench is the longest path, at ff. The front_end bench spends about 4 of its minutes a corner on the divider case, which takes it over its share by about 3.3 minutes a corner, and the ring, pump, pump_mc, buffer and model benches stay under theirs by about 3.6 minutes a corner between them. The three faults run after every bench has ended, 4.6 minutes in all.

`time bash .ci/run` on a clean clone with an empty HOME and nothing else running on the 8 cores took 35.3 minutes and 157.8 CPU-minutes (pip and the tests included) for commit c9104a5 and ended SIGNOFF OPEN with the three faults caught. For commit 6136470 it took 32.2 minutes and 135.7 CPU-minutes, with the loop bench at 23.7, 18.0 and 25.0 minutes at tt, ss and ff. For commit 1e0ef7e, with the leaves drawn and the same netlists, it took 44.6 minutes and 193.0 CPU-minutes on a slower day of the machine, where the generated and the drawn leaves ran the loop, ring and model benches in the same time side by side. For commit bd0abcc, with the front_end bench's divider case, it took 35.7 minutes and 150.2 CPU-minutes and ended SIGNOFF OPEN with the three faults caught. At 6136470 CPU time met the aim of 150 CPU-minutes, but wall time was over its 30 minutes, which is pending with its cause ([CI time over its aim](doc/failure_ci_time.md)).

## Build and test

The project needs ngspice 45 with OSDI, xschem, Verilator 5 and Icarus Verilog, Python 3.11 with the packages in requirements.txt, the ASAP7 kit under $PDK_ROOT, and `signoff`, the sign-off command installed on this machine (`signoff help`). The sign-off is `signoff run signoff/txpll.toml`, and only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

CI is `.ci/run`. It installs the packages, builds the netlists, runs `make test` beside `signoff run` on each configuration in signoff/, prints signoff/pending and ends with its wall time and CPU time. From the project's root:

| Command | What it does |
|---|---|
| `make test` | netlists the leaves and runs the tests (pytest), as CI does |
| `make signoff` | the whole sign-off |
| `make loop` | the whole loop on transistors from presets, outside CI |
| `make loop-bench`, `pump-bench`, `frontend-bench`, `vco-bench`, `buffer-bench` | one sign-off bench at one corner |
| `make logic` | Verilator lint, the Icarus reset test and the logic bench |
| `make model`, `make budget` | a cold start around the real-number models, the model bench at tt with its noise plot |
| `make div-bench`, `pfd-bench`, `lpf-bench` | block benches outside the sign-off |

Each bench takes CORNER=tt, ss or ff.

## Tests

Every `pytest.approx` in the tests is relative (1e-6 unless the test gives its own), with an absolute tolerance only where a test gives one (tests/conftest.py). Two tests of the noise budget passed only through pytest's default absolute tolerance of 1e-12, which accepts any value in seconds, farads or amperes. They stay in as listed misses, marked as expected failures that fail the run if they start to pass:

| Test | What it finds |
|---|---|
| tests/test_noise.py, test_white_rate_is_hajimiri_and_lees_phase_noise | the white rate of a cosine impulse sensitivity comes out 9.4e-5 above the closed form, against the 1e-9 the test asks |
| tests/test_noise.py, test_device_noise_splits_white_and_flicker | the white density read at the carrier from .noise points a decade apart is 0.5 % high, against the 1e-6 the test asks |
