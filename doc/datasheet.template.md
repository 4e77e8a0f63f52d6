# tutsen datasheet

{{text:generated}}

## 1. Description

tutsen is a PTAT temperature sensor for the auxiliary ADC of an SG13G2 transceiver. A Brokaw cell with npn13G2 devices at a 1:8 emitter ratio sets a core current of ΔVbe/R1, about 4 uA per branch at 27 C. The cell's PMOS mirror is chosen at power-up from a bank of eight 15.5/10 um sg13_hv unit pairs by the Survivor strategy ("Achieving Less Than 2% 3-σ Mismatch with Minimum Channel-Length CMOS Devices", Section II). An output mirror of 12,800 um2 per side copies the whole core current into Rout, fourteen rppd segments identical to R1's two, and a two-stage Miller buffer drives the ADC's 2 pF. The figures of this datasheet hold with the 2 pF connected to vout. When the ADC connects a discharged sampling capacitor, vout dips and takes time to recover, and the ADC's acquisition time must allow for it. This datasheet does not give that recovery time. The IP needs no trim.

## 2. Pins

The top level `tutsen` has the pins below. Digital pins are in the 1.2 V domain and reach the vdda blocks through kit buffers and sg13_hv level shifters.

| Pin | Direction | Function |
|---|---|---|
| vdda | supply | 3.0 to 3.6 V |
| vddd | supply | 1.08 to 1.32 V, controller and shifter inputs |
| vss | supply | ground |
| en | in | enable (the controller is held in reset while en is low) |
| clk_dem | in | 1 MHz DEM clock |
| sel_s0 to sel_s8, sel_a0 to sel_a7, sel_b0 to sel_b7 | in | bank selects from the controller (sel_s8 is the boot pair) |
| rev, swap, window, cmp_en | in | comparator and swap controls from the controller |
| ready | out | core running and vdda high enough to regulate (1.2 V) |
| cmp | out | latched comparator decision (1.2 V) |
| vout | out | sensor output into the ADC's 2 pF |

The controller (rtl/controller.sv) takes clk_dem, clk_phase (250 kHz), en, ready, cmp, force, force_code[2:0] and force_swap, and drives the select and control pins, done and code[2:0]. clk_phase must be clk_dem divided by four, with its edges clear of the falling edges of clk_dem, where it is sampled. A free-running 250 kHz clock can move a phase boundary into a comparison and end the search on the wrong pair.

## 3. Operation

With en high the core starts on the boot pair. The start-up circuit pulls vg low until the core conducts, then raises ready once the core's cascode gate vg has risen above ref, the drop of a 1/70 copy of the core current in 2.4 MOhm of rppd, which shows that the core has the headroom it needs to regulate. The controller waits until ready has been high for two phase-clock periods, then compares pairs 0 and 1, and each later code against the survivor so far, in cycles of four 4 us phases (P4 load, P1 straight, P2 reversed, P3 decide). Seven comparisons take 112 us. The survivor is then connected to the core, the boot pair is dropped, the comparator is turned off and done is asserted. Every select line is still after done.

A pair's mirror error is e = (I_D2 - I_D1)/I_D1. The comparator decides 1 when e_A exceeds e_B (B straight) or -e_B (B reversed), so the XOR of the two decisions is 1 when B has the larger error. Each decision integrates the difference current over two clk_dem periods, from a rising edge to the strobe two rising edges later, and the DEM state changes on the two falling edges between them: half a period in one state, one period in the other and half a period in the first again, so each state lasts one clk_dem period whatever the duty cycle. The latch strobes only at the end of a window, and an auto-zeroed integrator holds the two summing nodes together, so the threshold without mismatch is within ±0.001% of I at the three corners (comparator bench by `signoff sim` at each corner, extracted bank, other blocks from their schematics; comparator design notes, Section 11). Over mismatch it spreads with a sigma of about 0.019% of I (eight seeds at typical, schematic).

With force high the controller skips the search and connects force_code, straight or crossed by force_swap. A pair's error is half the change of V(R1) between straight and crossed, divided by nf·kT/q.

## 4. Transfer curve

The temperature is read from vout by the fixed curve T = a0 + a1·Vout + a2·Vout². The constants were fitted once, by least squares, to the curve bench (`make curve`, schematic, typical corner, no mismatch, pair 0 forced) and are never fitted per corner or sample. They are listed below.

| Constant | Value |
|---|---|
| a0 | {{curve:a0|.4f}} C |
| a1 | {{curve:a1|.4f}} C/V |
| a2 | {{curve:a2|.4f}} C/V² |

The points of the fit are listed below. The largest residual is 0.008 C, and the slope at 27 C is 2.69 mV/K. The 125 C point comes from a separate run of the same deck, because the bench's 20 minute limit stopped the first run after 100 C.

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

The curve deck has changed since the fit and has not been run again, so the constants stand as fitted. In the {{text:run}} the search bench at typical without mismatch ({{netlist:search}}) reads {{search:typical:error_m40_c|+.3f}} C of error at -40 C, {{search:typical:error_27_c|+.3f}} C at 27 C and {{search:typical:error_125_c|+.3f}} C at 125 C against the curve.

## 5. Characteristics

The operating levels of the core at the three corners are listed below. They come from the startup bench of the {{text:run}} on a 1 ms supply ramp, at the end of the ramp ({{netlist:startup}}).

| Level | typical | slow_cold | fast_hot |
|---|---|---|---|
| sc | {{log:startup/typical_ramp_s_0.001:sc_v|.3f}} V | {{log:startup/slow_cold_ramp_s_0.001:sc_v|.3f}} V | {{log:startup/fast_hot_ramp_s_0.001:sc_v|.3f}} V |
| vg | {{log:startup/typical_ramp_s_0.001:vg_v|.3f}} V | {{log:startup/slow_cold_ramp_s_0.001:vg_v|.3f}} V | {{log:startup/fast_hot_ramp_s_0.001:vg_v|.3f}} V |
| vb | {{log:startup/typical_ramp_s_0.001:vb_v|.3f}} V | {{log:startup/slow_cold_ramp_s_0.001:vb_v|.3f}} V | {{log:startup/fast_hot_ramp_s_0.001:vb_v|.3f}} V |
| Vsd of Mr | {{log:startup/typical_ramp_s_0.001:vsd_mr_v|.3f}} V | {{log:startup/slow_cold_ramp_s_0.001:vsd_mr_v|.3f}} V | {{log:startup/fast_hot_ramp_s_0.001:vsd_mr_v|.3f}} V |
| Vds of the Q2 cascode | {{log:startup/typical_ramp_s_0.001:vds_cascode_v|.3f}} V | {{log:startup/slow_cold_ramp_s_0.001:vds_cascode_v|.3f}} V | {{log:startup/fast_hot_ramp_s_0.001:vds_cascode_v|.3f}} V |
| vdda at which ready rises | {{log:startup/typical_ramp_s_0.001:ready_vdda_v|.3f}} V | {{log:startup/slow_cold_ramp_s_0.001:ready_vdda_v|.3f}} V | {{log:startup/fast_hot_ramp_s_0.001:ready_vdda_v|.3f}} V |
| vdda at which the core regulates within 0.2% | {{log:startup/typical_ramp_s_0.001:regulate_vdda_v|.3f}} V | {{log:startup/slow_cold_ramp_s_0.001:regulate_vdda_v|.3f}} V | {{log:startup/fast_hot_ramp_s_0.001:regulate_vdda_v|.3f}} V |
| Start-up circuit current | {{log:startup/typical_ramp_s_0.001:istartup_ua|.2f}} uA | {{log:startup/slow_cold_ramp_s_0.001:istartup_ua|.2f}} uA | {{log:startup/fast_hot_ramp_s_0.001:istartup_ua|.2f}} uA |

The IP draws {{worst:supply_current|.1f}} from both supplies after the search at the typical corner (search bench of the same run).

The blocks are listed below.

| Block | Content |
|---|---|
| core | Q1 one npn13G2, Q2 eight repeated units, R1 two and R2 one rppd segment of 10/258 um, 10/1 um NMOS cascodes biased from the emitter node, PMOS-input error amplifier, 30/30 um cap_cmim |
| bank | eight unit pairs and a boot pair of 15.5/10 um (155 um2), 8/0.5 um source switches, 1/0.5 um transmission gates |
| startup | live-core sense from a 60 nA copy of Mr, supply threshold from a Mr-like and a pair-like diode and 2 MOhm of rppd |
| comparator | 8/4 um tails of 2I, 4/10 um load mirror, both chopped, 15/10 um gain stage on 8I with a 0.49 pF Miller capacitor, auto-zeroed through 1.0 pF on its gate with the summing nodes held together in reset, auto-zeroed inverter into a clocked regenerative latch, three-flip-flop timing block with the strobe and reset from registered states, off after done |
| output | Mr and Mo of eight 160/10 um sg13_hv_pmos in series each, two 16/10 um cascodes on vg, Rout fourteen 10/258 um rppd segments |
| buffer | 100/10 um PMOS input pair, load and second stage of three 6/10 um NMOS in series (four copies in the second stage), 10 pF cap_cmim and 42 kOhm nulling resistor |
| level_up | seven devices and a 150 fF cap_cmim, rests deselected without vddd |
| level_down | two inverters on vddd |

The unit pairs' error sigma is {{stats:sigma|.3f}}% over {{stats:samples|d}} mismatch runs of one pair (make pair-mismatch, schematic), against the 0.345% that the bank-sizing rule allows.

## 6. Specification

Every row of the sign-off configuration is listed below with its limit, the worst figure of the {{text:run}}, the corner where that figure was taken and the row's status. A row that gave no figure is written as not measured. The status and its wording are signoff's, and the netlist column is read from the cell netlists that each bench simulated.

{{text:spec_table}}

## 7. Whole-IP runs

The search bench runs the whole IP with the controller in d_cosim. It makes one search at the corner's temperature, forces every pair straight and crossed, and then reads the output at the other two temperatures with the chosen pair forced. The runs of the {{text:run}} are listed below ({{netlist:search}}). The errors are read against the datasheet curve, and the analysis time is ngspice's, summed over the main run and the reads.

{{text:search_table}}

## 8. Figures

{{text:figures}}

## 9. Status

Every row that is not met, and every part not built yet, stands in signoff/pending with its reason. {{text:not_measured}}
