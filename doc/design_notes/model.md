# Real-number model of the whole sensor

## 1. Design

model/tutsen_model.sv describes the sensor by its equations in real-number SystemVerilog. It runs the controller RTL (rtl/controller.sv) for the search against the bank and comparator model model/survivor_bank.sv, loaded with each unit pair's mirror error and the comparator's threshold. Once done is asserted, it computes the output with the chosen pair's error. Every parameter comes from block runs at the corner under test, and none is typed in or fitted per corner.

The mirror error of a pair is e = (I_D2 - I_D1)/I_D1, where D2 is the diode side on Q2's branch. With the survivor connected straight, as the search leaves it, the equations are as follows. T is in C and kT/q is taken at T + 273.15 K.

| Quantity | Equation |
|---|---|
| Collector ratio | Ic1/Ic2 = 1/(1 + e) |
| ΔVbe | nf(T)·kT/q·ln(8·Ic1/Ic2) |
| Core current | Ie2 = ΔVbe/R1 |
| Output current | Iout = M·α·Ie2·(1 + Ic1/Ic2) |
| Output | Vout = Iout·ρ·R1 + Vos |
| Reading | T = a0 + a1·Vout + a2·Vout² |

With the pair crossed, Ic1/Ic2 = 1 + e and ΔVbe = nf(T)·kT/q·ln(8·(1 + e)). For small e the output moves by -0.98·e, as in the error budget of the architecture. Each parameter is taken at -40, 27 and 125 C and is interpolated between them by the second-order polynomial through the three points.

## 2. Parameters

The table lists the parameters, the deck that measures each and how the figure is formed. Every deck runs at the corner's process, supply and passives without mismatch, on the same netlist as the other benches (core and bank extracted with capacitance only, the other blocks schematic).

| Parameter | Symbol | Deck | Taken as |
|---|---|---|---|
| Emission coefficient of the core | nf(T) | benches/model_core.sp | (ΔVbe straight + ΔVbe crossed)/(2·kT/q·ln 8), core on the boot pair, so the boot pair's own error drops out |
| Current gain of Q2 | α(T) | benches/model_core.sp | Ic2·R1/ΔVbe, Ic2 through a zero-volt source at cr |
| R1 | R1(T) | benches/model_resistor.sp | two rppd segments at a PTAT 4 uA |
| Rout to R1 ratio | ρ(T) | benches/model_resistor.sp | fourteen segments at a PTAT 8 uA against the two |
| Output mirror ratio | M(T) | benches/model_output.sp | Mo over Mr current, output block on an exact PTAT 2I through two unit-pair devices |
| Buffer offset | Vos(T) | benches/model_output.sp | vout - vpt, buffer as a unity follower into 2 pF on its own supply |
| Pair errors | e0 to e7 | benches/model_bank.sp | each pair on the S bus in turn, D1's drain held at D2's, PTAT 4 uA, at -40, 27 and 125 C and at the corner's temperature for the search |
| Comparator threshold | | benches/model_comparator.sp | the circuit of the comparator bench, three bisection runs with the load mirror nominal, 0.015% of I resolution |
| Datasheet curve | a0, a1, a2 | | the constants of the datasheet, Section 4 |

The core deck holds the start-up released by a nodeset. Without it, the operating point at slow_cold and 27 C settled once with ready low, 0.37 V on the start-up's dead node and 6% more core current. The bench therefore requires ready high in every core run, and α straight and crossed to agree within 0.2%.

## 3. Search in the model

The model drives clk_dem at 1 MHz and clk_phase at 250 kHz from 0.5 us, raises en at 1 us and ready 20 us later. The ready delay is an estimate of the core's start and does not change which pair wins. The bank module takes the pair errors at the search temperature and the threshold. After done, the model requires that the S selection holds exactly the code and that the swap is straight, and stops with an error otherwise or when done has not risen by 400 us.

## 4. Agreement bench

The command bench `model` runs scripts/model_bench.py once per corner. It runs the block decks, writes their parameters into model_parameters.svh in the run folder, compiles and runs the model in Icarus (`iverilog -g2012`), and then reads the whole IP on transistors with benches/model_whole.sp. That deck is the search bench's force read at 27 C: both supplies ramp from 0 V over 1 us, en rises at 1 us, force holds the model's code straight from the start, the controller runs in d_cosim, and the clocks stop 5 us after en. vout is averaged over the last 5 us of 60 us and must move less than 100 uV against the 5 us before. The bench prints error_c, the magnitude of the difference of the two outputs read through the datasheet curve, and difference_c with its sign (model minus transistors). It exits non-zero on any ngspice failure, missing or repeated figure, parameter outside its sanity window or model error. It prints the CPU time of each ngspice run into its log.

`make model` runs the bench at one corner (CORNER=typical by default) and `make model-corners` at all three.

## 5. Results

The table lists the figures of `signoff sim signoff/tutsen.toml model --corner CORNER --samples 0`, run once at each corner. The model is compared with the whole IP on transistors, core and bank extracted (capacitance only) and every other block schematic, without mismatch.

| Corner | Threshold | nf at 27 C | α at 27 C | Code | Vout, model | Vout, transistors | Model minus transistors | CPU |
|---|---|---|---|---|---|---|---|---|
| typical | +0.015% | 1.02579 | 0.99844 | 1 | 0.7712024 V | 0.7713112 V | -0.041 C | 233 s |
| slow_cold | -0.015% | 1.02604 | 0.99727 | 1 | 0.7704878 V | 0.7705871 V | -0.037 C | 249 s |
| fast_hot | +0.044% | 1.02549 | 0.99914 | 1 | 0.7715153 V | 0.7716288 V | -0.042 C | 232 s |

error_c is therefore 0.041, 0.037 and 0.042 C against the 0.3 C of the specification. The same figures came from the clean-clone CI run of commit 88164ff. In those runs the model's clk_phase rose in the same time step as clk_dem, where the IP and the logic benches delay it by 10 ns, so the controller's sampling of clk_phase in the model hung on the simulator's event order. The model now delays clk_phase by 10 ns, and `make model` at typical gave the same 0.0405 C afterwards. The comparator deck takes 135 to 148 s of each run, the whole-IP read 65 to 77 s and the four other block decks 24 to 33 s together. The force read at fast_hot runs to its end, although the full search at fast_hot stops with "timestep too small" (whole-IP design notes, Section 16).

ΔVbe agrees within 0.8 uV (0.0014%), so the model's 0.1 mV (0.014%) below the transistors lies in the output chain. Its source was not isolated. Without mismatch the eight pairs differ by less than 1e-7 %, far below the threshold, so every decision falls the same way and the search keeps code 1 at each corner, as the transistor search does at typical.

## 6. Limits

The bench runs without mismatch, as the row is written, so the model's agreement with a mismatched bank, core or output is not shown here. The winner distribution over sampled banks is the subject of the model_stats bench. The model prints its output at -40 and 125 C as well, but the bench compares only 27 C with the transistors.
