# Core, start-up, bank and swap: design notes

## 1. Design

The Brokaw cell uses Q1 (one npn13G2 unit) and Q2 (eight repeated Nx=1 units, each with its own mismatch draw). R1 is two rppd segments of 10 um x 258 um in series and R2 is one such segment, the same segment as the output block's Rout, so the Rout to R1 ratio holds over corners and mismatch. One segment for R2 keeps ve near 70 mV and leaves Q1 and Q2 the headroom they need at 3.0 V. An sg13_hv_nmos cascode (10 um / 1 um) sits on each collector. Its gate bias vcas is a diode-connected NMOS (1 um / 5 um) on the emitter node fed by a long PMOS with its gate on vg, so vcas moves with the bases and every Vce stays near 0.25 to 0.4 V, including supply ramps and disable. This bias current also flows in R2, which is why core current figures are taken from V(R1) and not from ve.

The error amplifier is a PMOS pair (10 um / 2 um, own well) with an NMOS mirror load. It senses cl against cr, and its output reaches the bases (vb) through Rvb, a 100 Ohm wire resistor. The loop bench gives Rvb a large AC resistance to break the loop there and combines two AC runs into the exact return ratio. The same arithmetic reproduced the known loop gain of a linear test circuit with a high-impedance break to within 1e-6. The Miller capacitor (cap_cmim, 30 um x 30 um, about 1.35 pF) is placed from vb to cl around Q1. No change of compensation was needed with the real output block.

The bank unit device is 15.5 um / 10 um (155 um2). Source switches are 8 um / 0.5 um PMOS devices. Drain and swap switches are 1 um / 0.5 um transmission gates.

The start-up copies the core current from sc (two 0.3 um / 10 um PMOS in series, about 60 nA at Mr's density) and compares it with the current of a threshold stack. The stack is a PMOS diode at Mr's density, a PMOS diode at the pair's density and 2.0 MOhm of rppd (ten 0.5 um x 385 um segments). The supply is taken as good (ok) when a third of the stack current exceeds the core copy, which happens at vdda = Vsg(Mr) + Vsg(pair) + about 6.5 ΔVbe. The two Vsg terms follow the core's own stack and the I·R term is PTAT, so the threshold rises where the core's drop-out rises (fast_hot). The core is taken as dead when an eighth of the stack current exceeds twice the core copy, and the kick then pulls vg low through four 0.3 um / 10 um NMOS devices in series. ready requires a live core, ok and en, and it falls slowly (rb on 1 pF to vdda and a slow pull-down), so a 1 us ramp cannot raise it on a lagging sc.

## 2. Sizes

The following sizes were set or changed in this round.

| Device | Size | Reason |
|---|---|---|
| R1 | 2 x rppd 10 um x 258 um | same segment as Rout |
| R2 | 1 x rppd 10 um x 258 um | one segment, headroom of Q1 at 3.0 V |
| Rvb | 100 Ohm | loop break point of core_loop |
| Start-up copy | 2 x 0.3 um / 10 um PMOS | 60 nA, start-up current under 1 uA |
| Threshold stack | 0.5 um / 10 um and 0.7 um / 10 um PMOS diodes, 2.0 MOhm rppd | threshold between drop-out and the lowest supply at every corner |
| ok and dead pull-ups | 3 x 0.5 um / 10 um and 5 x 0.3 um / 10 um PMOS mirrors of the stack | 1:3 and 1:8 copies of the stack current |
| ok and dead capacitors | cap_cmim 8 um x 8 um each | defaults at low supply (ok low, dead high) |

## 3. Levels

The following levels were printed by `signoff sim signoff/tutsen.toml startup --corner CORNER` (1 ms ramp, real output block) at the end of the settle window.

| Node or figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| sc | 2.091 V | 1.807 V | 2.332 V |
| vg (= cr) | 0.989 V | 0.695 V | 1.217 V |
| vb | 0.771 V | 0.843 V | 0.664 V |
| vcas | 1.151 V | 1.221 V | 1.088 V |
| Vsd of Mr | 1.209 V | 1.193 V | 1.267 V |
| Vsd of pair device | 1.102 V | 1.112 V | 1.115 V |
| Vds of Q2 cascode | 0.617 V | 0.327 V | 0.821 V |
| Vce of Q2 | 0.248 V | 0.268 V | 0.236 V |

## 4. Results

The table lists each bench's figures. core_loop was run with `signoff sim signoff/tutsen.toml core_loop --corner typical,slow_cold,fast_hot`, startup with `--corner CORNER` (both ramps) and p4_step with `--corner typical,slow_cold,fast_hot`. The supply threshold is the vdda at which ready rises on the 1 ms ramp (ready_vdda_v), and the drop-out is the vdda at which the core current first comes within 0.2% of its final value (regulate_vdda_v).

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| pm_deg | 73.9 | 69.5 | 77.5 |
| ugf_hz | 1.42 MHz | 1.60 MHz | 1.22 MHz |
| ptat_ratio, 1 us and 1 ms | 1.0077 | 1.0069 | 1.0086 |
| vce_max_v, 1 us ramp | 0.320 | 0.390 | 0.311 |
| vce_max_v, 1 ms ramp | 0.304 | 0.350 | 0.310 |
| ready_delay_us, 1 us ramp | 9.1 | 10.0 | 8.8 |
| Supply threshold (1 ms) | 2.947 V | 2.885 V | 3.100 V |
| Drop-out at 0.2% (1 ms) | 2.633 V | 2.574 V | 2.811 V |
| istartup_ua | 0.575 | 0.412 | 0.781 |
| vg_step_mv | 78.1 | 63.8 | 79.3 |
| icore_before_ua | 8.226 | 5.802 | 12.067 |
| icore_after_ua | 8.229 | 5.804 | 12.071 |
| icore_shift_pct | 0.031 | 0.029 | 0.037 |

On a 1 ms ramp ready rises before vdda reaches its final value, so ready_delay_us is negative there. The startup bench disables the core 10 us before its end, and the largest Vce above includes that edge.

The unit pair's mirror error over seeds 1 to 30 (`make pair-mismatch`, tt, 27 C, 4.12 uA) has a sigma of 0.266% and a mean of -0.016%, which gives P = 0.998 for eight pairs at r = 0.2% (the rule allows 0.345%). The npn pair diagnostic is kept in npn_mismatch.md.

## 5. Failures met

| Failure | Cause | Fix |
|---|---|---|
| Core did not start, cl stayed near 0 V | swap transmission gates were written with drain, source and gate out of order | device pins corrected to d g s b |
| Transient stopped with "timestep too small" in an npn13G2 | the HBT thermal node stalls at low current | selft=0 on every npn13G2 (the self-heating error is under 30 uV of Vbe) |
| Start-up never fired on a 1 us ramp | a latch on the live-core sense read the lagging sc as a live core | latch replaced by a current comparison against a copy of the Mr current |
| Core stuck with vg near 0 V and Q1, Q2 saturated | the vg pull-down was stronger than the core current, so the amplifier inputs left their range | pull-down cut to four 0.3 um / 10 um devices in series |
| ready high during a 1 us ramp with a dead core | sc and the threshold reference lag the ramp | rb filtered by 1 pF to vdda and a slow pull-down |
| A plain inductor break at a port gave no usable loop gain | the local loop through Q1 closes inside the core, and the amplifier output is a high-impedance node | break at Rvb (AC resistance), two AC runs, Middlebrook's voltage and current ratios combined into the exact return ratio |
| 1 ms ramp stopped with "timestep too small" in Q1 near 0.21 ms (vdda 0.7 V) | 0.5 us maximum step while the core sits at nearly zero current | maximum step bounded to 100 ns on slow ramps |
| Start-up drew 2.3 uA after start | the weak PMOS pull-up on rb was gated by a node that sat at 1.6 V, so it fought the rb pull-down | the threshold was rebuilt as a current comparison with a full-swing ok node |
| ready rose at 3.03 V at typical and never at slow_cold, and at 2.60 V at fast_hot | a two-PMOS diode threshold moves with Vth, opposite to the core's drop-out | threshold stack with Mr and pair replicas plus a PTAT I·R term |
| ready rose at 1.5 to 1.8 V on a 1 ms ramp | at low supply every current in the detector is a few nA, and a starved core and the stack carried about the same current | the ok pull-up was cut to a third of the stack current, and capacitors hold ok low and dead high while nothing conducts |
| istartup reached 2.2 uA at slow_cold | the threshold sat at the 3.0 V supply, so ok stayed between the rails and the logic conducted | threshold lowered (2.0 MOhm in place of 3.1 MOhm) |
| Operating point of core_loop fell on the dead state at slow_cold | the solver failed and its transient fallback ended with the core off | .nodeset of the live levels in core_loop |
| vg moved 240 mV and the core ran at 9.7 uA before the P4 in p4_step | tails that are on with no pair on them rise to vdda and forward-bias the parked pairs' tail switch junctions into their wells | the bench enables its tail stand-ins with the selection (see Section 6) |

## 6. Open items

The P4 step moves vg by 64 to 79 mV, not the 15 mV of the plan, although the core current is back within 0.04% 4 us later. The step comes from the tail stand-ins turning on with the selection (the tail node charges from its floating level and the tail devices' gate charge kicks sc). The comparator's own tails stay on whenever en is high. If en rises before the first P4, the unloaded tails will forward-bias the parked pairs' wells as described in Section 5, so the controller must raise cmp_en no earlier than the first P4, or the comparator must clamp its unloaded tails. The whole-IP search bench is the place to measure the real step.

The start-up draws its stack current (about 0.3 uA) while en is low. The slow_cold threshold is 0.115 V below the 3.0 V supply, which is the tightest margin of the detector. Neither the comparator's headroom nor mismatch was included in the threshold runs.
