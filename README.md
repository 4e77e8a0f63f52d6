# tutsen

tutsen is a self-calibrating PTAT temperature sensor IP for IHP SG13G2. A Brokaw cell of npn13G2 devices at a 1:8 emitter ratio makes a current proportional to absolute temperature. Its PMOS mirror is the survivor of a bank of eight small sg13_hv unit pairs: at power-up a differential-difference current comparator with dynamic element matching compares the pairs two at a time, and a 1.2 V controller keeps the best-matched one (the Survivor strategy of "Achieving Less Than 2% 3-σ Mismatch with Minimum Channel-Length CMOS Devices", Section II). An output mirror copies the whole core current into an rppd resistor, and a two-stage Miller buffer drives the auxiliary ADC's 2 pF sampling capacitor. The output rises about 2.69 mV/K at 27 C and is read through a fixed second-order curve, with no trim.

## Block diagram

```
            vdda (3.0 to 3.6 V)
   +-------------+-----------------+-----------------------------+
   |             |                 |                             |
 startup      output Mr ---- sc ---+---- comparator tails        |
   |  ready      |                 |        |   (search only)    |
   |             |       bank: 8 unit pairs + boot pair          |
   |             |        S bus    A bus    B bus                |
   |             |          |        |        |                  |
   |           output Mo   swap    comparator (DDA, DEM, Cm)     |
   |             |          |                 | cmp              |
   |           Rout ---- vpt  core: npn13G2 1:8, R1, cascodes    |
   |             |                                               |
   |           buffer ---> vout (2 pF ADC)                       |
   |                                                             |
 level_down (ready, cmp)      31 x level_up (en, clk, selects, rev, swap, window, cmp_en)
   |                                   ^
   +------------> controller (1.2 V, vddd) -- clk_dem 1 MHz, clk_phase 250 kHz
```

## Results

The table lists the locked rows with the figure of the last run that made each, all on the schematic (no block is drawn yet). The run is named by its command; `signoff/pending` lists every row that is not met, with its reason.

The figures come from `signoff run signoff/tutsen.toml` as CI ran it (`.ci/run`) on a clean clone at commit f411fdf, with an empty HOME: 31.8 minutes of wall time and 184 minutes of CPU on 8 cores, SIGNOFF OPEN with every failure on the pending list. Every figure is from the schematic.

| Row | Limit | Figure | Worst corner | Run |
|---|---|---|---|---|
| function_typical | at most 2.5 C | 0.0062 C | typical, no mismatch | CI sign-off run, search bench |
| supply_current | at most 120 uA | 44.9 uA | typical | CI sign-off run, search bench |
| published_code | code 5 | 5 | every corner | CI sign-off run, published bench |
| published_order | winners in order | 1 | every corner | CI sign-off run, published bench |
| dr7_code (own) | code 1 | 1 | slow_cold, rotated offsets | CI sign-off run, published bench |
| comparator_decision | at least 4 of 4 | 4 | every corner | CI sign-off run |
| comparator_threshold (own) | within ±0.05% of I | +0.030% | fast_hot | CI sign-off run |
| buffer_phase_margin | at least 55 deg | 65.9 deg | fast_hot | CI sign-off run |
| core_phase_margin | at least 45 deg | 69.4 deg | slow_cold | CI sign-off run |
| core_startup | 0.95 to 1.05 | 1.0069 to 1.0086 | fast_hot, 1 us ramp | CI sign-off run |
| ready_margin (own) | at least 0 V | 0.293 V | fast_hot, 1 ms ramp | CI sign-off run |
| vce_startup (own) | at most 1.2 V | 0.35 V | slow_cold, 1 us ramp | CI sign-off run |
| startup_current (own) | at most 1 uA | 0.78 uA | fast_hot | CI sign-off run |
| p4_core_shift (own) | at most 0.1% | 0.038% | fast_hot | CI sign-off run |
| output_ratio (own) | at most 0.10% (3 sigma) | 0.090% | typical, 27 C | CI sign-off run, 30 samples |
| shifter_delay (own) | at most 200 ns | 17.4 ns | slow_cold | CI sign-off run |
| shifter_rest (own) | 1 | 1 | every corner | CI sign-off run |
| logic_bench | 0 failures | 0 | | CI sign-off run |
| logic_reset | 0 unknown outputs | 0 | | CI sign-off run |
| function_corners, output_valid, vce_search | see signoff/tutsen.limits.toml | typical: 0.0062 C, 148.1 us, 0.424 V | slow_cold and fast_hot gave no figure | CI sign-off run; pending |
| temp_error, pair_excess | at most 2.5 C, at most 0.2 pp | fast_hot sample 1: 20.8 C, 0.0089 pp | 8 of 9 samples gave no figure | CI sign-off run; pending |
| model_agreement, winner_distribution, flow_routing, flow_setup, flow_hold | | not built | | pending |

### Whole-IP runs

The search bench runs the whole IP with the controller in d_cosim: one search at the corner's temperature, then force reads at the other temperatures. At typical without mismatch it reached done 134.5 us after en with code 001 (the pairs are identical), moved vg by 50.5 mV at each P4 with the core current back within 0.047%, drew 44.9 uA after done and read the temperature against the datasheet curve to within +0.006 C at -40 C, -0.006 C at 27 C and -0.002 C at 125 C.

| Search run | CPU time (ngspice analysis) | Run |
|---|---|---|
| typical, main run and three force reads | 18.9 CPU-min (976 s main run, about 75 s each read, seven runs beside it) | CI sign-off run at f411fdf |
| typical, the same | 16.0 CPU-min (up to seven runs beside it) | `make search` |
| fast_hot, main run and two reads | 18.5 CPU-min | CI sign-off run at f411fdf |

A search costs about twice the 10 CPU-min budget of DR3, because ngspice sets trtol to 1 under XSPICE and each clk_dem edge then costs about 120 time points; every looser setting tried stopped with "timestep too small". The runs with mismatch and at slow_cold stop the same way before done, and fast_hot fails the operating point of its -40 C read, so those rows stand in signoff/pending (whole-IP design notes, Section 14). The one mismatch sample that finished, fast_hot sample 1, chose pair 0 with 0.0089 pp above the bank's best pair and read 20.8 C of error, which the npn13G2 area draw explains (below).

The runs below were made outside CI on the schematic, typical corner, without mismatch unless a row says otherwise. They are not sign-off figures.

| Figure | Value | Run |
|---|---|---|
| Power-up, both supplies on 1 us ramps with en high | same search as a normal start, code 001, no pair on two buses, ptat_ratio 1.0089 on the boot pair | `make powerup`, case together |
| Power-up, vdda 100 us before vddd | boot pair alone connected while vddd is absent, then the normal search, code 001 | `make powerup`, case vdda_first |
| Power-up, vddd first, vdda on a 300 us ramp | ready at vdda = 3.074 V, done, but code 2 against the normal 1 (a listed miss) | `make powerup`, case vddd_first |
| Core and output over the HBT sections | error against the datasheet curve from -0.55 to +0.21 C | `make hbt-sweep` |
| Error split by source at 125 C, 3 sigma, diagnostic | npn13G2 area draw 53.9 C, survivor pair 0.74 C, output mirror 0.24 C, Rout to R1 0.24 C, buffer offset 0.40 C | `make error-split` |

## Tools

The project needs the IHP SG13G2 PDK under PDK_ROOT (ihp-sg13g2), ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, GNU make, Python 3 with numpy and pytest, and the sign-off command `signoff`. signoff judges the benches against the locked limits in signoff/tutsen.limits.toml. Only its last line SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that every failure stands on the pending list.

## Use

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make search` | builds the controller's d_cosim library and runs the whole IP at the typical corner, printing each cycle's winner, the code and the figures of the search bench |
| `make test` | runs the project's own tests: the measurement scripts (pytest), the controller's self-checking bench and its Icarus reset test |

Other targets are `make sim` (every block bench at one corner, CORNER=typical by default), `make corners`, `make mc` (the search bench with three mismatch samples), `make published`, `make curve` (the datasheet curve, from its own configuration scripts/curve.toml, which adds the curve bench to the sign-off configuration), `make powerup` (whole-IP power-up cases), `make hbt-sweep` (core and output over the HBT sections), and the diagnostics `make error-split`, `make pair-mismatch` and `make npn-mismatch`. CI runs `.ci/run`, which builds everything, runs `make test` and then `signoff run` on each configuration in signoff/.

The datasheet is doc/datasheet.md, the design review is doc/design_review.rst, and the failures met on the way are in doc/design_notes/.
