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

The figures come from `signoff run signoff/tutsen.toml` as CI ran it on a clean clone at commit a237788 (15.6 minutes of wall time and 66 minutes of CPU on 8 cores), except where the run column names another. Every figure is from the schematic.

| Row | Limit | Figure | Worst corner | Run |
|---|---|---|---|---|
| comparator_decision | at least 4 of 4 | 4 | every corner | CI sign-off run |
| comparator_threshold (own) | within ±0.05% of I | +0.030% | fast_hot | CI sign-off run |
| buffer_phase_margin | at least 55 deg | 65.9 deg | fast_hot | CI sign-off run |
| core_phase_margin | at least 45 deg | 69.5 deg | slow_cold | CI sign-off run |
| core_startup | 0.95 to 1.05 | 1.0069 to 1.0086 | fast_hot, 1 us ramp | CI sign-off run |
| vce_startup (own) | at most 1.2 V | 0.39 V | slow_cold, 1 us ramp | CI sign-off run |
| startup_current (own) | at most 1 uA | 0.78 uA | fast_hot | CI sign-off run |
| p4_core_shift (own) | at most 0.1% | 0.037% | fast_hot | CI sign-off run |
| output_ratio (own) | at most 0.10% (3 sigma) | 0.090% | typical, 27 C | CI sign-off run, 30 samples |
| shifter_delay (own) | at most 200 ns | 17.4 ns | slow_cold | CI sign-off run |
| shifter_rest (own) | 1 | 1 | every corner | CI sign-off run |
| logic_bench | 0 failures | 0 | | CI sign-off run |
| logic_reset | 0 unknown outputs | 0 | | CI sign-off run |
| temp_error, function_typical, function_corners, output_valid, supply_current, pair_excess, vce_search | see signoff/tutsen.limits.toml | not measured in CI | | the search bench times out at its 5 minute limit in CI; see the whole-IP runs below |
| published_code, published_order, dr7_code | code 5, winners in order, code 1 | not measured in CI | | the published bench times out in CI |
| model_agreement, winner_distribution, flow_routing, flow_setup, flow_hold | | not built | | |

### Whole-IP runs

The whole-IP benches cost more CPU than CI can give them. One search to done costs about 27 CPU-min at the 50 ns step limit that the whole IP needs, because each clk_dem edge costs about 120 time points with ngspice's trtol of 1 under XSPICE, and every looser setting stopped with "timestep too small" (doc/design_notes/whole_ip.md, Section 10). In CI the search and published benches are therefore held to 5 minutes, and their rows stand in signoff/pending.

The runs below were made outside CI on the schematic at the typical corner without mismatch. They are not sign-off figures.

| Figure | Value | Run |
|---|---|---|
| Search completes, done asserted | done 135.5 us after the start, 134.5 us after en, code 001 (the pairs are identical without mismatch) | `make powerup`, case normal |
| Both supplies on 1 us ramps with en high | same search, code 001, no pair on two buses, ptat_ratio 1.0089 on the boot pair | `make powerup`, case together |
| CPU time of one search to done | 27.3 CPU-min (against the 10 CPU-min budget of DR3) | `make powerup`, case normal |
| Core and output over the HBT sections | error against the datasheet curve from -0.55 to +0.21 C | `make hbt-sweep` |
| Error split by source at 125 C, 3 sigma, diagnostic | npn13G2 area draw 53.9 C, survivor pair 0.74 C, output mirror 0.24 C, Rout to R1 0.24 C, buffer offset 0.40 C | `make error-split` |

The power-up runs used the cells as they stood before the last change to the start-up's and core's wire loads (doc/design_notes/powerup.md). The earlier figures of the first landing (t_valid 154 us, idd 49.1 uA, errors of +0.006 C at -40 C and -0.001 C at 27 C) came from a search deck that has since been rebuilt, and are no longer quoted.

## Tools

The project needs the IHP SG13G2 PDK under PDK_ROOT (ihp-sg13g2), ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, GNU make, Python 3 with numpy and pytest, and the sign-off command `signoff`. signoff judges the benches against the locked limits in signoff/tutsen.limits.toml. Only its last line SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that every failure stands on the pending list.

## Use

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make search` | builds the controller's d_cosim library and runs the whole IP at the typical corner, printing each cycle's winner, the code and the figures of the search bench |
| `make test` | runs the project's own tests: the measurement scripts (pytest), the controller's self-checking bench and its Icarus reset test |

Other targets are `make sim` (every block bench at one corner, CORNER=typical by default), `make corners`, `make mc` (the search bench with three mismatch samples), `make published`, `make curve` (the datasheet curve), `make powerup` (whole-IP power-up cases), `make hbt-sweep` (core and output over the HBT sections), and the diagnostics `make error-split`, `make pair-mismatch` and `make npn-mismatch`. CI runs `.ci/run`, which builds everything, runs `make test` and then `signoff run` on each configuration in signoff/.

The datasheet is doc/datasheet.md, the design review is doc/design_review.rst, and the failures met on the way are in doc/design_notes/.
