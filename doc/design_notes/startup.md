# Start-up supply threshold (DR15)

## 1. Design

The start-up kicks a dead core by pulling vg low, and it raises ready once the core is live, the supply is good (ok) and en is high. ready falls slowly through rb, as before, so a lagging sc on a 1 us ramp cannot raise it.

ok is decided on vg itself. vg is the gate of the core mirror and, through the gate-bus tie, the drain of Q2's cascode, so its level above ground is the headroom that decides whether the core regulates. The core regulates once vg clears the emitters, the Vce of Q2 and the cascode's saturation. That level is PTAT and, in the runs of Section 3, the same at every process within 13 mV. The start-up compares vg with a reference ref, which is a copy of the core current (1/70 of Mr) in 2.4 MOhm of rppd. ref is therefore 5.1 ΔVbe of the core, a resistor ratio times the core's own PTAT voltage, and it takes no part of vdda or of a PMOS threshold. Seen from vdda, the threshold and the drop-out both sit one Vsg(Mr) plus one Vsg(pair) above their vg levels, so those terms cancel between them at every process and temperature.

The comparator pair is ratioed 2:1 with the wide device on vg, so equal inputs read as not good. In the runs of Section 3, vg stood about 61, 72 and 88 mV above ref when ready rose at -40, 27 and 125 C. Its tail and the ok pull-up are copies of the core current from sc, so ok cannot rise while the core is dead, and ok is also held low while disabled and while dead is high. vg only drives gates in the start-up, because any current taken from it unbalances the mirror.

The following table lists the devices of the threshold and the reason for each size.

| Group | Devices | Size | Reason |
|---|---|---|---|
| ref copy | XMr1 to XMr7 | 7 x 2 um / 10 um PMOS in series, gates on sc | 1/70 of Mr, about 0.12 uA at typical and 27 C. The kit's PMOS stops at L = 10 um, so the length is split. |
| ref resistor | XRr0 to XRr11 | 12 x 0.5 um / 385 um rppd, 2.4 MOhm | ref = 5.1 ΔVbe, which puts ready about midway between the drop-out and 3.0 V at slow_cold and 125 C |
| Comparator tail | XMt1 to XMt4 | 4 x 0.3 um / 10 um PMOS in series | 1/266 of Mr, about 30 nA, off with a dead core |
| Pair | XMa (ref), XMb (vg) | 2 um / 10 um and 4 um / 10 um PMOS, vdda well | 2:1 offset. With the wells on the tail, the tail had to charge them from a few nA at turn-on and sense stayed low for 20 us. |
| Load | XMm1, XMm2 | 2 um / 4 um NMOS | about 2.5 mV of threshold sigma each, the largest offset term of the comparator |
| ok pull-up | XMq1 to XMq4 | 4 x 0.3 um / 10 um PMOS in series | 1/266 of Mr, so ok has no pull-up without core current |
| ok pull-downs | XMg, XMe, XMf | 2 um / 4 um, 0.3 um / 0.5 um, 0.3 um / 0.5 um NMOS | sense, en_hb and dead |
| ok capacitor | XCk | cap_cmim 4 um x 4 um, about 25 fF | ok rests low while nothing conducts |
| Dead-sense stack | XRu0 to XRu19 | 20 x 0.5 um / 385 um rppd, 4.0 MOhm | biases the dead pull-up only. Half the former current keeps the start-up under 1 uA at fast_hot with the ref branch added. |

The former threshold stack's ok branch (XMs4, XMv1 to XMv3 and a 100 fF capacitor) is removed.

## 2. Failing case

The former threshold compared a third of a replica stack's current with the core copy, so ok rose at vdda = Vsg(Mr) + Vsg(pair) + 6.5 ΔVbe of its replicas. The Vsg sum is about 2.6 V at each corner's own temperature, but at a slow process it rises with temperature faster than the core's drop-out. The former cell was rerun on the present bench and blocks from the schematic (slow_cold, 1 ms ramp), through a copy of the configuration whose library pointed at the former start-up cell. At 27 C ready rose at vdda = 2.9994 V, 9.2 us after the end of the ramp and 0.30 V above the drop-out (2.700 V). At 125 C ready never rose, so the run gave no figure. This repeats the figures of the design review (DR15).

## 3. Results

All figures in this section come from the schematic with the startup bench (core, bank with its boot pair, swap, output block and start-up, 10 Ohm supply source, en following vdda). The supply threshold (ready_vdda_v) is the vdda at which ready first rises above half the present supply plus 0.1 V. The drop-out (regulate_vdda_v) is the vdda at which the core current first comes within 0.2% of its final value. ready_vg_v and regulate_vg_v give vg at those two points.

The following table was printed by `signoff sim signoff/tutsen.toml startup --schematic --corner typical,slow_cold,fast_hot --at ramp_s=1e-3 --at temp=-40,27,125 -j 2`, run through a copy of the configuration that also holds the proposed ready_supply row of Section 4.

| Corner | Temp | ready_vdda_v | regulate_vdda_v | ready_margin_v | ready_vg_v | regulate_vg_v | ref_v | istartup_ua |
|---|---|---|---|---|---|---|---|---|
| typical | -40 C | 2.505 | 2.476 | 0.029 | 0.282 | 0.253 | 0.221 | 0.478 |
| typical | 27 C | 2.667 | 2.626 | 0.041 | 0.356 | 0.316 | 0.284 | 0.514 |
| typical | 125 C | 2.899 | 2.855 | 0.044 | 0.467 | 0.424 | 0.379 | 0.572 |
| slow_cold | -40 C | 2.587 | 2.555 | 0.032 | 0.282 | 0.251 | 0.221 | 0.368 |
| slow_cold | 27 C | 2.740 | 2.698 | 0.043 | 0.356 | 0.314 | 0.284 | 0.406 |
| slow_cold | 125 C | 2.958 | 2.905 | 0.053 | 0.466 | 0.414 | 0.378 | 0.465 |
| fast_hot | -40 C | 2.428 | 2.398 | 0.030 | 0.281 | 0.252 | 0.221 | 0.613 |
| fast_hot | 27 C | 2.600 | 2.560 | 0.040 | 0.356 | 0.316 | 0.284 | 0.646 |
| fast_hot | 125 C | 2.849 | 2.808 | 0.041 | 0.467 | 0.427 | 0.380 | 0.702 |

The same runs gave ptat_ratio 1.0063 to 1.0089 and a largest Vce of 0.299 to 0.322 V. ready rises between 29 and 53 mV above the drop-out, and at most at 2.958 V (slow_cold, 125 C). vg at ready is the same at every process within 1 mV.

The 1 us ramp was run by `signoff sim signoff/tutsen.toml startup --schematic --corner typical,slow_cold,fast_hot --at ramp_s=1e-6 -j 2` through the same copy, which also ran the 1 us ramp at -40, 27 and 125 C. The table lists each corner's own temperature and the range over all nine runs.

| Figure | typical, 27 C | slow_cold, -40 C | fast_hot, 125 C | Range over -40, 27 and 125 C |
|---|---|---|---|---|
| ptat_ratio | 1.0057 | 1.0047 | 1.0069 | 1.0045 to 1.0070 |
| vce_max_v | 0.310 V | 0.367 V | 0.311 V | 0.307 to 0.373 V |
| ready_delay_us | 10.9 | 11.9 | 10.5 | 8.3 to 14.3 |
| istartup_ua | 0.514 | 0.368 | 0.702 | 0.368 to 0.702 |

ready now comes 10.5 to 11.9 us after a 1 us ramp at the corners' own temperatures, against 7.6 to 8.6 us with the former cell, because ok is pulled up by a copy of the core current. The 20 us of the start-up's budget holds at every temperature.

Mismatch was run with five samples (default seed) at slow_cold and fast_hot, 1 ms ramp, -40, 27 and 125 C, through a copy of the configuration with two working rows of `samples = 5` on ready_margin_v and ready_vdda_v. The startup rows of the configuration have no samples, so `--samples` alone draws none for them. The run used these devices before their comments were rewritten. Every sample met both working rows, and the table lists the ranges over the five samples.

| Corner | Temp | ready_vdda_v | regulate_vdda_v | ready_margin_v |
|---|---|---|---|---|
| slow_cold | -40 C | 2.520 to 2.609 | 2.509 to 2.563 | 0.011 to 0.045 |
| slow_cold | 27 C | 2.652 to 2.767 | 2.633 to 2.711 | 0.019 to 0.056 |
| slow_cold | 125 C | 2.835 to 2.993 | 2.816 to 2.922 | 0.019 to 0.070 |
| fast_hot | -40 C | 2.359 to 2.450 | 2.348 to 2.407 | 0.010 to 0.044 |
| fast_hot | 27 C | 2.509 to 2.628 | 2.491 to 2.575 | 0.018 to 0.053 |
| fast_hot | 125 C | 2.722 to 2.885 | 2.710 to 2.829 | 0.012 to 0.056 |

The spread follows ptat_ratio (0.889 to 1.039 over the samples), which is set by the npn13G2 area draw. At slow_cold and 125 C, ready_vdda_v moved by about 1.07 V and the drop-out by about 0.72 V per unit of ptat_ratio. The level that vg must reach hardly moves with the core current, while ref moves in proportion to it, so the margin shrinks for a sample whose core current is low, and ready climbs toward 3.0 V for one whose core current is high.

## 4. Open items

The proposed own row holds ready_vdda_v to at most 3.0 V on the 1 ms ramp at -40, 27 and 125 C at every corner. It passed in the 1 ms run above (largest 2.958 V) and is not yet in the configuration.

The thresholds above carry no statistics beyond five samples. A ptat_ratio about 4% above nominal puts ready above 3.0 V at slow_cold and 125 C, and the core's own drop-out reaches 3.0 V at about 13% above nominal, so that corner has little room whatever the threshold. A reference free of the npn13G2 draw (a MOS weak-inversion PTAT voltage, for example) would let ready follow the drop-out alone, and was not tried.

The whole-IP search at ss, 3.0 V and 125 C that DR15 asks for was not run, nor the startup bench on the extracted core with the new cell. The core, bank and swap were being changed in the working tree while these runs were made, so runs made at different times differ by a few millivolts (for example ready_margin_v at slow_cold and -40 C was 0.035 V in the mismatch run and 0.032 V in the corner run).
