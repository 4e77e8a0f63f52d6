# Whole-IP benches: design failures

## 1. 3 ns steps everywhere
The first whole-IP transient (curve bench, typical) took 48 s of CPU for 5 us and kept about 325 time points per microsecond, even where nothing switched. ngspice lowers trtol to 1 for the whole circuit once XSPICE devices are present. `.option xtrtol=7` restored larger steps in quiet stretches, but every run with it then stopped with "timestep too small" on Q1 while the core turned on (-40 C, about 9.4 us). The option was dropped. `abstol=1e-10` and `chgtol=1e-13` cut the Newton iterations by a third (15,098 against 22,812 for the first 12 us at -40 C) and ran through, so they stand in benches/harness.inc.

## 2. Q1 stall during the supply ramp
With both supplies ramped from 0 V over 1 us, runs stopped between 0.1 and 0.35 us with "timestep too small" on Q1, with and without self-heating, with larger gmin and with more iterations. A 10 Ohm and 10 pF supply source, and a ramp written in 50 steps, did not remove it at every temperature. The whole-IP benches therefore start with both supplies up and raise en at 3 us, and ramped = 1 in the harness is kept for the power-up runs of DR6, which are not run yet. The start-up bench covers 1 us and 1 ms ramps on the core, bank, swap, start-up and output blocks.

## 3. Stall at the first strobe
The search bench stopped at 36.5 us, at the first strobe of the comparator, with "timestep too small" (ngspice named Q1). The comparator's sense node is held by capacitors alone while its short-channel inverters switch, as the comparator bench had found. The search and published benches now hold the step at 5 ns, which is fewer points than the clock edges already cost.

## 4. CPU time of the search
A clocked microsecond of the whole IP costs about 1,300 Newton iterations at about 7.5 ms each (about 800 PSP devices, 5,949 equations). The clock edges cost most of the points: with the IP's clock input held low the same run took 31% fewer iterations. The force-mode reads after the search therefore stop both clocks 12 us after en through a kit AND gate in the bench, once force has reached the bank.

## 5. Pair reads not settled after 3 us
In the typical run of the search bench without mismatch (`signoff sim signoff/tutsen.toml search --corner typical --samples 0`, steps of 3 us), every pair read +0.092% except pair 0 at -0.004%, although the pairs are identical. Pair 0's straight read had 8 us to settle and the others 3 us, and V(R1) of pairs 1 to 7 read 53 uV low when straight. The force steps were set back to 10 us. That run's pair errors and pair_excess (0.088 pp) are therefore not used.

## 6. Stall at 125 C in the force reads
The same run stopped at 22 us of its 125 C read with "timestep too small" on Q1, while the core turned on after en, so its 125 C error was not measured. A hand run of the curve deck at 125 C had stopped the same way. The harness now places a breakpoint every 10 ns until tpace (40 us) through a source that drives only a resistor, which holds the step short while the core turns on and leaves it free afterwards. The hand run of the curve deck at 125 C and -40 C then ran through. The search bench has not been run again with it.

## 7. Published run stopped in the seventh cycle
The hand run of the published deck at typical, with the 5 ns step limit, stopped at 137.0 us with "timestep too small" (ngspice named Q1 again). That is inside the seventh comparison. The first six winners (0, 2, 3, 3, 5, 5) matched the offsets. The cause is not found yet. The stalls named Q1 so far came at the core's turn-on and near comparator strobes, so the next step is to probe the comparator's sense node and Q1 together in a short run around 137 us.

## 8. Bench faults met on the way
- The published deck built its offset table with compose, which read "2.3m -1.5m" as one difference, so its first run applied wrong offsets. Each entry is now set alone, and the offsets are written without quotes so that the report can read them.
- The search deck named its force-read files search_temp_$other.txt, which ngspice read as the variable "other.txt". The files are now named search_temp_-40 and so on.
- The first harness did not include cells/tutsen.spice, so the top level was an unknown subcircuit. The harness now includes it.

## 9. Output mirror array
Mr and Mo were first seven-by-seven arrays of 20/10 um devices (98 devices), which cost CPU in every whole-IP step. One 140/10 um device for each of seven series positions gave 0.034% sigma over 30 samples, so 3 sigma sat at the 0.10% limit. Eight 160/10 um devices in series (12,800 um2 a side) gave 0.028% (output_match, 30 samples, typical), and CI measured 0.090% at 3 sigma.

## 10. Step limits and stalls named on Q1

The landed search deck held the step at 5 ns and paced the turn-on with a breakpoint every 10 ns, which made a search cost 38 CPU-min. Runs of the first 36 to 45 us of the typical search, each by hand on the schematic, measured the cost of each setting. A clk_dem edge costs about 110 time points with ngspice's default under XSPICE (trtol 1, 200 ns step limit) and about 50 with `xtrtol=7`, at about 19 ms of CPU per point.

Every setting looser than trtol 1 stopped with "timestep too small" at a P4 selection change or a comparator clock edge, whatever the core was doing: `xtrtol=7` (33.5 us), `xtrtol=5` (33.0 us), `xtrtol=3` (36.5 us), `reltol=1e-3` (33.5 us), `xtrtol=7` with `gmin=1e-10` (35.0 us), with 10 fF on every core node (34.5 us) and with Q1's collector-emitter voltage raised to about 0.6 V (22.5 us in a deck without the controller). ngspice names Q1 in every case, but the name is stale. The VBIC convergence test is the only one that sets ngspice's trouble element, so it keeps pointing at Q1 after a later iteration fails elsewhere. A run with the core disabled, in which nothing but the clock path moved, stopped the same way at the first clk_dem edge (item 12). `xtrtol=3` with the default abstol and chgtol ran through, but cost 150 points per edge. The harness therefore keeps trtol at 1 and lets the step grow to 200 ns between edges.

## 11. Comparator supply below ground at enable

A deck with the controller replaced by fixed select waveforms stopped 2.5 ns after the first P4. The comparator's decision-stage supply had floated while disabled and went to -41 mV when its header turned on. That node is now held at vss while disabled (comparator notes, Section 4), and the same deck then ran through the P4.

## 12. Kit clock gate on clk_dem

clk_dem was gated in the 1.2 V domain by the kit's latch clock gate (sg13g2_lgcp_1) with cmp_en, so that the shifter and the comparator's clock input stay still outside the search. Every whole-IP run with it stopped at the first clk_dem edge (0.50 us, core disabled). With a kit buffer in its place the same deck ran through. The gate was taken out again. The comparator's own enable still stops its timing block while cmp_en is low.

## 13. Sub-femtofarad nodes between series devices

With the 200 ns step limit the typical search stopped at 8.29 us, while the start-up's dead node fell through its inverter's threshold. The nodes between the start-up's series devices (xn4 to xn8, xp1, xp2) and the core's internal nodes carried no wire load at all, and one of them (xp1) sat at -0.28 V. With 2 fF of local wire on every internal node of the start-up and the core, the same deck ran through the turn-on with 200 ns steps. The same 2 fF on level_up's inb, level_down's mid and the comparator's internal nodes made the comparator bench stop with "timestep too small" on sc at 4.4 us, so those cells keep the loads they had.

## 14. Stalls at clock edges, and the cost of a looser trtol

With 2 fF of wire on every timing-block node of the comparator, `xtrtol=7` ran the first 45 us of the typical search in 6,923 time points (143 s) against 14,179 (236 s) at trtol 1. Without that wire the same run had stopped at 25.0 us, where the series node of a NOR in the timing block (na1) had been kicked to -0.52 V. The wire estimate stays. The whole search at `xtrtol=7` still stopped at 92.5 us, 11 ns after a clk_dem edge, so trtol stays at 1.

Each of the following runs was made by hand on the schematic, typical models, from the search deck. Every one stopped with "timestep too small" on a step cut down to 6e-20 s, which means that Newton failed however short the step was.

| Change | Where it stopped |
|---|---|
| 125 C force read, pulse clocks, trtol 1 or 7 | at the clk_dem edge at 4.5 us |
| same, rshunt 1e10 or 1e16 instead of 1e12 | ran through (1e14 stopped at 4.5 us) |
| same, itl4 40 or 100, maxord 1, default abstol and chgtol | at 4.5 us |
| same, clocks held until the core had settled, burst at 30 us | at the edge at 31.5 us |
| that run with d_cosim delay 10 ns, bridge delays 10 ns, convabsstep 10, maxevtiter 200 or pivtol 1e-30 | at 31.5 us, with the same number of time points |
| that run with sine clocks squared by the kit gates | ran through |
| typical main run, sine clocks | at 21.7 us, while the kit and2 gate switched |
| typical main run, sine clocks, the kit gates of the harness replaced by a behavioural gate | at 12.7 us |
| typical main run, without the comparator's timing-block wire | at 113 us |
| typical search, mismatch samples 1 and 2 | at 44.3 us and 60.2 us |
| fast_hot search | at 31.5 us |

The point of failure moves with any change to the deck, and no option tried removes it; for one deck the stop is repeatable, at the same time to the nanosecond. Two full typical runs with pulse clocks throughout reached their end in the main run: with the kit gates (1424 s of CPU for the main run; its 125 C read then stopped as in the first row) and with the kit gates replaced by a behavioural gate (1258 s, and about 90 s for each force read). The search bench now uses the second: pulse clocks, gated by a behavioural source on the raw clock, then shaped by the kit buffers as before. Its typical run through `signoff sim signoff/tutsen.toml search --corner typical` reached done at 134.5 us with code 001 and finished all three reads: 828 s of analysis time for the main run and 962 s in all (16.0 CPU-min), with up to seven runs beside it on the machine.

The same command's three mismatch samples stopped in the main run at 48.3, 28.2 and 95.8 us, each on a step of 6.25e-20 s, and so did every sample in an earlier try with the same harness. With that harness slow_cold stopped at 8.6 us, and fast_hot finished its main run (1336 s) but failed its -40 C read at the transient's operating point. These runs stand as open items in signoff/pending.

The CI run at commit f411fdf ran every search and published run of the sign-off. All four published runs (typical, slow_cold, fast_hot, and slow_cold with the offsets rotated) ran to their end. Of the twelve search runs, typical and fast_hot sample 1 finished. The others stopped: typical samples 1 to 3 as above, slow_cold and its three samples at 8.6, 48.3, 28.4 and 27.7 us, and fast_hot sample 2 at 6.0 us, each on a step of 6.25e-20 s. fast_hot and its sample 3 finished their main run and their 27 C read, but the -40 C read failed at its operating point with a singular matrix at xdut.xout.rout_12, a node between two rppd segments of Rout.

## 15. Where the mismatch samples stop

Two runs of the search deck were repeated up to their stop with the comparator's nodes saved (schematic, copies of the sign-off run folders). In both the core was steady: Q1's base, collector and emitter stayed within 10 uV over the last 100 ns, so the name Q1 in ngspice's message does not point at the cause. What moved was the comparator's decision chain, while the integrator carried the sense node slowly through the first inverter's trip point and the decision flip-flop's master was transparent.

| Run | Stop | Last 20 ns before the stop |
|---|---|---|
| typical sample 1 | 64.39 us | decision fell from 1.98 to 1.64 V and the master's inverter output rose from 0.12 to 0.50 V |
| slow_cold sample 2 | 28.27 us | decision rose through 0.72 V and the master's inverter output began to fall |

Only runs with mismatch drive the integrator that far within one phase, which is why the typical run without mismatch goes through. The following table lists what was tried on those runs and on the nine samples of `signoff sim signoff/tutsen.toml search --corner typical,slow_cold,fast_hot --samples 3`. None was kept, because none removed the stop. Each moved it, as every change to the deck has done.

| Change | Result |
|---|---|
| decision-stage header 20 um instead of 2 um, so its supply no longer sags 0.15 V at the crossing | typical sample 1 stopped at 64.3 us instead of 48.3 us, slow_cold samples 1 and 2 at 48.3 and 28.3 us |
| rshunt 1e10 | typical sample 1 at 64.30 us, slow_cold sample 1 at 48.22 us |
| bypass 0 | same stops |
| method trap | slow_cold sample 1 ran past 50 us, typical sample 1 stopped at 48.28 us |
| abstol 1e-9 or 1e-8 | stopped earlier, at 48.29 and 27.87 us |
| latch keepers as an inverter and a transmission gate, with no node between series devices (a keeper node had floated to 3.18 V, 0.18 V above vdda, at slow_cold) | slow_cold sample 2 ran past its stop; in the full run every typical and slow_cold sample stopped, between 26.6 and 64.4 us |
| Sparse 1.3 instead of KLU | of the six typical and slow_cold samples, three stopped (48.27, 28.25 and 48.30 us) and three ran past 30 us before the run was ended |

The next step is a design change rather than a setting: a clocked regenerative latch in place of the decision inverter and the transparent master, so that only the auto-zeroed first stage moves slowly and the decision forms in one fast event at the strobe. It is not made yet.

## 16. Clocked latch and the powered-up reads

The comparator's decision inverter and decision flip-flop were replaced by a clocked regenerative latch (comparator design notes, Section 10). The fast_hot search and its three mismatch samples were then run again with `signoff sim signoff/tutsen.toml search --corner fast_hot` on the extracted core and bank. The table compares the stops with those of the full sign-off run of Section 15.

| Run | Inverter chain | Clocked latch |
|---|---|---|
| fast_hot | main run stopped at 50.0 us | main run finished (1365 s), code 001; the -40 C read failed at its operating point |
| fast_hot sample 1 | main run stopped at 68.3 us | finished, code 100, pair_excess 0.007 pp, 24.9 C |
| fast_hot sample 2 | -40 C read stopped at 6.0 us | main run stopped at 31.50 us |
| fast_hot sample 3 | finished, code 010, 11.8 C | finished, code 010, 11.8 C |

Sample 2 was repeated up to its stop with the comparator's nodes saved. The stop falls on the first step of the clk_dem rising edge at 31.50 us, where DEM toggles in the middle of an integration. At that instant every comparator node was still, the latch was precharged, amp sat 0.41 V below ref and no node of the decision path was near mid-rail. The latch therefore removed the crossing that Section 15 found, and this stop has another cause that was not found.

The -40 C read of the fast_hot run failed in its operating point. Newton, dynamic and true gmin stepping, source stepping and the transient operating point all failed, and the last iterate was NaN. The failure is not tied to a temperature or a device: in the same deck the read's operating point converged at -39 and -30 C and failed at 0 C, and with itl1 = 400 it converged at -40 C for the nominal run but not for sample 2. With the supplies up the whole IP has many DC solutions (level shifters, counter, latches, start-up), so the solver's path decides. A hand run of the sample 2 read at -40 C with vdda powered up from 0 V over 1 us passed its operating point and the core's turn-on and reached 20 us (55 s of analysis time). After the comparator's load mirror was widened (comparator design notes, Section 10), the main run of fast_hot sample 1 failed the same way at its own operating point, and the same deck with both supplies ramped from 0 V over 1 us ran through its operating point and the first 30 us. The search and published benches therefore power both supplies up from 0 V over 1 us in every run, before en at 1 us, so that every operating point is the unpowered one.

The clean-clone CI run of commit eb94b32 (`.ci/run`, extracted core and bank, both supplies ramped from 0 V in every run) gave the following stops. Every typical and slow_cold run and mismatch sample ran to its end. The fast_hot run stopped at 69.0 us, its sample 1 at 129.0 us and its sample 2 at 31.50 us, each on a step of 6.25e-20 s, and fast_hot sample 3 finished. The seven samples that finished chose their pair within 0.015 pp of the bank's best and read 4.1 to 24.6 C of error, which the npn13G2 area draw explains.

A full sign-off run made by hand during this work, with other simulations beside it on the machine, lost every search run to the bench's 30-minute time-out. The main runs had taken 29 CPU-min of analysis time, and the runs were stopped in their first force read, so they measured nothing. The search time-out is now 60 minutes and the published one 40, and the clean-clone CI run of commit eb94b32 finished every search and published run within them.

## 17. The fast_hot stops are numerical

The fast_hot stops were examined again on a copy of the tree, with the nominal search (`signoff sim signoff/tutsen.toml search --corner fast_hot --samples 0`, stop at 69.0012 us after 7.5 min) and with mismatch sample 2 as a shorter case (stop at exactly 31.50 us after 3.5 min). The core was still up to the failing step in both. The following table lists the levels of sample 2 over the last 0.24 us and of the nominal run.

| Quantity | Sample 2, 31.26 to 31.50 us | Nominal, to 69.0 us |
|---|---|---|
| vb | 0.6630 V | |
| c1, c2 | 0.3939 V, 0.3959 V | |
| e2, ve | 0.1582 V, 0.0847 V | |
| vg | 1.2252 V | 1.2168 V |
| one Q2 unit | Vbe 0.5048 V, Vbc +0.267 V, Ic 0.765 uA, substrate 85 pA | Vce 0.236 V |
| Q1 | Vbe 0.578 V, Ic 5.95 uA | Vce 0.310 V |

Q2 sits in the mild forward base-collector bias that it has at every corner, and nothing in the core moves at the stop. Every stop falls on a clk_dem edge while the clock buffer's input passes 25 to 30% of vddd. After the stop every device of the connected circuit reads NaN, except the two grounded dummy npn13G2. ngspice retries a rejected step from the iterate that failed, so one NaN iterate at an edge collapses the step to 6.25e-20 s whatever the tolerances. The npn13G2 unit that the message names is the device that reported the failure, and the NaN was not traced to where it starts.

The settings in the table below were run on sample 2. None of them is taken, because none runs the nominal search to its end.

| Setting | Result |
|---|---|
| abstol 1e-9, itl4 = 40, gmin 1e-10, Sparse instead of KLU, avalanche off in a copy of the HBT model | same stop at 31.50 us |
| abstol 1e-8, abstol 1e-6, method = trap, maxord = 1 | stop moved to another clock edge (27.0, 28.5, 31.0 and 1.5 us) |
| 20 ns clock edges in place of 5 ns | stop 5.6 ns into the edge at 30.0 us |
| cshunt 1 fF on every node | sample 2 passed 31.50 us, the nominal run stopped at 117.0 us instead of 69.0 us |
| cshunt 10 fF | sample 2 passed 31.50 us, vout moved by 3.0 mV at 20 us; the nominal run was not finished |

With maxord = 1 ngspice named a node of the clk_dem level shifter instead of Q2.

## 18. Where the NaN starts

The OSDI models were watched during the failing steps through a preload library that wraps each model's eval and reports node voltages above 4.2 V and non-finite results (a diagnostic library that is not kept in the project). In both fast_hot cases the last accepted time point is the start of a clk_dem rising edge (31.500 us in sample 2), and the next attempt is a single 5 ns step to the end of the source's ramp. The 0.1 step cut that ngspice normally applies after a breakpoint is not taken there. A stand-alone deck of the clock path (harness source, both kit buffers, level_up and the comparator's clock gate, with and without the controller in d_cosim) ran 400 edges at fast_hot without a stop, and there the first step after each edge start was below 10 ps.

In the 5 ns step Newton overshoots stage by stage down the clock chain, as the following table shows for sample 2 (iterations counted from the start of the step).

| Iteration | Node | Value |
|---|---|---|
| 4 | harness clk_dem buffer, internal node | -4.58 V |
| 5 | IP clk_dem buffer, internal node | -5.95 V |
| 7 | level_up inb (clk_dem) | -8.40 V |
| 18 | comparator a, fa13 | 16.5 V, 10.3 V |
| 24 | comparator a, dem | -49.6 V, +35.3 V |

At iteration 54 the iterate had reached megavolts, and PSP103 returned NaN (first in xlsel_b7.xmn1 for sample 2, xcmp.xkp2 for the nominal run). Every retry with a shorter step starts from that iterate, and the OSDI models read it directly, so the step collapses to 6.25e-20 s. No node floats before the edge, and no device is at an unusual bias. The PSP models only fail once the solver has left the physical range.

Writing the clk_dem edges as a PWL in 0.5 ns segments did not help. Sample 2 then ran to 61.50 us and stopped the same way, again with one 5 ns step from the edge start, which skipped the PWL's corners as well. The nominal fast_hot search (`signoff sim signoff/tutsen.toml search --corner fast_hot --samples 0` on a copy of the tree) ran to its end with it (2041 s of CPU, code 001, 0.29 C of error at 125 C), so the change moves the stops but does not remove them. Why ngspice leaves these particular edges with a full-ramp step was not found. A temporary breakpoint from the XSPICE devices that lands on the source's corner is suspected but not shown.

## 19. A stopped run ends its deck

A search whose main run stopped with "timestep too small" went on with its two force reads, which then started from the stopped plot's state and cost their full time for nothing. The search deck now compares the last time point of the main run and of each force read with its end time, and a run that stopped short prints where it stopped and ends ngspice with exit code 1, so the sign-off records the failure and nothing runs after it. A hand run of the construct on a small RC deck ended with the exit code given; in a run that reaches its end the last time point equals the end time, so the check passes. The comparator work of DR19 and DR21 changed the comparator inside every whole-IP run (comparator design notes, Section 11); `signoff sim signoff/tutsen.toml published --corner typical` on it gave published_code 5, published_order 1 and, with the rotated offsets, code 1, and `signoff sim signoff/tutsen.toml search --corner typical` ran the search and its three mismatch samples to their ends, with function_typical 0.022 C, output_valid 152.1 us, supply_current 44.9 uA, vce_search 0.406 V, a vg step of 36.0 mV at P4, pair_excess 0 pp in each sample and temp_error 4.2 to 24.6 C over the samples (extracted core and bank, other blocks from their schematics).

In the clean-clone CI run of commit 7f5abc9 (extracted core and bank, other blocks from their schematics) the fast_hot search ran to its end for the first time, with code 001, function_corners 0.288 C, output_valid 152.9 us and vce_search 0.428 V, and the fast_hot published run ended on code 5. Its three mismatch samples stopped with timestep too small at 129.0, 32.0 and 32.0 us, each on a clk_dem edge (sample 3 had run to its end with the landed comparator, and sample 2 had stopped at 31.50 us), and each ended its deck there. Every typical and slow_cold run and sample ran to its end. A search with its force reads cost 20.6 to 23.4 CPU-min of ngspice analysis time, with about 53,000 time points in its main run, and .ci/run took 50.8 min of wall time and 329.8 CPU-min on 8 cores.
