# tutsen datasheet

## 1. Description

tutsen is a PTAT temperature sensor for the auxiliary ADC of an SG13G2 transceiver. A Brokaw cell with npn13G2 devices at a 1:8 emitter ratio sets a core current of ΔVbe/R1, about 4 uA per branch at 27 C. The cell's PMOS mirror is chosen at power-up from a bank of eight 15.5/10 um sg13_hv unit pairs by the Survivor strategy ("Achieving Less Than 2% 3-σ Mismatch with Minimum Channel-Length CMOS Devices", Section II). An output mirror of 12,800 um2 per side copies the whole core current into Rout, fourteen rppd segments identical to R1's two, and a two-stage Miller buffer drives the ADC's 2 pF. The IP needs no trim.

## 2. Pins

The top level `tutsen` has the pins below. Digital pins are in the 1.2 V domain and reach the vdda blocks through kit buffers and sg13_hv level shifters.

| Pin | Direction | Function |
|---|---|---|
| vdda | supply | 3.0 to 3.6 V |
| vddd | supply | 1.08 to 1.32 V, controller and shifter inputs |
| vss | supply | ground |
| en | in | enable; the controller is held in reset while en is low |
| clk_dem | in | 1 MHz DEM clock |
| sel_s0 to sel_s8, sel_a0 to sel_a7, sel_b0 to sel_b7 | in | bank selects from the controller (sel_s8 is the boot pair) |
| rev, swap, window, cmp_en | in | comparator and swap controls from the controller |
| ready | out | core running and vdda high enough to regulate (1.2 V) |
| cmp | out | latched comparator decision (1.2 V) |
| vout | out | sensor output into the ADC's 2 pF |

The controller (rtl/controller.sv) takes clk_dem, clk_phase (250 kHz), en, ready, cmp, force, force_code[2:0] and force_swap, and drives the select and control pins, done and code[2:0].

## 3. Operation

With en high the core starts on the boot pair. The start-up circuit pulls vg low until the core conducts, then raises ready once vdda is also above a threshold that follows the core's own two gate drops. The controller waits until ready has been high for two phase-clock periods, then compares pairs 0 and 1, and each later code against the survivor so far, in cycles of four 4 us phases (P4 load, P1 straight, P2 reversed, P3 decide). Seven comparisons take 112 us. The survivor is then connected to the core, the boot pair is dropped, the comparator is turned off and done is asserted. Every select line is still after done.

A pair's mirror error is e = (I_D2 - I_D1)/I_D1. The comparator decides 1 when e_A exceeds e_B (B straight) or -e_B (B reversed), so the XOR of the two decisions is 1 when B has the larger error. Its DEM state is bit 0 of a counter stepped on rising edges of the shifted clock only, so each state lasts one clk_dem period whatever the duty cycle.

With force high the controller skips the search and connects force_code, straight or crossed by force_swap. A pair's error is half the change of V(R1) between straight and crossed, divided by nf·kT/q.

## 4. Transfer curve

The temperature is read from vout by the fixed curve T = a0 + a1·Vout + a2·Vout². The constants below were fitted once, by least squares, to the output of the curve bench (`signoff sim signoff/tutsen.toml curve --corner typical`, schematic, no mismatch, pair 0 forced, clocks stopped 12 us after en) and are never fitted per corner or sample. The points at -40 to 100 C come from one run of that bench, which its 20 minute limit stopped before 125 C; the 125 C point comes from a hand run of the same deck, which repeated the -40 C point to within 0.1 uV. The curve deck has since been changed (clocks stopped 5 us after en, 50 ns step limit, and the start-up's and core's new off state) and has not been run again, so the constants have not been fitted again. The search bench reads the present schematic against them at typical without mismatch (`signoff sim signoff/tutsen.toml search --corner typical`): +0.006 C at -40 C, -0.006 C at 27 C and -0.002 C at 125 C.

| Constant | Value |
|---|---|
| a0 | -271.7479 C |
| a1 | 402.6912 C/V |
| a2 | -19.8984 C/V2 |

The table lists the points of the fit. The largest residual is 0.008 C, and the slope at 27 C is 2.69 mV/K.

| Temperature | Vout |
|---|---|
| -40 C | 0.592882 V |
| -15 C | 0.659026 V |
| 10 C | 0.725669 V |
| 27 C | 0.771269 V |
| 50 C | 0.833322 V |
| 75 C | 0.901230 V |
| 100 C | 0.969600 V |
| 125 C | 1.038535 V |

## 5. Characteristics

The signed-off rows and their figures are in the results table of the README. The table below lists the operating levels of the core at the three corners, from the core_loop and startup benches (`signoff sim signoff/tutsen.toml startup --corner CORNER`, schematic).

| Level | typical | slow_cold | fast_hot |
|---|---|---|---|
| sc | 2.091 V | 1.807 V | 2.332 V |
| vg | 0.989 V | 0.695 V | 1.217 V |
| vb | 0.771 V | 0.843 V | 0.664 V |
| Vsd of Mr | 1.209 V | 1.193 V | 1.267 V |
| Vds of the Q2 cascode | 0.617 V | 0.327 V | 0.821 V |
| Core current 2I | 8.23 uA | 5.80 uA | 12.07 uA |
| vdda at which ready rises, 1 ms ramp | 2.947 V | 2.885 V | 3.100 V |
| vdda at which the core regulates within 0.2% | 2.633 V | 2.574 V | 2.811 V |

The blocks' sizes and currents are listed below, at the typical corner.

| Block | Content | Current |
|---|---|---|
| core | Q1 one npn13G2, Q2 eight repeated units, R1 two and R2 one rppd segment of 10/258 um, 10/1 um NMOS cascodes biased from the emitter node, PMOS-input error amplifier, 30/30 um cap_cmim | 8.2 uA in the branches |
| bank | eight unit pairs and a boot pair of 15.5/10 um (155 um2), 8/0.5 um source switches, 1/0.5 um transmission gates; measured pair-error sigma 0.266% (`make pair-mismatch`, 30 seeds) against the 0.345% the bank-sizing rule allows | |
| startup | live-core sense from a 60 nA copy of Mr, supply threshold from a Mr-like and a pair-like diode and 2 MOhm of rppd | 0.58 uA after start |
| comparator | 8/4 um tails of 2I, 4/10 um load mirror, both chopped, 15/10 um gain stage on 8I with a 0.49 pF Miller capacitor, auto-zeroed inverter into a clocked regenerative latch, two-flip-flop timing block | during the search only, 0 after (113 uA measured before the latch) |
| output | Mr and Mo of eight 160/10 um sg13_hv_pmos in series each, two 16/10 um cascodes on vg, Rout fourteen 10/258 um rppd segments | 8.2 uA |
| buffer | 100/10 um PMOS input pair, load and second stage of three 6/10 um NMOS in series (four copies in the second stage), 10 pF cap_cmim and 42 kOhm nulling resistor | 24 uA |
| level_up | seven devices and a 150 fF cap_cmim, rests deselected without vddd | leakage |
| level_down | two inverters on vddd | leakage |

## 6. Status

Every row that is not met, and every part not built yet, stands in signoff/pending with its reason. In the CI run at commit f411fdf the published bench ran to its end at every corner, and the search bench at typical without mismatch and at fast_hot sample 1; the other search runs stopped with "timestep too small" in ngspice or failed a read's operating point, so their rows stay pending (README, whole-IP runs).
