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

The table lists the locked rows and the project's own rows with the figure of the last run that made each. The Brokaw core and the survivor bank are drawn, and every bench simulates them from their extracted layouts (capacitance only, checked by LVS in signoff/core.toml and signoff/bank.toml); every other block is simulated from its schematic. `signoff/pending` lists every row that is not met, with its reason.

The figures come from the clean-clone CI run of commit 7f5abc9 (`.ci/run`, empty HOME), unless a row names another run. That run ended SIGNOFF PASS for signoff/bank.toml and signoff/core.toml and SIGNOFF OPEN for signoff/tutsen.toml, where every failure stands on the pending list, and its three planted faults each failed their row. It took 50.8 min of wall time and 329.8 CPU-min on 8 cores, which .ci/run now prints at its end, against the 45 min and 200 CPU-min of the budget (dr3_cpu in signoff/pending).

| Row | Limit | Figure | Worst corner | Netlist |
|---|---|---|---|---|
| function_typical | at most 2.5 C | 0.022 C | typical, no mismatch | extracted core and bank |
| function_corners | at most 2.5 C | 0.74 C (typical 0.022 C, fast_hot 0.29 C) | slow_cold | extracted core and bank |
| supply_current | at most 120 uA | 44.9 uA | typical | extracted core and bank |
| output_valid | at most 300 us | 155.6 us (typical 152.1 us, fast_hot 152.9 us) | slow_cold | extracted core and bank |
| vce_search (own) | at most 1.2 V | 0.428 V | fast_hot | extracted core and bank |
| temp_error, pair_excess | at most 2.5 C, at most 0.2 pp | 4.2 to 24.6 C, 0 to 0.015 pp over the six samples that finished | fast_hot samples 1 to 3 stopped | extracted core and bank; pending (temp_error out of reach by the locked limits) |
| published_code | code 5 | 5 | every corner | extracted bank |
| published_order | winners in order | 1 | every corner | extracted bank |
| dr7_code (own) | code 1 | 1 | slow_cold, rotated offsets | extracted bank |
| comparator_decision | at least 4 of 4 | 4 | every corner | extracted bank |
| comparator_duty, comparator_skew (own) | at least 4 of 4 | 4 | slow_cold | extracted bank |
| comparator_threshold (own) | within ±0.008% of I | +0.0009% (typical +0.0006%, slow_cold +0.0005%) | fast_hot | extracted bank |
| buffer_phase_margin | at least 55 deg | 63.9 deg | fast_hot | extracted core |
| buffer_margin_temp (own) | at least 55 deg at -40 and 125 C | 63.9 deg | fast_hot, 125 C | extracted core |
| core_phase_margin | at least 45 deg | 67.2 deg | slow_cold | extracted core and bank |
| core_startup | 0.95 to 1.05 | 1.0086 | fast_hot | extracted core |
| ready_margin (own) | at least 0 V | 0.037 V | 1 ms ramp | extracted core |
| dr15_ready_supply (own) | at most 3.0 V | 2.957 V | slow_cold, 125 C, 1 ms ramp | extracted core |
| vce_startup (own) | at most 1.2 V | 0.32 V | slow_cold, 1 us ramp | extracted core |
| startup_current (own) | at most 1 uA | 0.70 uA | fast_hot | extracted core |
| p4_core_shift (own) | at most 0.1% | 0.030% | fast_hot | extracted core and bank |
| output_ratio (own) | at most 0.10% (3 sigma) | 0.090% | typical | schematic, 30 samples |
| shifter_delay (own) | at most 200 ns | 17.4 ns | slow_cold | schematic |
| shifter_rest (own) | 1 | 1 | every corner | schematic |
| logic_bench, logic_reset | 0 | 0 | | RTL |
| model_agreement | at most 0.3 C | 0.043 C (typical 0.041, slow_cold 0.037) | fast_hot | model against the whole IP forced to the model's code, extracted core and bank |
| winner_distribution | at least 0.01 | 2.8e-11 | | model, 10,000 banks, each bank's threshold from eight comparator mismatch seeds at typical (schematic, sigma 0.019% of I); `make model-stats`; pending |
| flow_routing | 0 | 0 | | controller routed by OpenROAD-flow-scripts |
| flow_setup | at least 0 ns | 198.7 ns | slow | routed controller, parasitics extracted by OpenRCX |
| flow_hold | at least 0 ns | 0.131 ns | fast | routed controller, parasitics extracted by OpenRCX |

The planted faults are patches that the faults check applies to a copy of the project, each a slip that a designer could make. In the same CI run each failed its row, as the table shows.

| Fault | Patch | Row | Figure under the fault |
|---|---|---|---|
| Mo one device short, which moves the model's output mirror ratio | tests/cases/fault_output_mo_short.patch | output_ratio | 14.35% against at most 0.10% |
| load mirror chopper not swapping | tests/cases/fault_comparator_chopper.patch | comparator_decision | 2 of 4 decisions at every corner |
| transition XOR inverted in the controller | tests/cases/fault_controller_xor.patch | logic_bench | 10 failures |
| an open R1 segment in the drawn core (signoff/core.toml) | tests/cases/fault_core_r1_gap.patch | LVS of the core | mismatch |

The drawn cells have their own configurations. `signoff run signoff/core.toml` passes DRC, LVS and extraction with core_phase_margin at 69.4 deg on the extracted core (worst corner slow_cold) and catches its planted layout fault (an open R1 segment) by LVS. `signoff run signoff/bank.toml` passes DRC, LVS and extraction with pair_sigma at 0.312% at slow_cold, against the 0.345% that the bank-sizing rule allows (300 samples). `make rules` finds no LU.b or wide-line spacing marker on either cell.

One whole-IP search at ss, 3.0 V and 125 C (DR15) ran to done with code 001 and 0.93 C of error in the same hand run, which then held it as a row. The row was taken out of CI afterwards for its 25 CPU-min.

### Whole-IP runs

The search bench runs the whole IP with the controller in d_cosim: one search at the corner's temperature, then force reads at the other temperatures. In the hand sign-off run at typical without mismatch it reached done 138.5 us after en with code 001 (the pairs are identical), moved vg by 29.6 mV at each P4 with the core current back within 0.042%, drew 44.9 uA after done and read the temperature against the datasheet curve to within 0.022 C at -40, 27 and 125 C.

| Search run | CPU time (ngspice analysis) | Run |
|---|---|---|
| typical, main run (52,967 time points) and two force reads | 21.0 CPU-min | clean-clone CI run of commit 7f5abc9, extracted core and bank |
| slow_cold, the same | 23.4 CPU-min | the same CI run |
| fast_hot, the same | 22.3 CPU-min | the same CI run |
| typical and slow_cold mismatch samples | 20.6 to 21.8 CPU-min | the same CI run |
| published, one search | 13.9 to 15.8 CPU-min | the same CI run |
| whole .ci/run | 50.8 min of wall time, 329.8 CPU-min on 8 cores | the same CI run |

A search costs about twice the 10 CPU-min budget of DR3, because ngspice sets trtol to 1 under XSPICE and each clk_dem edge then costs about 120 time points; every looser setting tried stopped with "timestep too small". In the CI run of commit 7f5abc9, with the comparator of DR19 and DR21, every typical, slow_cold and fast_hot search and published run ran to its end, and so did the six typical and slow_cold mismatch samples. The fast_hot samples 1, 2 and 3 stopped at 129.0, 32.0 and 32.0 us and ended their decks there, so temp_error and pair_excess stand in signoff/pending (whole-IP design notes, Section 19). The six samples that finished chose their pair within 0.015 pp of the bank's best and read 4.2 to 24.6 C of error, which the npn13G2 area draw explains (below).

The runs below were made outside CI on the schematic, typical corner, without mismatch unless a row says otherwise. They are not sign-off figures.

| Figure | Value | Run |
|---|---|---|
| Power-up, both supplies on 1 us ramps with en high | same search as a normal start, code 001, no pair on two buses, ptat_ratio 1.0089 on the boot pair | `make powerup`, case together |
| Power-up, vdda 100 us before vddd | boot pair alone connected while vddd is absent, then the normal search, code 001 | `make powerup`, case vdda_first |
| Search through a 1 ms vdda ramp with en high, slow_cold (DR9) | ready at vdda = 2.586 V, 0.062 V above regulation, done with code 1 as the normal start; at ss, 3.0 V, 125 C also code 1 | `make powerup-slow-ramp`, extracted core and bank |
| Power-up, vddd first, vdda on a 300 us ramp | ready at vdda = 3.074 V, done, but code 2 against the normal 1 (a listed miss) | `make powerup`, case vddd_first |
| Core and output over the HBT sections | error against the datasheet curve from -0.55 to +0.21 C | `make hbt-sweep` |
| Error split by source at 125 C, 3 sigma, diagnostic | npn13G2 area draw 53.9 C, survivor pair 0.74 C, output mirror 0.24 C, Rout to R1 0.24 C, buffer offset 0.40 C | `make error-split` |
| Block benches at five crossings of process, supply, temperature and passives | 65 of 75 row figures met; the comparator (decision inverter before the latch) missed at 3.0 V and 125 C, and ready never rose at ss, 125 C with fast passives (listed in signoff/pending) | `make crossings`, extracted core and bank |
| npn13G2 area draw, 1 sigma at 125 C, diagnostic | 1:8 as built 18.0 C, 4:32 arrays 6.9 C, 4:44 arrays 6.0 C (three attempts, 10 seeds, every corner) | `make npn-arrays` |

## Tools

The project needs the IHP SG13G2 PDK under PDK_ROOT (ihp-sg13g2), ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (platform ihp-sg13g2), KLayout, Magic, Netgen, GNU make, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`. signoff judges the benches against the locked limits in signoff/tutsen.limits.toml. Only its last line SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that every failure stands on the pending list.

## Use

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make search` | builds the controller's d_cosim library and runs the whole IP at the typical corner, printing each cycle's winner, the code and the figures of the search bench |
| `make test` | runs the project's own tests: the measurement and layout scripts (pytest), the controller's self-checking bench, its Icarus reset test and `make rules` on the drawn cells |

`make model` runs the model bench at one corner (CORNER=typical): block runs at the corner, the real-number model model/tutsen_model.sv in Icarus with the controller RTL, and a whole-IP read forced to the model's code, printing error_c. `make model-corners` does the three corners, `make model-stats` the winner statistics of 10,000 sampled banks, `make flow` the controller through OpenROAD-flow-scripts with its slacks at the slow and fast corners, and `make datasheet` rebuilds doc/datasheet.md and its plots from the last sign-off run (DATASHEET_RUN, default build/signoff/tutsen) and the model statistics. Other targets are `make sim` (every block bench at one corner, CORNER=typical by default), `make corners`, `make mc` (the search bench with three mismatch samples), `make published`, `make curve` (the datasheet curve, from its own configuration scripts/curve.toml, which adds the curve bench to the sign-off configuration), `make powerup` (whole-IP power-up cases), `make powerup-slow-ramp` (the search through a 1 ms vdda ramp at slow_cold, from its own configuration scripts/slow_ramp.toml, SLOW_RAMP_TEMP=125 for the hot end), `make crossings` (every block bench at the five crossings of process, supply, temperature and passives, from scripts/crossings.toml), `make hbt-sweep` (core and output over the HBT sections), `make layout` (the drawn core and bank, GDS in build/layout and pictures in doc/), `make rules` (the project's LU.b and wide-line spacing script on both cells), `make pex` (the block benches on the extracted cells at every corner), and the diagnostics `make npn-arrays`, `make error-split`, `make pair-mismatch` and `make npn-mismatch`. CI runs `.ci/run`, which builds everything, runs `make test` and then `signoff run` on each configuration in signoff/.

The datasheet is doc/datasheet.md, which `make datasheet` generates from doc/datasheet.template.md and a sign-off run, the design review is doc/design_review.rst, and the failures met on the way are in doc/design_notes/.
