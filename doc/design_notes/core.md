# Core, start-up, bank and swap: design notes

## 1. Design

The Brokaw cell uses Q1 (one npn13G2 unit) and Q2 (eight repeated Nx=1 units, each with its own mismatch draw). Q1 sits on the centroid of Q2 in the drawn row. R1 is two rppd segments of 10 um x 258 um in series and R2 is one such segment, the same segment as the output block's Rout, so the Rout to R1 ratio holds over corners and mismatch. One segment for R2 keeps ve near 70 mV and leaves Q1 and Q2 the headroom they need at 3.0 V. An sg13_hv_nmos cascode (10 um / 1 um) sits on each collector. Its gate bias vcas is a diode-connected NMOS (1 um / 5 um) on the emitter node fed by a long PMOS with its gate on vg, so vcas moves with the bases and every Vce stays near 0.25 to 0.4 V, including supply ramps and disable. This bias current also flows in R2, which is why core current figures are taken from V(R1) and not from ve.

The error amplifier is a PMOS pair (10 um / 2 um, own well) with an NMOS mirror load. It senses cl against cr. Its output (vamp) is a port of the core, and the level above joins it to the bases (vb), so the loop can be broken outside the cell. The loop bench joins vamp and vb through a 1 mOhm resistor, gives that resistor a large AC resistance and combines two AC runs into the exact return ratio. The same arithmetic reproduced the known loop gain of a linear test circuit with a high-impedance break to within 1e-6. The Miller capacitor (cap_cmim, 30 um x 30 um, about 1.35 pF) is placed from vb to cl around Q1. No change of compensation was needed with the real output block.

The bank unit device is 15.5 um / 10 um (155 um2). Source switches are 8 um / 0.5 um PMOS devices. Drain and swap switches are 1 um / 0.5 um transmission gates.

The start-up copies the core current from sc (two 0.3 um / 10 um PMOS in series, about 60 nA at Mr's density) and compares it with the current of a threshold stack. The stack is a PMOS diode at Mr's density, a PMOS diode at the pair's density and 2.0 MOhm of rppd (ten 0.5 um x 385 um segments), and an NMOS switch on en at its foot turns it off while the IP is disabled. The supply is taken as good (ok) when a third of the stack current exceeds the core copy, which happens at vdda = Vsg(Mr) + Vsg(pair) + about 6.5 ΔVbe. The two Vsg terms follow the core's own stack and the I·R term is PTAT, so the threshold rises where the core's drop-out rises (fast_hot). The core is taken as dead when an eighth of the stack current exceeds twice the core copy. dead is set high while disabled, so the kick begins at en. The kick pulls vg low through two 0.3 um / 10 um NMOS in series whose gates are dead itself (about 5 uA at every corner), so it fades as the core copy pulls dead down instead of ending on a logic edge. ready requires a live core, ok and en, and it falls slowly (rb on 1 pF to vdda and a slow pull-down), so a 1 us ramp cannot raise it on a lagging sc.

### 1.1 Off state and hand-over at en

While en is low, vg is held at vdda, which cuts the mirror, the amplifier tail (XMt1) and the cascode bias (XMk1), so these branches carry no enable switch. The tail is held at vdda, and the bases (vb), the cascode gates (vcas), both collectors and the load mirror node (na) are held at 0 V. cl is tied to cr by a transmission gate. The following table lists the levels.

| Node | Disabled | Held until |
|---|---|---|
| vg, cr, cl | vdda | en (cl follows cr until release) |
| tail | vdda | en |
| vb, vcas, c1, c2, na | 0 V | release |
| ve, e2 | 0 V | (through R1 and R2) |
| live | 0 V | en, then latched at vdda |
| hold | vdda | release |

After en the start-up pulls vg down, and the held nodes stay held until a live-bias detector sees vg two PMOS thresholds below vdda (XMh1, XMh2, both long devices as Mr and the pair). By then the tail, the cascode bias and both mirror devices conduct. The release node (hold) falls through a weak device onto about 40 fF, so the release spreads over about 0.1 us. cl then sits at cr, the amplifier is live, and it raises vb while D1 lifts cl above cr. A node released at en instead would float while the falling vg drags it: through XMb's gate-to-well capacitance onto the tail, through XMa onto cl and, by Cc, onto vb. Once released, XMh4 latches live at vdda, so the detector draws no current and the operating point has one solution.

## 2. Sizes

The following sizes were set or changed in this round.

| Device | Size | Reason |
|---|---|---|
| R1 | 2 x rppd 10 um x 258 um | same segment as Rout |
| R2 | 1 x rppd 10 um x 258 um | one segment, headroom of Q1 at 3.0 V |
| Rtie | rppd 2 um x 0.5 um, about 100 Ohm | cr to vg gate-bus tie, a kit resistor so that LVS can match it, no DC current |
| Start-up copy | 2 x 0.3 um / 10 um PMOS | 60 nA, start-up current under 1 uA |
| Threshold stack | 0.5 um / 10 um and 0.7 um / 10 um PMOS diodes, 2.0 MOhm rppd | threshold between drop-out and the lowest supply at every corner |
| ok and dead pull-ups | 3 x 0.5 um / 10 um and 5 x 0.3 um / 10 um PMOS mirrors of the stack | 1:3 and 1:8 copies of the stack current |
| ok and dead capacitors | cap_cmim 8 um x 8 um each | defaults at low supply (ok low, dead high) |
| Kick pull-down | 2 x 0.3 um / 10 um NMOS in series, gates on dead | about 5 uA at every corner (DC sweep at Vgs = vdda), near the core current, so vg stays well above 0 V |
| Stack switch | 1 um / 0.5 um NMOS | stack off while disabled, under 1 mV drop |
| Tail and vg holds | 0.3 um / 0.5 um and 1 um / 0.5 um PMOS | hold against leakage only |
| vb hold | 1 um / 0.5 um NMOS | sinks the amplifier output until release |
| vcas, c1, c2 and na holds | 0.3 um / 0.5 um NMOS | smallest device, least charge at release |
| cl to cr gate | 0.3 um / 0.5 um NMOS and PMOS | full swing, cr ends near 0.7 V at slow_cold |
| Live-bias detector | 2 x 2 um / 10 um PMOS | thresholds as Mr and a pair device, wide to fire at small overdrive |
| live and hold capacitors | cap_cmim 5 um x 5 um each | live held near 0 V against the drag of vg, release spread over about 0.1 us |

## 3. Levels

The following levels were printed by `signoff sim signoff/tutsen.toml startup --corner CORNER` (1 ms ramp, real output block) at the end of the settle window. All figures in this section and the next are from the schematic.

| Node or figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| sc | 2.091 V | 1.807 V | 2.332 V |
| vg (= cr) | 0.989 V | 0.695 V | 1.217 V |
| vb | 0.771 V | 0.843 V | 0.664 V |
| vcas | 1.152 V | 1.221 V | 1.088 V |
| Vsd of Mr | 1.209 V | 1.193 V | 1.267 V |
| Vsd of pair device | 1.102 V | 1.112 V | 1.115 V |
| Vds of Q2 cascode | 0.617 V | 0.327 V | 0.821 V |
| Vce of Q2 | 0.248 V | 0.268 V | 0.236 V |

## 4. Results

The table lists each bench's figures. Each bench was run one corner at a time with `signoff sim signoff/tutsen.toml BENCH --corner CORNER` (startup at both ramps). The supply threshold is the vdda at which ready rises on the 1 ms ramp (ready_vdda_v), and the drop-out is the vdda at which the core current first comes within 0.2% of its final value (regulate_vdda_v).

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| pm_deg | 73.9 | 69.5 | 77.5 |
| ugf_hz | 1.42 MHz | 1.60 MHz | 1.22 MHz |
| ptat_ratio, 1 us and 1 ms | 1.0076 | 1.0069 | 1.0086 |
| vce_max_v, 1 us ramp | 0.313 | 0.383 | 0.314 |
| vce_max_v, 1 ms ramp | 0.304 | 0.339 | 0.310 |
| ready_delay_us, 1 us ramp | 7.8 | 8.6 | 7.6 |
| Supply threshold (1 ms) | 2.948 V | 2.885 V | 3.102 V |
| Drop-out at 0.2% (1 ms) | 2.626 V | 2.555 V | 2.808 V |
| ready_margin_v (1 ms) | 0.322 | 0.331 | 0.293 |
| istartup_ua | 0.575 | 0.412 | 0.781 |
| vg_step_mv | 77.3 | 63.1 | 78.6 |
| icore_before_ua | 8.226 | 5.802 | 12.067 |
| icore_after_ua | 8.229 | 5.804 | 12.072 |
| icore_shift_pct | 0.033 | 0.031 | 0.038 |

These figures were taken before the core was drawn, when the schematic still carried estimated wire loads and a 100 Ohm resistor from vamp to vb. Figures on the extracted core are given in the layout notes of the drawn Brokaw core, Section 2.

On a 1 ms ramp ready rises before vdda reaches its final value, so ready_delay_us is negative there. The startup bench disables the core 10 us before its end, and the largest Vce above includes that edge.

An array of four Q1 units against thirty-two Q2 units was drawn and simulated as the second attempt on the temperature error (npn array design notes). With it, `make hbt-sweep` (schematic) gave vpt_v = 0.7696 V and ic1_ua = 4.098 uA at hbt_typ and 27 C, against 0.7712 V and 4.107 uA for 1:8, and a worst error of -1.38 C against the fixed curve (hbt_wcs, 125 C). core_loop found no operating point on that core at typical and slow_cold, on the schematic and on the extraction, so the core was returned to 1:8 (layout design notes, Section 2.1).

The unit pair's mirror error over seeds 1 to 30 (`make pair-mismatch`, tt, 27 C, 4.12 uA) has a sigma of 0.266% and a mean of -0.016%, which gives P = 0.998 for eight pairs at r = 0.2% (the rule allows 0.345%). The npn pair diagnostic is kept in npn_mismatch.md.

## 5. Failures met

| Failure | Cause | Fix |
|---|---|---|
| Core did not start, cl stayed near 0 V | swap transmission gates were written with drain, source and gate out of order | device pins corrected to d g s b |
| Transient stopped with "timestep too small" in an npn13G2 | the HBT thermal node stalls at low current | selft=0 on every npn13G2 (the self-heating error is under 30 uV of Vbe) |
| Start-up never fired on a 1 us ramp | a latch on the live-core sense read the lagging sc as a live core | latch replaced by a current comparison against a copy of the Mr current |
| Core stuck with vg near 0 V and Q1, Q2 saturated | the vg pull-down was stronger than the core current, so the amplifier inputs left their range | pull-down cut to four 0.3 um / 10 um devices in series |
| ready high during a 1 us ramp with a dead core | sc and the threshold reference lag the ramp | rb filtered by 1 pF to vdda and a slow pull-down |
| A plain inductor break at a port gave no usable loop gain | the local loop through Q1 closes inside the core, and the amplifier output is a high-impedance node | break between vamp and vb (AC resistance of a bench resistor), two AC runs, Middlebrook's voltage and current ratios combined into the exact return ratio |
| 1 ms ramp stopped with "timestep too small" in Q1 near 0.21 ms (vdda 0.7 V) | 0.5 us maximum step while the core sits at nearly zero current | maximum step bounded to 100 ns on slow ramps |
| Start-up drew 2.3 uA after start | the weak PMOS pull-up on rb was gated by a node that sat at 1.6 V, so it fought the rb pull-down | the threshold was rebuilt as a current comparison with a full-swing ok node |
| ready rose at 3.03 V at typical and never at slow_cold, and at 2.60 V at fast_hot | a two-PMOS diode threshold moves with Vth, opposite to the core's drop-out | threshold stack with Mr and pair replicas plus a PTAT I·R term |
| ready rose at 1.5 to 1.8 V on a 1 ms ramp | at low supply every current in the detector is a few nA, and a starved core and the stack carried about the same current | the ok pull-up was cut to a third of the stack current, and capacitors hold ok low and dead high while nothing conducts |
| istartup reached 2.2 uA at slow_cold | the threshold sat at the 3.0 V supply, so ok stayed between the rails and the logic conducted | threshold lowered (2.0 MOhm in place of 3.1 MOhm) |
| Operating point of core_loop fell on the dead state at slow_cold | the solver failed and its transient fallback ended with the core off | .nodeset of the live levels in core_loop |
| vg moved 240 mV and the core ran at 9.7 uA before the P4 in p4_step | tails that are on with no pair on them rise to vdda and forward-bias the parked pairs' tail switch junctions into their wells | the bench enables its tail stand-ins with the selection (see Section 6) |
| At en, core nodes went below ground in the whole IP (tail -0.47 V, its source node -0.79 V, cl and vb -0.10 V, vcas -0.06 V) and the transient stalled on Q1 | the tail and cascode bias enable switches formed their channels from floating nodes at en | enable switches removed, since vg at vdda already cuts those branches, and every core node given a level while disabled |
| vb fell to -0.44 V after en with a stronger kick (block deck, typical) | the falling vg dragged the tail through XMb's gate-to-well capacitance, the tail dragged cl through XMa, and cl dragged vb through Cc | vb, vcas, c1, c2 and na held until a live-bias detector fires, cl tied to cr until then |
| na fell to -0.17 V at slow_cold | cl slewed down with XMa still off and coupled onto na through the gate overlap | na held until release, and the cl to cr tie made a full transmission gate |
| ready rose 0.6 us after en with a dead core and stayed high for 2.5 us (block deck, typical) | dead was cleared while disabled and took 3 us to rise from its 1/8 stack pull-up | dead set high while disabled |
| Transient stalled on Q1 as the kick ended | a logic edge ended the pull-down within one long time step while Q1 was near saturation | the pull-down gates are dead itself, so the kick fades |
| A kick of one 0.3 um / 10 um device (10 uA) took vg to 0.51 V at slow_cold before the sense ended it | the live-core sense responds in microseconds | two devices in series, about 5 uA |
| Operating point of core_loop failed at slow_cold with the detector | live and its reference had no defined level with zero current | XMh4 latches live at vdda once released |

## 6. Open items

The P4 step moves vg by 64 to 79 mV, not the 15 mV of the plan, although the core current is back within 0.04% 4 us later. The step comes from the tail stand-ins turning on with the selection (the tail node charges from its floating level and the tail devices' gate charge kicks sc). The comparator's own tails stay on whenever en is high. If en rises before the first P4, the unloaded tails will forward-bias the parked pairs' wells as described in Section 5, so the controller must raise cmp_en no earlier than the first P4, or the comparator must clamp its unloaded tails. The whole-IP search bench is the place to measure the real step.

The start-up draws under 1 nA while en is low (0.46 nA at typical and 0.42 nA at slow_cold, average over 1 to 3 us of a block deck with en rising at 3 us, vdda steady, TMAX 200 ns). The slow_cold threshold is 0.115 V below the 3.0 V supply, which is the tightest margin of the detector. Neither the comparator's headroom nor mismatch was included in the threshold runs. The threshold still rises with temperature at a slow process (ss, 3.0 V, 125 C), which the corner runs do not cover.

With the hand-over above, no core node falls below -50 mV after en. The turn-on was run on the whole-IP search deck at typical with no pacing source, `.option klu xtrtol=7` and `tran 10n 45u 0 200n`, and on a block deck (core, start-up, bank, swap and output, en through a level_up, the same options). Both still stop with "timestep too small" naming Q1. The stops fall where nothing in the core moves fast: with the deck's own `abstol=1e-10` the whole IP stopped at 5.9 us with Q1 still held off (vb 1 mV, collectors at 0 V), and with the default abstol it ran through the turn-on and stopped at 10.2 us on the step that lands on a clk_dem edge, with the core settled (Vbe of Q1 0.71 V, Vbc 0.40 V). At block level the same netlist passed or stopped depending on TMAX alone (100, 150 and 200 ns). The stops are therefore a convergence limit of the npn13G2 model under these step and tolerance settings, not a floating or negative node. With the deck's own abstol, slow_cold ran through the turn-on and ready and stopped at 31.5 us on a clk_dem edge, and fast_hot stopped at 6.1 us with Q1 still held off. At slow_cold the node between the two kick devices falls to -0.28 V when dead drops, because both devices are then off. The lowest levels from en to 15 us in the whole IP at typical are listed below. na comes within 4 mV of the -50 mV limit as cl slews after the release.

| Node | Lowest level, abstol 1e-10 (to 5.9 us) | Lowest level, default abstol (to 10.2 us) |
|---|---|---|
| vb | -1.8 mV | -1.9 mV |
| vcas | -0.06 mV | -0.06 mV |
| c1, c2 | -0.03 mV | -0.43 mV |
| na | -0.03 mV | -46 mV |
| tail | 2.35 V | 1.59 V |
| cl | 1.71 V | 0.85 V |
| live | -38 mV | -39 mV |

