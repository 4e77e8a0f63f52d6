# Comparator and level shifters, design notes

## 1. Comparator

The comparator follows Fig. 2 of "Achieving Less Than 2% 3-σ Mismatch with Minimum Channel-Length CMOS Devices" (Section II.B), with PMOS unit pairs and an NMOS load mirror. Two tails (IBIAS1, IBIAS2, 8/4 um each, gates on sc) feed the pair sources on tail_a and tail_b. Pair A lands straight, with D1 on sum_m and D2 on sum_p. Pair B lands crossed while rev is low and straight while rev is high, so the current into sum_p less the current into sum_m is (e_A - e_B')·I. The load mirror (4/10 um) keeps its diode side on sum_m. Its two devices trade places each DEM state, and the two tails trade pairs at the same time. The difference current is integrated on a 0.49 pF cap_cmim Miller capacitor around XM3 (15/10 um on IBIAS3 of 8I).

The decision stage is a 0.2 pF cap_cmim into an inverter that is shorted input to output during reset, followed by a second inverter of the same size. The threshold is therefore the integrator's level at reset release. Both reset switches are complementary pairs sized for equal channel charge, so their release injections cancel.

The timing block is a two-bit twisted-ring counter (a, b) with the next state a' = window & !b and b' = window & a. The states 00, 10, 11 and 01 are p = 0, 1, 2 and 3. Reset is !b, the DEM state is !a (equal to bit 0 of p while p is 2 or 3), and the decision flip-flop loads only while p is 3. DEM does not toggle at reset release or at the strobe, which keeps switch charge away from both ends of the integration. The three flip-flops are static master-slave cells with clocked feedback, clocked by clk_h through a NAND with en_h, so the clock stops while en is low.

The table lists the currents at the typical corner with en high.

| Branch | Current |
|---|---|
| IBIAS1 and IBIAS2 | 2I each (8 uA) |
| IBIAS3 | 8I (32 uA) |
| Decision inverters | about 65 uA |
| Whole comparator from vdda, reset and integration | 113 uA |

With en low the tail gates are pulled to vdda, the decision stage header is off and the clock is stopped, so no static current flows.

## 2. Level shifters

level_up is a cross-coupled shifter with an input inverter on vddd. It is made asymmetric so that it rests deselected (out at 0 V, outb at vdda) while vddd is absent: XMP1 is twice XMP2, XMN3 pulls out low whenever outb is high, and a 150 fF cap_cmim couples outb to vdda. level_down is two inverters on vddd. It has no bench of its own and is used as the comparator's load in the comparator bench.

## 3. Results

The figures below were made by `signoff sim signoff/tutsen.toml BENCH --corner CORNER`, on the schematic, without mismatch samples.

| Bench | Figure | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| comparator | correct | 4 | 4 | 4 |
| comparator | threshold_pct | +0.015 | +0.015 | +0.030 |
| comparator | swing_mv | 32.1 | 29.3 | 35.6 |
| comparator | skew_ns | 0.45 | 0.48 | 0.48 |
| level_up | delay_ns | 11.8 | 17.4 | 11.0 |
| level_up | rest_ok | 1 | 1 | 1 |

The comparator bench costs 58 to 64 s of CPU per corner (five transients of 9.1 us). threshold_pct is bisected to 0.015% of I, so +0.015 means the threshold lies between -0.007 and +0.037. The level_up bench costs about 3 s.

## 4. Failures met on the way

| Failure | Cause | Fix |
|---|---|---|
| Both decisions equal whatever the input | Pair A's drains (xa, xb) were never tied to the summing nodes | Always-on switches XMR5 and XMR6, which also match the series drop of the B switches |
| One sign decided wrong at -3 sigma, threshold -0.06% of I | The single NMOS reset switch on the sense node injected about -12 mV at release | Complementary reset gates sized for equal channel charge, and a larger coupling capacitor |
| Sense inverter lagged the DEM ripple at the strobe | Long-channel inverters (L = 2 um) gave an output time constant of tens of ns, and lag times the ripple slope is an offset | Short-channel inverters (0.3/0.45 and 0.6/0.4 um) |
| Offset of 17 mV (0.1% of I) that followed the sign of the load mirror error | The ripple current through the Miller capacitor moves sum_p by I/gm3, and the strobe sees the step on the integrator output | XM3 runs 4 times the mirror current at the mirror's density (gm3 four times larger), so sum_p still sits near sum_m |
| Operating point failed (NaN), then transient op failed | The three latches and the floating sense node give the DC solution several states | .nodeset on the counter and flip-flop nodes in the bench |
| Timestep too small on node sc near the strobe at typical | The sense node is held by capacitors alone while the short-channel inverters switch fast | Step limit of 5 ns and .option rshunt=1e12 in the bench |
| level_up out rose to vdda on a 1.2 us ramp with vddd absent | A symmetric latch picks its state from small asymmetries | XMP1 twice XMP2, and the keeper XMN3 |
| level_up outb lagged vdda by 0.8 V on the 1 us ramp at slow_cold | XMP1 cannot conduct below the PMOS threshold | 150 fF cap_cmim from outb to vdda, lag under 0.2 V at every corner |
| Whole IP stopped with "timestep too small" 2.5 ns after cmp_en rose (typical, 200 ns step limit) | The decision stage's supply node floated while disabled, and the header's gate pulled it to -41 mV at enable, then it charged by 0.33 V in 0.25 ns | supply held at vss by a 0.3/0.45 um NMOS while disabled, with a 50 fF wire estimate |

## 5. Open points

- The residual that follows the load mirror error is about ±9 mV on the integrator at ±3 sigma (about 0.055% of I at typical), just over the 0.05% resolution budget. The four correct decisions hold, but the margin at 0.2% is about 2 to 1.
- The decision inverters draw about 65 uA while the comparator is enabled (search only). Longer devices cut that current but bring back the lag offset, so a current-limited first stage is the next step.
- The bench holds I at 4 uA at every corner. In the core I is PTAT (about 5.3 uA at 125 C), so the ripple at fast_hot is somewhat larger than the bench shows.
- The tails are 8/4 um copies of the bench's sc diode. In the IP they mirror Mr (7 x 7 of 20/10 um), so the test current will differ from 2I by the length difference. It moves only the pairs' operating point.
- The bench pairs are 12/10 um, while the bank now uses 15.5/10 um. pair_w and pair_l are parameters at the top of the deck.
- No mismatch samples (--samples) were run, and level_up was not run on a 1 ms ramp through signoff (a hand run at slow_cold and fast_hot gave out under 26 mV and an outb lag under 0.12 V).
