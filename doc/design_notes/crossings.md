# Block benches at the crossings of the ranges

## 1. Crossing corners

The locked corners pair a slow process with the low supply, the cold end and slow passives (slow_cold), and a fast process with the high supply, the hot end and fast passives (fast_hot). The specification's ranges also allow the combinations in between. Each block's shortest bench was therefore run once, outside CI, at five crossings of process, supply, temperature and passives. They are declared in scripts/crossings.toml, which includes the sign-off configuration and only adds corners and the bank's own bench, so every bench, netlist and row is the one that signoff/tutsen.toml holds. vddd follows vdda as in the locked corners (1.08 V at 3.0 V, 1.32 V at 3.6 V).

The crossings are listed in the following table.

| Corner | Process | vdda | Temperature | res, cap, hbt | vddd |
|---|---|---|---|---|---|
| ss_cold | ss | 3.0 V | -40 C | typical | 1.08 V |
| ss_hot | ss | 3.0 V | 125 C | typical | 1.08 V |
| ff_hot_low | ff | 3.0 V | 125 C | typical | 1.08 V |
| ss_cold_fast_passives | ss | 3.0 V | -40 C | bcs | 1.08 V |
| ff_hot_slow_passives | ff | 3.6 V | 125 C | wcs | 1.32 V |

## 2. Benches and netlists

Every bench simulates the core and the survivor bank from their extracted layouts, where it holds them. The core is the capacitance-only extraction with selft=0 put back on every npn13G2 (build/layout/core_extracted.spice), and the bank is extracted by signoff from build/layout/bank.gds in each run. Every other block is simulated from its schematic. No mismatch was drawn (`--samples 0`), the seed was 1, and each ngspice run used one thread, with two runs at a time.

The following table lists the benches, what each holds and the CPU time of one bench at one crossing.

| Bench | Contents | Rows | CPU per crossing |
|---|---|---|---|
| core_loop | extracted core and bank, start-up, swap and output block, loop broken at vb | core_phase_margin | 0.2 to 0.3 min |
| startup | extracted core and bank, start-up, swap and output block on a vdda ramp | core_startup, ready_margin, dr15_ready_supply, startup_current, vce_startup | 3.7 to 5.1 min |
| comparator | comparator, extracted bank (pairs 0 and 1), swap, output block, buffer, four level_up and a level_down, with a replica npn13G2 pair and rppd segment in place of the core | comparator_decision, comparator_duty, comparator_skew, comparator_threshold | 16.8 to 17.8 min |
| buffer_loop | buffer into 2 pF on the extracted core and bank | buffer_phase_margin, buffer_margin_temp | 0.3 to 0.4 min |
| level_up | one level_up and its kit buffer, switching and on a vdda ramp with vddd absent | shifter_delay, shifter_rest | under 0.1 min |
| p4_step | extracted core and bank with a comparator stand-in, pairs 0 and 1 moved to the tails | p4_core_shift | 0.3 to 0.7 min |
| bank_pair | extracted bank alone, pair 0 on the S bus | none without samples | 0.1 min |

`--corner` replaces each row's list of corners, so comparator_duty and comparator_skew, which the sign-off configuration holds at slow_cold alone, were run at every crossing. A row's own conditions still apply. The startup rows run on the 1 us and the 1 ms ramp, and dr15_ready_supply and buffer_margin_temp run at -40, 27 and 125 C whatever the crossing's temperature. The ss_cold and ss_hot crossings therefore give the same dr15_ready_supply figure. The comparator bench is five ngspice runs at each crossing (plain, duty 0.45 and 0.55, window skew -50 and +50 ns) of about 3.5 CPU-min each. It was kept although the five together pass 15 CPU-min, because no single run does.

bank_pair carries only pair_sigma, a sigma over 300 samples in the bank's own configuration. Without samples it gives the pair's systematic error (below 1e-7 %) and its operating point, and no row judges it.

## 3. Results

The figures come from the following command, which runs every bench at every crossing two at a time and prints each row's figure, its limit and whether it was met. A run that stops or prints no figure for a row shows as failed.

```
make crossings
```

The runs were made by the run rules of that target (`make -k -j2 build/crossings/BENCH/CORNER/sim.log`), and the table by its report (`python3 scripts/crossings_report.py build/crossings --benches ... --corners ...`). The comparator at ss_cold was run earlier, while the cost of each bench was measured, by `signoff sim scripts/crossings.toml comparator --corner ss_cold --samples 0 --seed 1 -j 1` into another folder, and its log was placed in the run folder. Each figure is the worst that signoff reported over the row's conditions.

The table lists the figures, each with its verdict.

| Row | Limit | ss_cold | ss_hot | ff_hot_low | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|---|---|
| core_phase_margin | at least 45 deg | 67.8 met | 75.5 met | 75.7 met | 68.4 met | 75.6 met |
| core_startup | 0.95 to 1.05 | 1.0066 met | 1.0083 met | 1.0085 met | 1.0063 met | 1.0086 met |
| ready_margin | at least 0 V | 0.042 met | 0.049 met | 0.047 met | 0.046 met | 0.024 met |
| dr15_ready_supply | at most 3.0 V | 2.999 met | 2.999 met | 2.769 met | no figure at 125 C, failed | 2.708 met |
| startup_current | at most 1 uA | 0.40 met | 0.50 met | 0.54 met | 0.43 met | 0.60 met |
| vce_startup | at most 1.2 V | 0.318 met | 0.298 met | 0.297 met | 0.319 met | 0.303 met |
| comparator_decision | at least 4 | 4 met | 2 missed | 2 missed | 4 met | 4 met |
| comparator_duty | at least 4 | 4 met | 2 missed | 2 missed | 4 met | 4 met |
| comparator_skew | at least 4 | stopped at -50 ns, failed (4 at +50 ns) | 2 missed | 2 missed | 4 met | 4 met |
| comparator_threshold | -0.05 to +0.05% | +0.015 met | +0.193 missed | +0.193 missed | +0.015 met | +0.030 met |
| buffer_phase_margin | at least 55 deg | 71.0 met | 69.3 met | 70.3 met | 64.8 met | 76.1 met |
| buffer_margin_temp | at least 55 deg | 69.3 met | 69.3 met | 70.3 met | 62.6 met | 76.1 met |
| shifter_delay | at most 200 ns | 16.6 met | 24.9 met | 15.2 met | 15.7 met | 12.5 met |
| shifter_rest | 1 | 1 met | 1 met | 1 met | 1 met | 1 met |
| p4_core_shift | at most 0.1% | 0.010 met | 0.021 met | 0.033 met | 0.010 met | 0.033 met |

The comparator rows were made with the decision inverter and decision flip-flop that the clocked latch has since replaced (comparator design notes, Section 10). Of 75 row figures, 65 were met, 8 missed and 2 failed. Every miss and stop falls in the comparator and the start-up (Section 4). The core loop, the buffer, the shifters and the P4 step hold every row at every crossing, with their least margins at ss_cold_fast_passives (buffer_margin_temp 62.6 deg at 125 C) and ff_hot_low (p4_core_shift 0.033%).

bank_pair gave a systematic pair error below 1e-7 % at every crossing. The table lists its operating point, which its ideal bias source sets apart from the process.

| Figure | ss_cold | ss_hot | ff_hot_low | ss_cold_fast_passives | ff_hot_slow_passives |
|---|---|---|---|---|---|
| pair_current_ua | 3.107 | 5.306 | 5.306 | 3.107 | 5.306 |
| pair_vsg_v | 1.139 | 1.234 | 1.103 | 1.139 | 1.095 |

Two rows are met only narrowly. At ss with typical passives and 125 C (the ss_cold and ss_hot crossings, 1 ms ramp) ready rose 13.4 us after the ramp had ended, so dr15_ready_supply reads the 3.0 V supply less the drop in the bench's 10 Ohm source (2.9994 V), and vg at ready (0.4407 V) was within 0.7 mV of its final level. The threshold itself therefore lies at the end of the supply range there. At ff_hot_slow_passives, ready_margin is 24 mV at 125 C and 10 mV at -40 C (the -40 C figure comes from the dr15_ready_supply runs and no row holds it).

## 4. Misses and stops

### 4.1 Comparator at 125 C and 3.0 V

At ss_hot and ff_hot_low the comparator gave the same decision in all four cases, so only the two that expect that level counted as correct (2 of 4), and the bisected threshold ran to the top of its interval (+0.193%). This holds at duty 0.45 and 0.55 and at either window skew. The integrator swing for 0.2% of I was normal (31.8 mV at ss_hot, 41.3 mV at ff_hot_low), but the integrator rose by 38 to 673 mV in every decision whatever the sign of the injection, so each strobe read the same side.

The cause is the headroom of the unit pairs under test. Their sources sit on the tails, close to sc (vdda less the Vsg of Mr) while they are saturated, and their drains on the NMOS load mirror and the integrator input (sum_m, sum_p), one load Vgs above ground. At 3.0 V and 125 C that Vgs is large and sc is low, so the pairs are left in the linear region. A diagnostic run of the same deck at ss_cold and ss_hot, with its control block replaced by one operating point and one transient without injection and with the load mirror nominal (build/crossings/diagnose, `ngspice -b run.sp`, 0.5 CPU-min each), gave the following levels 1 us into the integration.

| Node or figure | ss_cold | ss_hot |
|---|---|---|
| sc | 1.786 V | 1.643 V |
| tail_a | 1.799 V | 1.788 V |
| xa (pair 0, drain to sum_m) | 1.237 V | 1.493 V |
| xb (pair 0, drain to sum_p) | 1.240 V | 1.498 V |
| Vsd of pair 0 | 0.56 V | 0.29 V |
| Vsg of pair 0, against the boot pair's | 1.141 V, 1.128 V | 1.348 V, 1.204 V |
| Current of pair 0, xa and xb | 3.2715 and 3.2715 uA | 5.525 and 5.458 uA |
| Integrator from release to strobe | +0.9 mV | +504 mV |

At ss_hot the two devices of pair 0 differ by 1.2% of I for 4.4 mV between their drains, six times the 0.2% that the comparator must resolve. The drains of the A pair go to sum_m and sum_p in both DEM states, so DEM does not cancel the error. The tail then lifts the pair's source above sc to force I through it, which the Vsg of 1.348 V against the boot pair's 1.204 V shows. ff_hot_low sits between the two (sc 1.773 V, sum nodes at 1.339 V, about +90 mV of drift per decision), and fast_hot at 3.6 V has 0.6 V more.

The change proposed is to lower the gate level of the load mirror and of XM3 so that sc stands at least 0.5 V above sum_m and sum_p at every corner. Four times the width at the same length (XML1 and XML2 16/10 um, XM3 60/10 um, which keeps XM3 at four times the load's density) should roughly halve their overdrive. The load mirror's 3-sigma residual then has to be recomputed (the bench sets load_3sigma from a 4 by 10 um device), and every corner rerun. A wider Mr, which raises sc, would help this block and the start-up together (Section 4.2), but it is a larger change to the output block. The miss is reproduced by the following command (five runs, about 17 CPU-min).

```
signoff sim scripts/crossings.toml comparator --corner ss_hot --samples 0 --seed 1 -j 1
```

That change was then made together with the clocked latch (16/10 um load mirror, 60/10 um XM3). The same command gave 4 of 4 in every case at ss_hot, ff_hot_low and ss_cold, with a threshold of +0.030% of I, while ss_cold_fast_passives and ff_hot_slow_passives were not rerun. At the locked fast_hot corner the threshold moved to +0.059%, outside the ±0.05% of comparator_threshold, so the widening was taken back and the comparator keeps its 4/10 um load mirror (comparator design notes, Section 10). With the latch and that mirror the crossings were not rerun, and the miss stands in signoff/pending with its cause.

### 4.2 Start-up at ss, 125 C and fast passives

At ss_cold_fast_passives the dr15_ready_supply run at 125 C on the 1 ms ramp gave no figure, because ready never rose. The core regulated within 0.2% only at vdda = 2.985 V, 15 mV below the end of the ramp. At the end of the run vg stood at 0.366 V against a start-up reference (ref) of 0.378 V, while at ss_hot ready rose with vg 62 mV above ref. The cascode of Q2 had 38 mV of Vds left.

The fast resistors carry about 10% more core current than typical ones, which adds to the Vsg of Mr (1.397 V) and of the boot pair (1.237 V), and the two PMOS drops leave vg 75 mV lower than at ss_hot. ref is a resistor ratio times ΔVbe and does not move. The locked slow_cold corner pairs ss with slow resistors, which carry less current, and so does not show this case. With typical resistors (ss_hot) ready rose at the end of the ramp with no margin left (Section 3).

The change proposed is to give the core more headroom under vg at ss and 125 C, by cutting the Vsg of Mr and of the unit pairs (wider devices at the same length, which also improves their matching) rather than by lowering ref, because the core's own drop-out (2.985 V) is already at the end of the supply range and a lower ref would take margin from -40 C, where ready_margin is 10 to 46 mV over the crossings. The miss is reproduced by the following command (five runs, about 5 CPU-min).

```
signoff sim scripts/crossings.toml startup --corner ss_cold_fast_passives --samples 0 --seed 1 -j 1
```

### 4.3 Comparator stop at ss_cold

At ss_cold the comparator run with window 50 ns early stopped with "timestep too small" on vdda at 4.5047 us, 10.7 ns before the first strobe of the first case (load mirror +3 sigma). The plain run, both duty runs and the +50 ns run went to their ends with 4 of 4 correct and +0.015% of threshold, and the stopped run's reset release (2.5157 us) and reset level (1.2362 V) matched theirs. The stop is therefore numerical and of the kind described in "Comparator and level shifters, design notes" (Section 6) and "Whole-IP benches: design failures" (Section 15), at a strobe with the decision stage switching. The clocked regenerative latch proposed there in place of the decision inverter is the change proposed here too. The stop is reproduced by the following command (five runs, about 18 CPU-min).

```
signoff sim scripts/crossings.toml comparator --corner ss_cold --samples 0 --seed 1 -j 1
```

With the clocked latch and the widened load mirror of Section 4.1, all five ss_cold runs went to their ends.


## 5. Not run

The whole-IP benches were not run at the crossings. One search with its force reads costs 22.7 to 25.1 CPU-min and one published run 15.5 to 16.4 CPU-min (tutsen overview, Whole-IP runs), above the 15 CPU-min allowed for a single run here. output_match was not run, because its only row, output_ratio, is a 30-sample statistic that `--samples 0` leaves out. No crossing was run with mismatch. The start-up at ss_cold_fast_passives was not run on the 1 us ramp at 125 C, and the change proposed in Section 4.2 was not simulated.
