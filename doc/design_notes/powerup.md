# Whole-IP power-up (DR6, DR9, DR10)

## 1. Behaviour at power-up

Every level_up output rests deselected while vddd is absent, and the boot pair's line is inverted around its shifter, so the boot pair rests connected to the S bus and no other pair touches a bus. en reaches the vdda domain through its own level_up, so the core stays disabled until vddd is up and en is high. The controller is held in reset while en is low, and after reset it holds its first P4 until ready has been high for two phase-clock periods. ready comes down to 1.2 V through a level_down of two inverters on vddd, which reads 0 while vdda is absent. The search therefore starts only once the core runs on the boot pair at a supply where the start-up declares it ready, whichever supply comes first.

## 2. Testbench

The testbench benches/powerup.sp drives the whole top level through the common whole-IP harness, with the controller in d_cosim, without mismatch. Cases 0 to 3 run at the typical corner (tt, 3.3 V, 27 C, vddd 1.2 V) and case 4 at slow_cold (Section 4). en is high from 10 ns in every power-up case, so it rises with vddd through its kit buffer. Both clocks run throughout, and the force inputs are held low. Each case is a separate ngspice run, and the table lists them.

| Case | Name | vdda | vddd | en | Stop |
|---|---|---|---|---|---|
| 0 | normal | up from 0 s | up from 0 s | 1 us | 171 us |
| 1 | together | 1 us ramp from 0 s | 1 us ramp from 0 s | 10 ns | 171 us |
| 2 | vdda_first | 1 us ramp from 0 s | 1 us ramp from 100 us | 10 ns | 271 us |
| 3 | vddd_first | 300 us ramp from 2 us | 1 us ramp from 0 s | 10 ns | 472 us |
| 4 | slow_ramp | 1 ms ramp from 0 s | up from 0 s | 10 ns | 1170 us |

The harness ramps both supplies in 50 steps over one ramp time, so case 3 sets the 300 us for vdda and replaces the vddd source with its own 1 us ramp in the control block. Case 4 holds vddd at its final level from the start in the same way. The time step is limited to 50 ns, and to 20 ns in cases 3 and 4 (Section 5).

Each run is checked as follows.

| Figure | Meaning | Pass |
|---|---|---|
| double_connections | starts of any pair 0 to 7 being selected to two of the S, A and B buses at once, read on the shifted select lines (high above vdda/2, counted while vdda is above 0.5 V) | 0 |
| boot_rest_ok | with vdda above 95% of its final value and vddd below 0.1 V, the boot pair alone is connected (case 2 only) | 1 |
| ptat_ratio | mean V(R1) over the 2 us before the first window, divided by nf(T)·kT/q·ln 8, on the boot pair | 0.95 to 1.05 |
| done | done rises before the stop time | 1 |
| code | survivor on the S bus 2 us after done, with the boot pair off | equal to case 0, or to code 1 in case 4 |

t_ready_us, t_search_us and t_done_us are the first rising edges of ready, window and done from the start of the run, and vdda_at_ready_v and vdda_at_search_v give the supply at the first two. t_regulate_us is the first instant at which V(R1), which carries Q2's current, reaches 99.8% of its mean over the 2 us before the first window, and vdda_at_regulate_v is the supply there. This is the drop-out point of the startup bench, read on V(R1) in place of ve. ready_margin_v is vdda_at_ready_v less vdda_at_regulate_v, and a run fails if ready rises before t_regulate_us.

## 3. Results

The figures come from the schematic and were made by the following command, which runs the four cases two at a time and prints each case's figures under its name.

```
make powerup
```

The table lists the figures of the four cases, each run once by its make target (`make build/powerup/CASE/run.log`, then the report of `make powerup`) on the present cells and harness, with the clocks gated as in the search bench. Each run had up to seven others beside it on the machine.

| Figure | normal | together | vdda_first | vddd_first |
|---|---|---|---|---|
| t_ready_us | 9.000 | 9.521 | 111.415 | 281.571 |
| vdda_at_ready_v | 3.299 | 3.299 | 3.299 | 3.074 |
| t_search_us | 25.006 | 25.006 | 125.006 | 297.006 |
| vdda_at_search_v | 3.298 | 3.298 | 3.298 | 3.243 |
| ptat_ratio | 1.00888 | 1.00888 | 1.0089 | 1.00733 |
| double_connections | 0 | 0 | 0 | 0 |
| boot_rest_ok | | | 1 | |
| done | 1 | 1 | 1 | 1 |
| t_done_us | 135.506 | 135.506 | 235.506 | 407.506 |
| code | 1 | 1 | 1 | 2 |
| code_match | | 1 | 1 | 0 |
| powerup_ok | 1 | 1 | 1 | 0 |
| analysis CPU (min) | 10.8 | 10.9 | 11.8 | 24.6 |

Both supplies on 1 us ramps with en high give the same search as the normal start. ready comes 0.52 us later, but the search starts on the same phase-clock edge, so every later event falls at the same time. ptat_ratio is 1.0089, which matches the 0.6 to 0.9% of ΔVbe above nf(T)·kT/q·ln 8 found by the HBT sweep at 27 C. With vdda 100 us before vddd the boot pair alone was connected while vddd was absent, and the search was the normal one, 100 us later. No pair was selected to two buses in any case.

With identical pairs the comparator gives the same decision straight and reversed, so XOR is 0 and the B pair is kept. Pair 1 is loaded on B first and wins all seven comparisons, so the normal start ends on code 1.

Case 3, vddd first, misses its own check: it ends on code 2, not 1. Its search started at 297 us, while vdda was still rising at 11 mV/us (3.243 V, 5 us before the end of its ramp). Without mismatch every pair's error is zero, so each decision falls to the comparator's own threshold and to whatever the ramp leaves at its input, and a different code is not by itself a wrong choice. The failing case of DR10, a search of a dead core that keeps pair 0, did not occur: ready rose at vdda = 3.074 V, 0.44 V above the 2.633 V at which the core regulates within 0.2%, and the search ran to done. The check stays as it is, and the case stays a listed miss until a run with mismatch shows whether a search on a rising supply keeps the best pair.

## 4. Search through a 1 ms ramp (DR9)

Case 4 is the failing case of DR9: vddd is up and en is high from 10 ns while vdda rises from 0 to 3.0 V over 1 ms, so only the start-up holds the search back until the core regulates. It runs at the slow_cold corner (ss, vdda 3.0 V, vddd 1.08 V, -40 C, res, cap and hbt wcs) through its own configuration scripts/slow_ramp.toml, which adds no row and takes the locked corner from the sign-off configuration. The run therefore simulates the extracted core and bank and the schematic of every other block, as the search bench does. The clocks run throughout, and the step limit is 20 ns, the setting that carried case 3 through its 300 us ramp. The same case was also run at ss, 3.0 V and 125 C, the hot end of DR15. The runs were made by the following commands, one ngspice thread each, two at a time on a machine that was otherwise fully loaded.

```
make powerup-slow-ramp
make powerup-slow-ramp SLOW_RAMP_TEMP=125
```

The table lists the figures that the report read from each run. The code is compared with 1, the code of the normal start (search bench) at both temperatures.

| Figure | slow_cold, -40 C | ss, 3.0 V, 125 C |
|---|---|---|
| t_regulate_us | 841.517 | 960.524 |
| vdda_at_regulate_v | 2.524 | 2.881 |
| t_ready_us | 862.307 | 986.102 |
| vdda_at_ready_v | 2.586 | 2.957 |
| ready_margin_v | 0.062 | 0.076 |
| t_search_us | 877.006 | 1001.006 |
| vdda_at_search_v | 2.629 | 2.998 |
| ptat_ratio | 1.0067 | 1.0088 |
| double_connections | 0 up to the stop | 0 |
| done | 1 | 1 |
| t_done_us | 987.51 | 1111.506 |
| code | 1 | 1 |
| code_match | 1 | 1 |
| analysis CPU (min) | 112.9 | 86.2 |

At -40 C, ready rose at vdda = 2.586 V, 62 mV above the supply at which V(R1) came within 0.2% of its level, and the first window opened 14.7 us later at 2.629 V, while vdda was still rising at 3.0 mV/us. The startup bench on the schematic gives ready at 2.587 V at this corner and temperature on the same ramp. Pair 1 stayed on the B bus in all seven comparisons, as in the normal start, and done rose at 987.51 us with code 1, while vdda was still rising. No pair was selected to two buses. The first run of this case, with the comparator's decision inverter that the clocked latch has since replaced, stopped in the fifth comparison (Section 5). The -40 C figures in the table come from the run with the latch (comparator design notes, Section 10), and the 125 C figures from the run before it.

At 125 C, ready rose at vdda = 2.957 V, 76 mV above the regulation point and 1 mV from the startup bench's 2.958 V. The first window opened at 1001.006 us, 1 us after the end of the ramp, so this search ran on a steady supply. Pair 1 won all seven comparisons, and done rose 110.5 us after the first window, as in the normal start, with code 1. Both runs meet every check (powerup_ok = 1).

At -40 C the run took about 167 time points per microsecond while the core waited for ready and about 257 during the search. The 125 C run took 209,988 time points in all.

## 5. Runs that did not finish

Case 3 stopped with "timestep too small" on Q1 (xdut.xcore.xq1) at 54.61 us with a 50 ns step limit, while vdda was at 0.579 V of its ramp, vddd was up and en was high. That is 110 ns after a clk_dem rising edge, which the controller sees while it waits for ready. The run had taken 331 s of CPU for 6,315 time points. The second setting, a 20 ns step limit, is the one the make target now uses for this case. At 20 ns it ran to its end (Section 3).

The first runs of cases 0 and 1 used a 200 ns step limit and stopped the same way on Q1 at the first clock edge (0.50 us and 1.50 us), before en in case 0 and 0.5 us after the ramps in case 1. The 50 ns limit removed both stalls. ngspice names Q1 in every such stop, but the name is stale (whole-IP design notes, Section 10).

The first run of case 4 at slow_cold, with the decision inverter, stopped with "timestep too small" at 943.316 us with a 20 ns step limit, after 69.1 CPU-min and 164,765 time points. That is 2.31 us into the fifth window (pair 5 on A against pair 1 on B) and 0.31 us after a clk_dem falling edge, with vdda at 2.829 V and rising. The steps had been at the 20 ns limit until the last few. V(R1) moved by 0.43 uV over the last 100 ns, so the core was steady, and the npn13G2 named in the message (xdut.xcore.x35 of the extracted core) does not point at the cause. The comparator's nodes were not saved, so what moved at the stop is not known from this run. It has the form of the stops of the mismatch samples (whole-IP design notes, Section 15): the core steady and the comparator integrating, away from any clock edge. No second step limit was tried. With the clocked latch in the comparator the same command, with the same 20 ns step limit, ran to done (Section 4).
