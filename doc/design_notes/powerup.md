# Whole-IP power-up (DR6, DR10)

## 1. Behaviour at power-up

Every level_up output rests deselected while vddd is absent, and the boot pair's line is inverted around its shifter, so the boot pair rests connected to the S bus and no other pair touches a bus. en reaches the vdda domain through its own level_up, so the core stays disabled until vddd is up and en is high. The controller is held in reset while en is low, and after reset it holds its first P4 until ready has been high for two phase-clock periods. ready comes down to 1.2 V through a level_down of two inverters on vddd, which reads 0 while vdda is absent. The search therefore starts only once the core runs on the boot pair at a supply where the start-up declares it ready, whichever supply comes first.

## 2. Testbench

The testbench benches/powerup.sp drives the whole top level through the common whole-IP harness, with the controller in d_cosim, at the typical corner (tt, 3.3 V, 27 C, vddd 1.2 V) without mismatch. en is high from 10 ns in every power-up case, so it rises with vddd through its kit buffer. Both clocks run throughout, and the force inputs are held low. Each case is a separate ngspice run, and the table lists them.

| Case | Name | vdda | vddd | en | Stop |
|---|---|---|---|---|---|
| 0 | normal | up from 0 s | up from 0 s | 1 us | 171 us |
| 1 | together | 1 us ramp from 0 s | 1 us ramp from 0 s | 10 ns | 171 us |
| 2 | vdda_first | 1 us ramp from 0 s | 1 us ramp from 100 us | 10 ns | 271 us |
| 3 | vddd_first | 300 us ramp from 2 us | 1 us ramp from 0 s | 10 ns | 472 us |

The harness ramps both supplies in 50 steps over one ramp time, so case 3 sets the 300 us for vdda and replaces the vddd source with its own 1 us ramp in the control block. The time step is limited to 50 ns, and to 20 ns in case 3 (Section 4).

Each run is checked as follows.

| Figure | Meaning | Pass |
|---|---|---|
| double_connections | starts of any pair 0 to 7 being selected to two of the S, A and B buses at once, read on the shifted select lines (high above vdda/2, counted while vdda is above 0.5 V) | 0 |
| boot_rest_ok | with vdda above 95% of its final value and vddd below 0.1 V, the boot pair alone is connected (case 2 only) | 1 |
| ptat_ratio | mean V(R1) over the 2 us before the first window, divided by nf(T)·kT/q·ln 8, on the boot pair | 0.95 to 1.05 |
| done | done rises before the stop time | 1 |
| code | survivor on the S bus 2 us after done, with the boot pair off | equal to case 0 |

t_ready_us, t_search_us and t_done_us are the first rising edges of ready, window and done from the start of the run, and vdda_at_ready_v and vdda_at_search_v give the supply at the first two.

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

## 4. Runs that did not finish

Case 3 stopped with "timestep too small" on Q1 (xdut.xcore.xq1) at 54.61 us with a 50 ns step limit, while vdda was at 0.579 V of its ramp, vddd was up and en was high. That is 110 ns after a clk_dem rising edge, which the controller sees while it waits for ready. The run had taken 331 s of CPU for 6,315 time points. The second setting, a 20 ns step limit, is the one the make target now uses for this case. At 20 ns it ran to its end (Section 3).

The first runs of cases 0 and 1 used a 200 ns step limit and stopped the same way on Q1 at the first clock edge (0.50 us and 1.50 us), before en in case 0 and 0.5 us after the ramps in case 1. The 50 ns limit removed both stalls. ngspice names Q1 in every such stop, but the name is stale (whole-IP design notes, Section 10).
