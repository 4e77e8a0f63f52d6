# Controller design notes

## 1. Design

The controller (rtl/controller.sv) is the four-phase sequencer of the Survivor strategy, after Section II and Fig. 3 of "Achieving Less Than 2% 3-σ Mismatch with Minimum Channel-Length CMOS Devices". It runs in the 1.2 V domain on clk_dem. clk_phase is sampled on the falling edge of clk_dem, and a phase boundary is the next rising edge after the falling edge that first sees clk_phase high.

After reset the controller waits in a held P4 with the comparator off and the window low. cmp_en rises with the first load of the A and B buses and falls when they are cleared. The search starts at the third phase boundary at which the synchronised ready is high, counting only boundaries with ready held high in between. The first comparison therefore starts 8 to 12 us after ready, plus the two-flop synchroniser. At that boundary DEC_B takes the counter (1) and DEC_A holds 0, so pairs 0 and 1 are compared first.

In every cycle LTCH2 routes the next code to the loser's decoder at the P4 boundary, and sel_a and sel_b switch on that edge. After the seventh comparison the counter has wrapped to 0, so the next P4 boundary clears both buses instead. sel_s of the survivor follows one clk_dem period later, and one period after that the boot pair is dropped, cmp_en falls and done rises. Every output comes straight from a register, so nothing toggles after done.

Force mode acts within one clk_dem period. It abandons an unfinished search, which restarts from the held P4 (ready wait included) when force falls. After a completed search the survivor returns when force falls.

## 2. Cycle timing

The table gives the edges of one comparison cycle, timed from the P4 boundary that loads the bank.

| Event | Edge | Time (us) |
|---|---|---|
| DEC_A or DEC_B loaded, sel_a and sel_b switch | P4 boundary | 0 |
| window rises | falling | 3.5 |
| P1 boundary, rev low | rising | 4 |
| P2 boundary, rev high | rising | 8 |
| LTCH1 takes cmp | rising | 9 |
| window falls | falling | 11.5 |
| P3 boundary, rev low | rising | 12 |
| LTCH2 takes XOR(cmp, LTCH1) | rising | 13 |
| counter steps | falling | 13.5 |
| next P4 boundary | rising | 16 |

Seven cycles take 112 us. The end sequence adds 2 us (buses cleared at 112 us, survivor on the S bus at 113 us, boot pair off and done at 114 us).

The comparator's position counter steps on every shifted rising edge that sees window high, so its two decisions are latched on the fourth and eighth of those edges. Those come one period before the P2 and P3 boundaries, not on them. Sampling cmp one period after each boundary reads the right decision with either timing, and the bench runs both.

## 3. Registers

The state registers are listed below. Every output register resets to 0. The boot pair is stored inverted (boot_off), so the all-zero power-up state of the Verilator model is also the reset state of the outputs.

| Register | Edge | Reset | Content |
|---|---|---|---|
| reset_sync[1:0] | rising, cleared by en low | 0 | synchronised reset release |
| ready_sync[1:0] | rising | 0 | ready synchroniser |
| phase_sampled | falling | 0 | clk_phase sample |
| phase_seen | rising | 1 | boundary detector |
| mode | rising | HOLD | HOLD, SEARCH, RELEASE, CONNECT, FINISHED |
| phase | rising | P4 | P4, P1, P2, P3 |
| ready_count[1:0] | rising | 0 | boundaries with ready high |
| ltch1, ltch2 | rising | 0, 1 | P1 decision, B loses |
| dec_a, dec_b | rising | 0, 0 | codes at positions A and B |
| counter[2:0] | falling | 1 | next code |
| survivor[2:0] | rising | 0 | winner of the last cycle |
| window | falling | 0 | comparator window |

## 4. Results

The following runs were made on this machine.

| Run | Command | Result |
|---|---|---|
| d_cosim library | `make cosim` | build/cosim/tutsen_cosim.so in 10.5 s wall |
| Synthesis, slang front end | `yosys -p "read_slang rtl/controller.sv; synth -top controller; stat"` | 241 generic cells (65 flip-flops) |
| Synthesis, native front end | same with `read_verilog -sv` | 249 generic cells |
| Mapped to sg13g2_stdcell (typical 1.2 V liberty, dfflibmap and abc) | by hand | 232 cells, 4683 um2 |
| Logic bench | `make logic-bench` | 10 cases pass, `failures = 0` |
| Reset test | `make logic-reset` | `unknown_outputs = 0` |

The logic bench cases are listed below. Pair errors are in units of 0.01, and the published case takes the offsets of Table 1 of the Survivor paper as errors.

| Case | What it adds | Winners | Final |
|---|---|---|---|
| published | force after done (3 crossed, 6 straight, release) | 0 2 3 3 5 5 5 | 5 |
| rotated | pair 1 holds -1.0 | 1 1 1 1 1 1 1 | 1 |
| ready_glitch | ready high 3 us, low, then high at 30 us | 0 2 3 3 5 5 5 | 5 |
| force_mid_search | force in cycle 3, restart after release | 0 2 3 3 5 5 5 | 5 |
| force_at_enable | force high through reset release | 0 2 3 3 5 5 5 | 5 |
| random_1 to random_4 | seeded tables with distinct magnitudes | from the model | 7, 2, 1, 7 |
| late_decision | cmp published on the P2 and P3 boundaries | 0 2 3 3 5 5 5 | 5 |

Each case checks the winners against the reference model, the first comparison (pairs 0 and 1), that each new pair carries the next code, the end state, 112 us between the first load and the cleared buses, no output change in 40 us after done, no pair on two buses, a bank that holds still while the comparator integrates, window edges on falling clock edges only, and no load or window before ready has been high for two phase periods.

Patched copies of the RTL, each with one planted mistake, were run against the bench by hand and all failed it: inverted XOR, swapped demultiplexer, wrong survivor decoder, start one boundary early, LTCH1 or LTCH2 on the boundary edge, rev in P1, survivor connected during the search, force code ignored, force not abandoning the search. A reset flop without its reset value failed the reset test. The same bench also passes when compiled with Verilator 5.046 (`--binary --timing`), whose $random gives other random tables. A short ngspice deck with the d_cosim library, cmp tied low, confirmed the vector order (survivor pair 1, buses cleared 112 us after the first load, done 2 us later).

## 5. Failures met

| Failure | Cause | Fix |
|---|---|---|
| The port name force does not parse | force is a Verilog keyword | The port is the escaped identifier `\force `, read by Icarus, Verilator and yosys (slang and native) |
| yosys `read_verilog -sv` stops on the onehot function | the native front end does not take `return` in a function | assignment to the function name |
| Icarus prints a "sorry" for every `unique case` | Icarus ignores the qualifier | plain `case` |
| The first bench passed a start one boundary early and an LTCH1 taken on the P2 boundary | the window check alone allowed the early start, and the comparator model answered early enough for any sampling edge | the first load is checked against ready, and the late_decision case publishes cmp one period later |
| d_cosim warns "output scheduled with impossible delay (-2e-12)" at about 1 ns | the shim reports the first outputs before its own time origin | none needed, sel_s[8] reads 1 from 1.5 ns |

## 6. Limits and open items

clk_phase must not change near a falling edge of clk_dem, because it is sampled there. Edges aligned with the rising edges of clk_dem are safe. force, force_code and force_swap are taken without a synchroniser and must also be steady at rising edges. A fall of ready during a search is ignored. code is not in the d_cosim vector, and inside the controller it shows the winner of the last cycle during the search.

The OpenROAD flow, slack at the slow and fast corners, and the whole-IP d_cosim benches were not run here.

## Comparator enabled with no pair on its tails
cmp_en first rose at the end of reset, while no pair was on the A or B bus. The start-up bench with stand-in tails showed that unloaded tails rise to vdda and forward-bias the parked pairs' wells, which pushed vg to 1.23 V and the core current to 9.7 uA. cmp_en now follows the search state, so it rises with the first load of the buses and falls when they are cleared (`make logic-bench`, every case passes).

## Logic bench ended in $fatal on a failed case
The logic bench stopped with $fatal when a case failed, so it exited non-zero and signoff read the run as one that gave no value. The planted fault with the transition XOR inverted was therefore reported as a crash, which the faults check does not count as a catch. The bench now prints failures and ends with $finish and a zero exit, and only a bench that can't compile or run exits non-zero. In the clean-clone CI run of commit 88164ff the planted fault gave failures = 10 and failed logic_bench.
