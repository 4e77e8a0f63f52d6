# Comparator and level shifters, design notes

## 1. Comparator

The comparator follows Fig. 2 of "Achieving Less Than 2% 3-σ Mismatch with Minimum Channel-Length CMOS Devices" (Section II.B), with PMOS unit pairs and an NMOS load mirror. Two tails (IBIAS1, IBIAS2, 8/4 um each, gates on sc) feed the pair sources on tail_a and tail_b. Pair A lands straight, with D1 on sum_m and D2 on sum_p. Pair B lands crossed while rev is low and straight while rev is high, so the current into sum_p less the current into sum_m is (e_A - e_B')·I. The load mirror (4/10 um) keeps its diode side on sum_m. Its two devices trade places each DEM state, and the two tails trade pairs at the same time. The difference current is integrated on a 0.49 pF cap_cmim Miller capacitor around XM3 (15/10 um on IBIAS3 of 8I). XM3's gate g3 sits behind a 1.0 pF auto-zero capacitor XCAZ from sum_p, and the reset ties g3 to integ and sum_p to sum_m, so the integrator holds sum_p on sum_m while it runs (Section 11).

The integrator drives a 0.2 pF cap_cmim into an inverter that is shorted input to output during reset, so the threshold is the integrator's level at reset release. The reset switches are complementary pairs, so their release injections cancel; the one on g3 has its own well on integ and a width set for that balance (Section 11). The inverter's output (amp) is sampled onto ref at its auto-zero level while reset is high, and it is followed onto held until the strobe. At the strobe a clocked regenerative latch compares held with ref, and a set-reset latch keeps the result until the next strobe. ref and held have the same 24 fF capacitor and the same complementary switch, so the latch's kickback is common to both. No gain stage follows amp while it moves slowly through mid-rail during integration, because the decision forms in one fast event at the strobe.

The timing block is a two-bit twisted-ring counter (a, b) with the next state a' = window & !b and b' = window & a, on rising edges of the shifted clock. The states 00, 10, 11 and 01 are p = 0, 1, 2 and 3. A third flip-flop, d, takes b on falling edges. The DEM state is !a_m & b_m, from the masters of a and b, which take the next state on each falling edge: it is high from the falling edge in p = 2 to the falling edge in p = 3. Reset is !(b | d), low from the rising edge that ends p = 1 until the falling edge after p = 3, so the integrator holds while the latch decides. The strobe is d & !b, the first half of the p = 0 that follows p = 3, so the latch fires on the edge that ends a window's p = 3 and never while the counter idles in p = 0 (DR19). Strobe and reset are decoded from registered states alone, not from the clock. Within the integration, from the edge that ends p = 1 to the strobe, the DEM state is 0 for half a period, 1 for one period and 0 for half a period: one period in each state whatever the duty cycle, the same state at release and at the strobe, and one transition each way, so no DEM edge falls at either end and the two edges' charges cancel (Section 11). The flip-flops are static master-slave cells with clocked feedback, clocked by clk_h through a NAND with en_h, so the clock stops while en is low. The set-reset latch is held with out low while en is low.

The table lists the currents at the typical corner with en high. The last two rows were measured with the two decision inverters that the latch replaced (Section 10). The latch draws current only at the strobe, so the first inverter alone should take about half of the 65 uA, but that was not measured again.

| Branch | Current |
|---|---|
| IBIAS1 and IBIAS2 | 2I each (8 uA) |
| IBIAS3 | 8I (32 uA) |
| First and second decision inverters, before the latch | about 65 uA |
| Whole comparator from vdda, reset and integration, before the latch | 113 uA |

With en low the tail gates are pulled to vdda, the decision stage header is off, the latch is precharged and the clock is stopped, so no static current flows.

## 2. Level shifters

level_up is a cross-coupled shifter with an input inverter on vddd. It is made asymmetric so that it rests deselected (out at 0 V, outb at vdda) while vddd is absent: XMP1 is twice XMP2, XMN3 pulls out low whenever outb is high, and a 150 fF cap_cmim couples outb to vdda. level_down is two inverters on vddd. It has no bench of its own and is used as the comparator's load in the comparator bench.

## 3. Results

The comparator bench drives the comparator from the corner's own PTAT current, with bank pairs 0 and 1 on the A and B buses behind their own switches and sc loaded by the output block and the buffer (Section 6). The table lists its figures and those of the level_up bench, on the schematic and without mismatch samples. The comparator figures were made by `signoff sim signoff/tutsen.toml comparator --corner CORNER` on the cells of commit 6fff3de with a 20 um decision-stage header (XMH) that was not kept (Section 6) and with the schematic bank, and the level_up figures by `signoff sim signoff/tutsen.toml level_up --corner CORNER`.

| Bench | Figure | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| comparator | i_ua (I of the corner) | 4.11 | 2.90 | 6.03 |
| comparator | correct | 4 | 4 | 4 |
| comparator | threshold_pct | +0.015 | +0.015 | +0.030 |
| comparator | swing_mv | 33.0 | 21.2 | 53.5 |
| comparator | skew_ns | 0.50 | 0.54 | 0.52 |
| level_up | delay_ns | 11.8 | 17.4 | 11.0 |
| level_up | rest_ok | 1 | 1 | 1 |

The comparator bench costs 146 to 156 s of CPU per corner (one operating point and five transients of 9.1 us), above the 2 min planned for it, because the whole bank, the output block and the buffer are now in the deck. threshold_pct is bisected to 0.015% of I, so +0.015 means the threshold lies between -0.007 and +0.037. The level_up bench costs about 3 s.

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

- The residual that follows the load mirror error is about ±9 mV on the integrator at ±3 sigma (about 0.055% of I at typical), just over the 0.05% resolution budget. The four correct decisions hold, but the margin at 0.2% is about 2 to 1. Section 11 measures the present residual over mismatch, a threshold sigma of 0.019% of I.
- The decision inverters draw about 65 uA while the comparator is enabled (search only). Longer devices cut that current but bring back the lag offset, so a current-limited first stage is the next step.
- No mismatch samples (--samples) were run, and level_up was not run on a 1 ms ramp through signoff (a hand run at slow_cold and fast_hot gave out under 26 mV and an outb lag under 0.12 V).

## 6. Bench on the corner's current (DR16)

The first comparator bench held I at 4 uA at every corner, with 12/10 um pairs wired straight to the tails and 2 pF on sc. The bench now feeds sc from the output block's Mr, which carries 2I of the corner, and sc also carries the gates of Mo and of the buffer, as in the IP. The pairs under test are pairs 0 and 1 of the bank cell (15.5/10 um) behind their own source, tail and drain switches, with the boot pair on the S bus through the swap cell, and the parked pairs load the buses. The comparator's tails therefore mirror Mr as they do in the IP.

The real core could not be used. With the core and start-up in the deck, the operating point failed at random between the transients (every gmin and source stepping method ending in NaN), and transients that started stopped with "timestep too small" near the strobe, as the whole-IP runs do. The core's two branches are therefore one sink of 2I = ΔVbe/Rseg, set from a replica npn13G2 pair (one unit against eight, 4 uA each) and one rppd segment of R1 at the corner's models and temperature, and both boot pair drains are tied to vg as the diode side is in the core. The boot pair current that this gives (i_ua, the I of the table in Section 3) agrees with the real core's within 0.2%: buffer_loop, which holds the real core, reads 2I of 8.21, 5.79 and 12.05 uA at typical, slow_cold and fast_hot (Section 3 of the buffer notes). The injected 0.2% is taken from i_ua in each run, so it is 8.2 nA at typical, 5.8 nA at slow_cold and 12.1 nA at fast_hot.

The integrator swing for 0.2% of I follows the current. Against the first bench (32.1, 29.3 and 35.6 mV) it is 33.0 mV at typical, 21.2 mV at slow_cold (28% less, as the current predicts) and 53.5 mV at fast_hot. The four decisions stay correct and the threshold stays within +0.030% of I at every corner (Section 3).

A 20 um decision-stage header (XMH) was tried against the whole-IP stops and not kept (whole-IP design notes, Section 15). Behind a 10 Ohm supply source, three slow_cold runs of this bench stopped with "timestep too small" on vdda 35 to 70 ns before a strobe, with the 20 um header and with the 2 um header alike. With 10 pF of decoupling it was the +3 sigma case of the plain run, and with 1 nF the runs at duty 0.45 and at a window skew of +50 ns. A hand run of the first case with a 0.02% larger injection passed that point with the stage supply above 2.976 V, so the stop is numerical and not a supply collapse. The bench supply is now 1 mOhm into 1 nF, and every slow_cold case then ran to its end.

The figures of Sections 3 and 6 to 8 were taken on the schematic bank. Section 9 gives them on the extracted bank.

## 7. Clock duty cycle (DR11)

The DEM state and the reset come from a counter stepped on clk_dem rising edges only, so a duty cycle off 50% moves only the falling edges, which fall inside a DEM state, and window, which the controller moves on falling edges. The bench parameter duty sets the high time of clk_dem and moves window with its falling edge. The table lists the runs at duty 0.45 and 0.55, made by `signoff sim signoff/tutsen.toml comparator --corner CORNER --at duty=0.45,0.55` on the schematic. The typical and fast_hot runs used the 10 Ohm supply of Section 6, the slow_cold runs the final 1 mOhm supply.

| Corner | duty | correct | threshold_pct | swing_mv |
|---|---|---|---|---|
| typical | 0.45 | 4 | +0.015 | 33.008 |
| typical | 0.55 | 4 | +0.015 | 33.009 |
| slow_cold | 0.45 | 4 | +0.015 | 21.247 |
| slow_cold | 0.55 | 4 | +0.015 | 21.246 |
| fast_hot | 0.45 | 4 | +0.030 | 53.492 |
| fast_hot | 0.55 | 4 | +0.030 | 53.496 |

The swing moves by under 0.01 mV against a 50% clock at the same corner and supply, so the load mirror's error is still cancelled.

## 8. Window skew (DR12)

window and clk_dem reach the comparator through separate level_up shifters, and the counter samples window on the shifted rising edge. Because window moves on clk_dem falling edges, it is 500 ns away from every rising edge. The bench parameter window_skew_ns moves window against the clock at its source, and the table lists the runs at -50 and +50 ns, made by `signoff sim signoff/tutsen.toml comparator --corner CORNER --at window_skew_ns=-50,50` on the schematic, with the supplies as in Section 7.

| Corner | window_skew_ns | correct | threshold_pct | swing_mv |
|---|---|---|---|---|
| typical | -50 | 4 | +0.015 | 33.008 |
| typical | +50 | 4 | +0.015 | 33.008 |
| slow_cold | -50 | 4 | +0.015 | 21.245 |
| slow_cold | +50 | 4 | +0.015 | 21.246 |
| fast_hot | -50 | 4 | +0.030 | 53.494 |
| fast_hot | +50 | 4 | +0.030 | 53.494 |

With 450 ns left between a window edge and the nearest rising edge, a shifter skew of 50 ns has no effect on any figure.

## 9. Extracted bank

With the bank simulated from its extraction, the A and B buses carry about 263 fF each and the tails about 251 fF, against 40 to 200 fF estimated before. The full sign-off run made by hand before CI (`signoff run signoff/tutsen.toml`, extracted core and bank, every other block from its schematic) gave the following comparator figures.

| Corner | correct | threshold_pct |
|---|---|---|
| typical | 4 | +0.015 |
| slow_cold | 3 | +0.015 |
| fast_hot | 4 | +0.030 |

At slow_cold the first case (load mirror +3 sigma) ended its first decision 0.4 mV below the reset level and its second 42 mV above it, and the second case (-3 sigma) ended 36 mV below and 6.3 mV above. The residual of the load mirror's error is therefore about +36 and -15 mV on the integrator, as large as the 21 mV swing of 0.2% of I, where the schematic bank left about ±9 mV. The same miss holds at duty 0.45 and 0.55 and at a window skew of ±50 ns. The likely cause, not yet confirmed by a run, is the charge that each DEM edge leaves on the heavier bus nodes. These are the figures of the decision inverter that Section 10 replaces.

## 10. Clocked latch

The second decision inverter and the decision flip-flop were replaced by the track-and-hold, the clocked regenerative latch and the set-reset latch of Section 1. The whole-IP runs with mismatch had stopped while that chain crossed mid-rail during integration (whole-IP design notes, Section 15), and the extracted bank left one slow_cold decision wrong (Section 9). The table lists the bench figures with the latch, made by `signoff sim signoff/tutsen.toml comparator --corner CORNER` on the extracted core and bank, every other block from its schematic. Each run covers the plain case, duty 0.45 and 0.55 and a window skew of -50 and +50 ns, and every one of them gave the same correct count and threshold as the plain case.

| Corner | correct | threshold_pct | swing_mv | skew_ns |
|---|---|---|---|---|
| typical | 4 | +0.015 | 32.96 | 0.48 at most |
| slow_cold | 4 | +0.015 | 21.23 | 0.53 at most |
| fast_hot | 4 | +0.030 | 48.99 | 0.50 at most |

The integrator ends exactly as it did with the inverter, so the load mirror's residual on the extracted bank is unchanged (Section 9). At slow_cold the first case (load mirror +3 sigma) still ends only 0.5 to 0.8 mV below the reset level, and the latch now resolves it correctly where the inverter chain did not. That margin is small against the 21 mV swing, and the cause of the larger residual on the extracted bank is still open. Each corner's run costs about 4 minutes of wall time for its five transient cases side by side.


The crossings runs then showed the comparator deciding the same way in all four cases at ss and ff with vdda at 3.0 V and 125 C (crossings design notes, Section 4.1). The unit pairs under test had only 0.29 V of Vsd there, between tails near sc and drains one load-mirror Vgs above ground, so they left saturation and their two devices differed by 1.2% of I. The load mirror was widened from 4/10 to 16/10 um and XM3 from 15/10 to 60/10 um, with load_3sigma following the new size, to lower sum_m and sum_p. With the latch, the bench then made 4 of 4 decisions at ss_hot (+0.030%), ff_hot_low (+0.030%) and ss_cold (+0.030%) (`signoff sim scripts/crossings.toml comparator --corner CORNER --samples 0`). At the locked corners, in a full sign-off run made by hand that was stopped before its end, the decisions stayed 4 of 4, but the threshold moved to +0.030% at typical and slow_cold and to +0.059% at fast_hot, outside the ±0.05% of comparator_threshold. The widening was therefore taken back, and the miss at 3.0 V and 125 C stands in signoff/pending. The cause of the threshold shift was not found, and the next step is to raise sc rather than lower the sum nodes.

## 11. Registered strobe, balanced DEM and auto-zeroed integrator (DR19, DR21)

The review of the third landing found that the strobe ck·!a·!b fired in every clk_dem high half while window was low, so the latch decided on zero input between windows and the controller's LTCH2 was loaded after such an idle strobe (DR19), and that the comparator's systematic threshold was too large for the winner statistics (DR21). Both were worked on the same copy of the comparator bench: the deck that `signoff sim signoff/tutsen.toml comparator --corner CORNER` writes (extracted bank, every other block from its schematic, no mismatch), with its control block replaced by two transients of ±0.05% of I in opposite order, run by hand in ngspice. The threshold is the zero of the line through the integrator swings of both windows, t = -x (s1 + s2) / (s1 - s2), where a swing runs from 2 ns before reset release to 2 ns before the strobe; the same line through held less ref after the strobe gives the latch input's reading. The tables give the mean of the two transients.

| Design step | typical, integrator / latch input | slow_cold, integrator | fast_hot, integrator |
|---|---|---|---|
| landed comparator (strobe from ck, one DEM edge inside the integration) | +0.0110 / +0.0092% | not run | not run |
| registered strobe and balanced DEM | +0.0116 / +0.0101% | +0.0081% | no figure: the operating point did not converge |
| as above, XM3 at 16 um (the load's density) | -0.0323% | -0.0329% | no figure |
| auto-zeroed integrator, XMZ2 0.8 um with its well on vdda | +0.0021% | +0.0012% | no figure |
| as above, g3 reset by the NMOS alone | +0.0157% | +0.0175% | no figure |
| auto-zeroed, XMZ2 0.8 um with its well on integ | -0.0081% | -0.0091% | -0.0071% |
| as above, XMZ6's well on sum_m as well | +0.0186% | +0.0225% | no figure |
| auto-zeroed, XMZ2 0.5 um with its well on integ (kept) | +0.0006 / -0.0004% | +0.0005% | +0.0009% |

The registered strobe and the balanced DEM left the threshold where it was, so the single DEM edge was not its cause. A run without input showed why: the integrator rose 0.65 mV/us in both DEM states, and sum_p sat 4.75 mV above sum_m in reset and while integrating. XM3 at 15 um runs at 16/15 of the load's current density, and every pair drain on sum_p saw those 4.75 mV more than its partner on sum_m; through the pairs' and the load's output conductance that is an input current which the DEM does not chop. XM3 at the load's density overshot to -0.032%, so no width holds sum_p on sum_m at every corner. The integrator is therefore auto-zeroed: XCAZ (1.0 pF) stands between sum_p and XM3's gate g3, and the reset ties g3 to integ and sum_p to sum_m, so XM3's gate voltage is stored and sum_p starts, and stays, on sum_m.

What remains is the release charge. The charge left on g3 moves sum_p off sum_m by Q / XCAZ, and the charge on sum_p is integrated directly, so the threshold follows the balance of the two complementary reset switches: an NMOS alone on g3 gave +0.016%, XMZ6's well on sum_m +0.019%. With XMZ2's well on vdda the operating point at fast_hot did not converge: every gmin and source stepping method failed, and ngspice's transient operating point left sum_m drifting by 15 mV/us through the first window. With XMZ2 in its own well on integ it converged, and its width, 0.8 um then 0.5 um, set the balance. The operating point of the transients also failed at fast_hot while the injection was already on at time zero, so both benches now start their injection at 0.2 us from zero, and every transient starts from the converged operating point of the first.

The kept design gives these figures in `signoff sim signoff/tutsen.toml comparator --corner CORNER` (extracted bank, every other block from its schematic). Each run covers the plain case, duty 0.45 and 0.55 and a window skew of -50 and +50 ns, and every one of them gave 4 correct decisions; their thresholds differ from the plain case's by under 0.00001% of I. The decisions are now read 50 ns before the clk_dem edge one period after each window's strobe, where the controller takes them, and skew_ns is the time in DEM state 1 less the time in state 0 within the integration.

| Corner | i_ua | correct | threshold_pct | latch_threshold_pct | probe_swing_mv | swing_mv | skew_ns |
|---|---|---|---|---|---|---|---|
| typical | 4.113 | 4 | +0.0006 | -0.0005 | 8.10 | 31.68 | 0.22 |
| slow_cold | 2.905 | 4 | +0.0005 | -0.0037 | 5.24 | 20.41 | 0.25 |
| fast_hot | 6.033 | 4 | +0.0009 | +0.0027 | 12.74 | 50.75 | 0.22 |

comparator_threshold is now held to ±0.008% of I. The threshold run is one transient of 9.5 us in place of the three of the bisection.

### Threshold over mismatch

`scripts/comparator_spread.py` runs benches/model_comparator.sp at typical with the kit's mismatch sections, one fixed seed per run, on the schematic cells. A short run without injection reads the pairs' own input u = e_A - e_B from their drain currents in the reset after the first clock edge, from each pair's ratio so that the tails that DEM trades drop out; the operating point alone could not be used, because it found the counter outside reset with sum_p 183 mV off sum_m. The threshold run then injects -u ± 0.05%, and a second run repeats it with pairs 0 and 1 traded between the buses. The two runs of a seed agree within 0.0007% of I. In two seeds run with the comparator's own devices free of mismatch (mm_ok = 0 on each), the pairs' mismatch alone left the threshold within 0.0002%, so what remains is the comparator's own. The table lists the eight seeds, with the kept 4/10 um load mirror and with a copy at 8/20 um.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | mean | sigma |
|---|---|---|---|---|---|---|---|---|---|---|
| load 4/10 um (kept) | -0.0099 | +0.0059 | -0.0029 | +0.0394 | +0.0205 | -0.0221 | +0.0051 | +0.0084 | +0.0056 | 0.0187 |
| load 8/20 um | -0.0075 | +0.0061 | -0.0009 | +0.0285 | +0.0169 | -0.0207 | +0.0055 | +0.0082 | +0.0045 | 0.0149 |

A sensitivity run of each device group at typical, without mismatch, with delvto of 10 mV on one device, points at the load mirror. XML1 at +10 mV moved the threshold by -0.109%, at +5 mV by -0.067% and at -10 mV by +0.204%, XML2 at +10 mV by +0.204%, and a 1% factuo on XML1 by +0.057%; every other device tried (XMT1, XMT2, XMC1 to XMC3, XMR1, XMR2, XMR5, XMR6, XMS1, XMS2, XMS4, XM3, XMI3, XMZ1, XMZ2, XMZ5, XMZ6, XMA1, XMH, XMB1, XL1) moved it by under 0.003%. The DEM therefore leaves 1.5 to 2.5% of the load mirror's mismatch current, which at 10 mV is about 6% of I. A run with XML1 at +5 mV and no input shows where: the mismatch current ramps the integrator by ±263 mV/us, and the two DEM edges step it by +23.1 and -23.7 mV, which nearly cancel, but the integrator ends 11.4 mV below the line of its ramps drawn back to reset release. In reset both load devices act as diodes on the joined summing nodes, so at release sum_m has to move by half the two devices' Vgs difference, and until it has settled, with a time constant of about 45 ns on the load's gates and the two buses, the mismatch current builds up from zero. The DEM edges inside the window make that settling once each way, but nothing matches the one at release. The 8/20 um copy halved the Vt draw but quadrupled the gate capacitance, and cut the spread only by a fifth. The next step is a reset that leaves the load mirror in the state it starts the integration in, so that release makes no step on sum_m. With this spread the winner statistics miss (model statistics design notes, Section 6).

Each seed costs about 160 s of CPU for its four transients (two short), so `make model-stats` spends about 21 CPU-min on the eight seeds, run side by side.
