# Transmit clock PLL

This is the transmit clock PLL of a 12 Gb/s half-rate serializer: a dual-path charge-pump PLL on ASAP7 LVT FinFETs at 0.7 V that makes 4.0 to 7.0 GHz from a 250 MHz reference. Its integral pump is current-compensated. The pump's bias senses the pump output voltage and adds a correction current, delta V over a resistor, that cancels the up/down mismatch caused by channel-length modulation. This is a pre-layout design on predictive models.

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

The loop divides by N = 4 x (4 + ndiv), so N is 16, 20, 24 or 28 for 4, 5, 6 or 7 GHz. The ring's integral input `vint` sits on a grounded 40 pF capacitor, and its proportional input `vprop` on 10 kOhm to a reference with a 0.4 pF ripple capacitor, so the loop's zero lives in the oscillator and the proportional gain can be trimmed alone.

## Results

Every figure is from the schematic netlists (no layout exists), except where the run says model. Rows that are not met stand in signoff/pending with their figures. The figures come from the whole sign-off run of this revision (`signoff run signoff/txpll.toml`, schematic netlists, three corners). The loop figures name their run within the loop bench.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| range_low, fmin_ghz | at most 4.0 GHz | 2.45 | 1.63 | 3.77 | ring bench | met |
| range_high, fmax_ghz | at least 7.0 GHz | 10.14 | 7.72 | 13.32 | ring bench | met |
| band_overlap, overlap_min_pct | at least 5 % | 9.56 | 7.51 | 10.71 | ring bench | met |
| supply_jitter_pp_ps (5 mVpp, 100 MHz on vddosc, controls held) | at most 20 ps | 10.19 | 12.59 | 9.40 | ring bench, noiseless transient | met |
| pump_mismatch, mismatch_pct (0.20 to 0.45 V, no trim) | at most 3 % | 0.57 | 0.47 | 0.53 | pump bench | met |
| pump_charge_offset, charge_offset_ps (project row) | at most 0.7 ps | 0.37 | 0.22 | 0.31 | pump bench | met |
| pump_mismatch_spread, mismatch_sigma_pct (stretch, reported) | none | 6.58 | 5.44 | 7.82 | pump_mc bench, 32 seeds | reported |
| duty_low, duty_min_pct | at least 45 % | 47.56 | 47.21 | 46.75 | buffer bench, nominal and 50 seeds | met |
| duty_high, duty_max_pct | at most 55 % | 53.07 | 53.35 | 53.63 | buffer bench, nominal and 50 seeds | met |
| lock_typical and lock_corners, locked | 1 | 1 | 1 | 1 | loop bench: settling run and both transistor runs | met |
| static_phase_error, spe_ps | -2 to 2 ps | -1.11 | -3.05 | +0.56 | loop bench, settling run (behavioural ring and dividers) | missed at ss, pending |
| power, power_mw (6.0 GHz) | at most 20 mW | 4.91 | 3.32 | 7.42 | loop bench, transistor run without the step | met (tt row) |
| model_agreement, model_error_pct | at most 20 % | 11.5 | 17.5 | 8.6 | loop bench, transistor runs against the Python loop model | met |
| bandwidth, peaking, random jitter, lock time | | | | | model bench | not built, pending |
| logic_bench, logic_reset, logic slack and routing | | | | | logic and flow benches | not built, pending |

The loop bench's transistor runs show 24 ring cycles and 6 ck4 cycles between every pair of fb edges at each corner. With the step, the error rises by 20 ps and falls back within 12 cycles, and vprop and vint both move up. The loop model is Python for now (model/loop.py). Its agreement is judged on the step response, the step run less the run without the step, from the same settled start. Without the step the transistor loop drifts away from the settling run's state (to -10.1 ps at tt and +28.1 ps at ss after 30 cycles), so the settling run's spe_ps is a figure of that run only. doc/loop_runs.md has the whole-transistor run of `make loop`.

## Blocks

| Leaf | Schematic | Description |
|---|---|---|
| pfd | analog/leaves/pfd.sch | doc/pfd.md |
| pump_bias, cp_int, cp_prop | analog/leaves/pump_bias.sch, cp_int.sch, cp_prop.sch | doc/pump.md |
| lpf | analog/leaves/lpf.sch | doc/lpf.md |
| ring | analog/leaves/ring.sch | doc/ring.md |
| div_tspc, div_count | analog/leaves/div_tspc.sch, div_count.sch | doc/div.md |
| outbuf | analog/leaves/outbuf.sch | doc/outbuf.md |

The upper level analog/txpll.sp is hand-written SPICE. `make netlist` netlists every leaf with xschem (scripts/netlist.py), which writes each resistor as R*{rscale} and each capacitor as C*{cscale}, adds junction areas to every device and puts a wire load of 0.15 fF (the parameter cwire_BLOCK) from every leaf net to vss.

## The loop bench

The closed loop of about 350 BSIM-CMG devices costs several seconds of CPU per simulated nanosecond, so a run from presets to a settled static phase error on transistors alone takes hours a corner. The sign-off therefore uses two runs at each corner, and every figure names its run.

1. Block fits at the corner: the ring with its dividers and loads open loop (band for 6.0 GHz and vint for 6.0 GHz to 5e-5, Kvi and Kvp), the pump currents at the lock point, and Ci, Rp, Cp and vprop_ref from an operating point and AC runs of the filter.
2. The settling run: pfd, pumps, bias and filter on transistors, the ring and dividers as a fitted phase integrator that emits fb. It starts from the preset voltages with the reference 20 ps early and runs 500 reference cycles. The static phase error (spe_ps) is the mean of the last ten cycles, and the run counts as settled when the tail still to come, from the movement between the last two ten-cycle windows and the model's slow time constant, is under 0.1 ps.
3. The transistor run: every block on transistors, started in lock from the settled voltages, with a 20 ps reference phase step after two cycles and 30 cycles in all. It must show 24 ring cycles and 6 ck4 cycles between every pair of fb edges and a correction of the right sign (the error falls after the step and vint rises). It gives power_mw and the model's agreement (model_error_pct, the largest difference between its error trajectory and the model's from the same start, as a share of the step).

`locked` is 1 when the settling run has settled with every error of its last 40 cycles under 10 ps, and the transistor run shows the right counts and sign. `make loop CORNER=tt` runs the whole loop on transistors from presets until the tail is under 0.1 ps, with progress printed; doc/loop_runs.md records its runs.

## Use

Two commands set up and run everything on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make test` | netlists the leaves and runs the tests (pytest) |
| `make loop` | the whole loop on transistors at tt (CORNER=ss or ff for the others) |

| Target | Bench |
|---|---|
| `make pump-bench` | integral pump mismatch over 0.20 to 0.45 V, net charge per cycle, leakage, and the 32-seed mismatch run |
| `make vco-bench SUPPLY_RIPPLE=5mVpp@100MHz` | ring bands, overlap, gains and supply-induced jitter |
| `make buffer-bench` | output duty cycle, nominal and 50 mismatch seeds |
| `make loop-bench` | the two-run loop bench at one corner |
| `make div-bench`, `make pfd-bench`, `make lpf-bench` | block benches outside the sign-off |
| `make signoff` | the whole sign-off |

Each bench takes CORNER=tt, ss or ff.

## Tools

The project needs ngspice 45 with OSDI, xschem, Python 3.11 with the packages in requirements.txt, the ASAP7 kit under $PDK_ROOT, and `signoff`, the sign-off command installed on this machine (`signoff help`). The sign-off is `signoff run signoff/txpll.toml`, and only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending. CI (.ci/run) installs the packages, builds the netlists, runs `make test`, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.
