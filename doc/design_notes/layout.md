# Drawn Brokaw core: layout notes

## 1. Design

The core is drawn as one leaf cell by layout/draw.py, which places the kit's PCells (library SG13_dev) and wires them with straight Metal1, Metal2 and Metal3 segments. `make layout` writes build/layout/core.gds, the survivor bank (Section 4) and the pictures doc/layout_core.png and doc/layout_bank.png. The cell measures 219.9 um x 291.2 um and holds 44 kit devices, of which four are dummies (two npn13G2 and two rppd). signoff/core.toml is its configuration of kind analog, and the [[cell]] entry of the core in signoff/tutsen.toml gives every bench of the whole IP the extracted core.

The amplifier output (vamp) and the bases (vb) are separate ports. The level above joins them, so the loop bench can open the loop between them without an element inside the cell. The following table lists the ports in their order.

| Port | Function |
|---|---|
| vdda | 3.3 V supply |
| vss | ground and substrate |
| en_h, en_hb | enable and its complement, vdda domain |
| cl, cr | mirror outputs to the Q1 and Q2 branches |
| vg | mirror gate bus |
| vb | bases of Q1 and Q2 |
| vamp | error amplifier output, joined to vb by the level above |

The cell is built in four bands, from the bottom up:

- The bipolar row holds eleven npn13G2 units at an 8 um pitch in the order D Q2 Q2 Q2 Q2 Q1 Q2 Q2 Q2 Q2 D, so Q1 sits on the centroid of Q2. The dummies (D) have collector, base and emitter tied to vss. One vertical Metal3 line per unit and terminal (collector at -1.5 um, emitter at +1.5 um from the unit's centre) reaches the channel. The bases meet on a Metal2 bus below the row, which reaches the vb track on one Metal3 riser between the last unit and the right dummy, and a substrate tie strip runs below the bus.
- A routing channel of 19 horizontal Metal2 tracks, one per net, carries every connection. Pins reach their track on vertical Metal3 stubs (sources, drains, emitters, resistor and capacitor ends) or Metal1 stubs (gates, collectors). The nine ports are labelled on their tracks at the left edge.
- The MOS row holds the 13 NMOS devices under a substrate tie strip, then the PMOS devices in three n-wells by bulk net (vdda, tail, lref). Each well has an n-well tie column before every fourth device and one at its end. One rppd segment of 2 um x 0.5 um follows, the gate-bus tie from cr to vg (Rtie).
- The resistor array holds five rppd segments of 10 um x 258 um in the order D R1a R2 R1b D, so R1 is centred on R2. R1a and R1b are joined over R2 on Metal2 at the top. The dummies have both ends on vss, and a substrate strip along the top is tied to vss by a Metal3 line. Cc (30 um x 30 um) and the two 5 um x 5 um capacitors sit over the array on Metal5 and TopMetal1.

The following table lists the pin access of each device kind.

| Device | Pin | Access |
|---|---|---|
| sg13_hv_nmos, sg13_hv_pmos | source, drain | via stack at the lower end of the finger, Metal3 stub down |
| sg13_hv_nmos, sg13_hv_pmos | gate | poly contact 0.37 um below the active area, Metal1 stub down |
| npn13G2 | collector | Metal1 tab to a via stack, Metal3 column line up |
| npn13G2 | emitter | Metal2 tab to a Via2, Metal3 column line up |
| npn13G2 | base | Metal1 down to the Metal2 base bus |
| rppd | ends | via stack on the end's Metal1, Metal3 stub to the channel |
| cap_cmim | bottom plate | Via4 and Via3 stack at the lower plate edge |
| cap_cmim | top plate | TopMetal1 tab to its own Metal5 island with TopVia1, then down |

## 2. Results

The following table lists the checks of the drawn core. They come from `signoff run signoff/core.toml -j 2` on build/layout/core.gds as written by `make layout`, against the 4:32 schematic.

| Check | Result |
|---|---|
| DRC, kit KLayout deck, one thread | 0 markers |
| LVS, Magic and Netgen | match, 40 devices and 9 ports (the four dummies are dropped) |
| Extraction, capacitance only | 1636 fF in all |
| Cell area | 64022 um2 |
| Verdict | SIGNOFF PASS |
| Run time | 25.5 s wall, 40.9 s CPU (39.1 s user, 1.8 s system) on two cores |
| `make layout`, core and bank with both pictures | 9.1 s wall, 9.1 s CPU |

The row of signoff/core.toml is the loop phase margin of core_loop on the extracted core, with the start-up, the boot pair, the swap and the output block from their schematics. The following table gives it beside the same bench on the schematic core, run by `signoff sim signoff/tutsen.toml core_loop --corner typical,slow_cold,fast_hot -j 2` before the core had its layout key.

| Figure | typical | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|
| pm_deg (limit at least 45) | 73.2 | 68.6 | 76.9 | extracted |
| ugf_hz | 1.42 MHz | 1.59 MHz | 1.22 MHz | extracted |
| pm_deg | 74.3 | 69.9 | 77.8 | schematic, no wire loads |
| ugf_hz | 1.43 MHz | 1.61 MHz | 1.23 MHz | schematic, no wire loads |

The same margins, 73.2, 68.6 and 76.9 degrees, were printed by `signoff sim signoff/tutsen.toml core_loop --corner typical,slow_cold,fast_hot -j 2` once the core had its layout key, which shows that the models configuration simulates the extracted core.

Of the 1636 fF, 1403 fF sit on vss. About 1267 fF of that is the substrate capacitance of the five large rppd bodies, which Magic extracts as five floating nets of about 253 fF each, coupled to cl and vb by under 2 fF. The following table lists the signal nets, each with every capacitor that touches it, against the estimates that the schematic carried before the core was drawn.

| Net | Extracted (fF) | Former schematic estimate (fF) |
|---|---|---|
| cl | 62.2 | 20 |
| vb | 54.4 | 30 |
| cr | 46.6 | 20 |
| vg | 42.6 | |
| hold | 38.4 | 2 |
| e2 | 38.3 | 2 |
| live | 37.4 | 2 |
| ve | 35.7 | 2 |
| vamp | 29.8 | 2 |
| vcas | 28.4 | 10 |
| na | 27.7 | 2 |
| c2 | 26.0 | 2 |
| tail | 20.1 | 2 |
| c1 | 14.2 | 2 |

The following figures were printed by `signoff sim signoff/tutsen.toml BENCH --corner typical -j 1` with the extracted core and every other block from its schematic. They are not sign-off figures. The startup bench ran in a scratch copy of the project whose startup bench had the core's new port list, because the bench itself is still being changed elsewhere.

| Bench | Figure | Extracted core |
|---|---|---|
| startup, 1 us and 1 ms ramps | ptat_ratio | 1.0074 |
| startup, 1 us ramp | vce_max_v | 0.320 V |
| startup, 1 ms ramp | ready_margin_v | 0.045 V |
| startup, both ramps | istartup_ua | 0.514 uA |
| p4_step | icore_shift_pct | 0.033% |
| p4_step | vg_step_mv | 76.3 mV |

One point of `make hbt-sweep` (hbt_typ, 27 C, schematic core, run into a scratch folder) ran with the new port list and printed vpt_v = 0.7712 V and ic1_ua = 4.107 uA.

### 2.1 Bipolar arrays of 4:32 units, not kept

The second attempt on the temperature error (npn array design notes) drew the bipolar pair as 4:32 unit arrays, in two rows of 20 units (D, 18 units, D), with Q1 on units 4 and 13 of both rows so that Q1 and Q2 share one centroid in x and y. The following table lists the checks of that drawing. They come from `signoff run build/core432/core.toml -j 2`, a scratch copy of signoff/core.toml that reads the same drawing from build/core432/layout/core.gds (written by layout/draw.py, identical to what `make layout` now writes to build/layout/core.gds), against the 4:32 schematic.

| Check | Result |
|---|---|
| DRC, kit KLayout deck, one thread | 0 markers, 278 s |
| LVS, Magic and Netgen | match |
| Extraction, capacitance only | 1735 fF in all |
| Cell area | 66880 um2 |
| core_phase_margin | fails, no operating point at typical and slow_cold |
| Verdict | SIGNOFF FAIL |
| Run time | 9 min 9 s wall, 811 s user and 2.4 s system CPU on two cores, on a shared and loaded machine |
| `make build/layout/core.gds doc/layout_core.png` | 4.3 s wall |

At fast_hot the extracted core gave pm_deg = 76.9 and ugf_hz = 1.22 MHz. At typical and slow_cold the operating point of core_loop failed (gmin and source stepping failed, and the transient operating point stopped with "timestep too small" on a dummy npn13G2), so the bench printed no margin. That run simulated Magic's netlist as it stood, which writes every npn13G2 without selft=0, so its 40 units, the dummies included, ran with self-heating, unlike the schematic (Section 3.6). The schematic core with 4:32 arrays fails the same operating point at typical as well (it settles with the bases held at 0 V), while the 1:8 and 2:16 schematics converge. With `.option rshunt=1e12` and node sets at the 4:32 levels the schematic converged at typical (pm_deg = 74.5, ugf_hz = 1.43 MHz, diagnostic run of the bench deck by hand, not a sign-off figure), but the extracted core still did not at typical and settled on a wrong state at slow_cold. No change was made to core_loop.sp. Because core_phase_margin had no value at two corners, the schematic and the drawing were returned to 1:8 within this round, and the 4:32 arrays stay the next step once core_loop finds their operating point.

The following table lists the capacitance of the extracted signal nets on the bipolar side, each with every capacitor that touches it, from the same run.

| Net | 1:8 array (fF) | 4:32 array (fF) |
|---|---|---|
| vb | 54.4 | 93.6 |
| e2 | 38.3 | 75.6 |
| c2 | 26.0 | 67.4 |
| ve | 35.7 | 40.1 |
| c1 | 14.2 | 34.2 |
| cl | 62.2 | 62.2 |
| cr | 46.6 | 46.6 |
| vg | 42.6 | 42.6 |

## 3. Failures met

### 3.1 Ideal elements in the core schematic

LVS refuses a schematic with ideal elements, and the core schematic held Rtie (10 Ohm), Rvb (100 Ohm, from vamp to vb) and 15 estimated wire capacitors. The wire capacitors were removed, because the extraction now gives them. Rtie became an rppd segment of 2 um x 0.5 um (about 100 Ohm, 65 Ohm of body and two heads), which changes nothing since it carries no DC current. Rvb was removed and vamp became a port, so that the loop is closed by the level above (the top level passes vb to both ports). The loop bench had opened the loop with an AC value on Rvb, which only an ideal resistor has, and an extracted netlist renumbers its devices. It now joins vamp and vb through its own 1 mOhm resistor and opens that one. Without the 100 Ohm and the wire loads the schematic margin rose by 0.3 to 0.4 degrees, and the extracted wiring takes it down by 1.1 to 1.3 degrees.

### 3.2 Tap strips

The ptap1 and ntap1 PCells take w across and l along the cell's y axis, so a long strip asked for as w = 1 um came out vertical across the devices (Cnt.b, Cnt.g1, M1.b, pSD.j1). The strips are now drawn from Activ, pSD, Cont and Metal1. Next to an npn13G2 the deck takes such a strip as the transistor's substrate tie and asks for 0.2 um of pSD around the Activ (npnG2.c), so every strip has 0.25 um.

### 3.3 Small metal and adjacent tracks

A via pad of 0.29 um x 0.38 um on Metal2 or Metal4 is under the 0.144 um2 minimum area (M2.d, M4.d), so stacked pads are 0.29 um x 0.5 um. Pads of that height on neighbouring 0.7 um tracks came to 0.2 um apart (M2.b), so a stub's landing uses the track itself as its Metal2.

### 3.4 Gate contacts and well ties

The first gate contacts left 0.04 um of poly below the Cont (Cnt.d), so the poly now extends 0.56 um below the active area. The vdda well first had one tie at its end and put PMOS devices more than 20 um from it (LU.a), so a tie column now stands before every fourth device.

### 3.5 Capacitor plate order

Cc was first drawn with its top plate on cl. The kit's cap_cmim lists the top plate first, so the top plate is on vb as in the schematic.

### 3.6 Self-heating in the extracted core

Magic writes npn13G2 without the schematic's selft=0, and the kit's default (selft=1) then runs the thermal network of every unit. In a whole-IP search at ss, 3.0 V and 125 C the operating point became singular at the base of a shorted dummy unit and the run stopped at its first time point (`signoff sim signoff/tutsen.toml search --corner slow_cold --at temp=125`, extracted core). scripts/layout.mk therefore takes Magic's netlist from `signoff extract signoff/core.toml core`, puts selft=0 back on every npn13G2, checks that no unit was missed and writes build/layout/core_extracted.spice, which the `extracted` key of the core names in signoff/core.toml and signoff/tutsen.toml. signoff matches that netlist against the schematic before any bench simulates it. This stands in signoff/pending as a tool item.

## 4. Survivor bank

### 4.1 Drawing

The bank is drawn by the same script as a second leaf cell (build/layout/bank.gds, picture doc/layout_bank.png, pair 0 alone). It is one row of 1233.5 um x 30.8 um above a routing channel of 22 Metal2 tracks. Eleven tracks carry the shared nets and one carries vss, and ten are shared by the pairs, one for each local role (d1, d2, the pair source, the switch midpoint and the six select lines), since no two pairs overlap in x. Ports are labelled at the left end of their own track segment.

Each pair has its own n-well on its source node. Each device of the pair is drawn as two fingers of 7.75 um x 10 um, placed D1 D2 D2 D1 with an off dummy (drain, gate and source on the well) at both ends, and the two tail switches follow in the same well. The source switches of the pair sit beside it in a small well on sc, then the PMOS halves of its drain and swap gates in a well on vdda and their NMOS halves over a substrate strip. Every substrate strip reaches the vss track on Metal1. The boot pair (pair 8) has its devices in a well on sc and only its two drain gates.

The bank schematic has a vss port in second place (vdda vss sc vg ...), which carries the NMOS bulks, and no estimated wire capacitors. The top level (scripts/gen_top.py) passes vss, and every bench that instantiates the bank passes its ground node 0.

### 4.2 Checks

signoff/bank.toml is the configuration of kind analog for the bank. The following table lists its checks, from `signoff run signoff/bank.toml -j 2` on build/layout/bank.gds as written by `make layout`, against cells/bank.spice.

| Check | Result |
|---|---|
| DRC, kit KLayout deck, one thread | 0 markers |
| LVS, Magic and Netgen | match, 150 devices and 62 ports (fingers merged, 18 dummies dropped) |
| Extraction, capacitance only | 2743 fF in all |
| Cell area | 37991 um2 |
| Row pair_sigma | met at every corner, worst 0.312% at slow_cold (Section 4.3) |
| Verdict | SIGNOFF PASS |
| Run time | 6 min 18 s wall, 11.4 min CPU (660.8 s user, 25.8 s system) on two cores |

### 4.3 Unit pair mirror error

The row of signoff/bank.toml is the sigma of one unit pair's mirror error, e = (I_D2 - I_D1)/I_D1, with the limit of 0.345% that the bank-sizing rule gives for r = 0.2% and P = 0.99 (architecture, Section 4). The testbench (benches/bank_pair.sp) connects pair 0 to the S bus through its own source switches and drain gates and parks every other pair. D2 is the diode side, fed from a current of 4 uA scaled with absolute temperature, and D1's drain is held at the same voltage, so both devices share gate, source and drain levels. sc is held 1.2 V below vdda. The following table gives the figure over 300 fixed-seed samples, from `signoff run signoff/bank.toml -j 2` for the extracted bank and from `signoff sim signoff/bank.toml bank_pair --corner typical,slow_cold,fast_hot --samples 300 --schematic -j 2` for the schematic.

| Corner | Current | Extracted sigma | Schematic sigma |
|---|---|---|---|
| typical | 4.00 uA | 0.250% | 0.244% |
| slow_cold | 3.11 uA | 0.312% | 0.304% |
| fast_hot | 5.31 uA | 0.192% | 0.186% |

The extracted bank reads about 2.5% higher than the schematic at every corner. The extraction splits each device into its two fingers, each with its own draw, but the cause of the difference was not isolated. The row takes 300 samples because 30 leave a sigma uncertain by about 13%. With the first configuration of 30 samples, `signoff sim` on the extracted bank read 0.309% at typical, 0.384% at slow_cold and 0.238% at fast_hot, so slow_cold missed the limit on that draw although its 300-sample sigma is 0.312%. The margin at slow_cold is therefore thin (10%).

As a check of the bench, a threshold shift of 3.1 mV on D2 of pair 0 gave e = -1.376% on the schematic and -1.381% on the extracted bank, at typical (Section 4.6).

### 4.4 Extracted wire loads

The schematic carried estimated wire loads of 60 fF on each bus, 15 fF on each pair drain and 20 fF on each pair source. The following table lists the extracted capacitance of the main nets, each with every capacitor that touches it, from the extraction of `signoff run signoff/bank.toml -j 2` (build/signoff/bank/netlists/bank.spice). The buses run the full 1.2 mm of the row, so they carry four to eleven times the estimate.

| Net | Extracted (fF) | Former estimate (fF) |
|---|---|---|
| vg | 651.4 | 60 |
| sc | 366.5 | |
| sl | 294.9 | 60 |
| sr | 285.1 | 60 |
| xa, xb, ya, yb | 262.0 to 264.4 | 60 |
| tail_a, tail_b | 251.3, 251.5 | 60 |
| d1_0, d2_0 | 29.0, 30.4 | 15 |
| p0 | 58.5 | 20 |

### 4.5 Effect on the whole-IP benches

The following figures were printed by `signoff sim CONFIG core_loop p4_step -j 2` at the corners named, with the extracted core and every other block from its schematic. They are not sign-off figures. The extracted-bank column comes from a scratch copy of signoff/tutsen.toml that adds the bank's layout key. The schematic columns compare the bank as it now stands with the committed bank that still held its wire loads (a scratch copy with its benches' former instance lines), at typical only.

| Figure | Bank extracted, typical | slow_cold | fast_hot | Bank schematic, no wire loads, typical | Bank schematic with former wire loads, typical |
|---|---|---|---|---|---|
| core_loop pm_deg | 71.8 | 67.2 | 75.7 | 73.8 | 73.2 |
| core_loop ugf_hz | 1.36 MHz | 1.52 MHz | 1.17 MHz | 1.42 MHz | 1.42 MHz |
| p4_step icore_shift_pct | 0.015% | 0.0094% | 0.030% | 0.033% | 0.033% |
| p4_step vg_step_mv | 54.7 | 44.1 | 58.7 | 47.9 | 76.3 |

Note that signoff/tutsen.toml has no layout key for the bank yet, so until it has one every whole-IP bench simulates the bank schematic with no wire loads at all (the fourth column).

### 4.6 Layout key and device names

The published testbench shifts the threshold of D2 of each pair by name (`alter n.xdut.xbank.xd2_K.nsg13_hv_pmos`), and the comparator testbench reads the drain currents of D1 and D2 of pairs 0 and 8 by name (`@n.xbank.xd1_0.nsg13_hv_pmos[ids]`). The extracted bank names its devices X0 to X185 in Magic's order, with each pair device split into its two fingers. An `alter` on a schematic name in the extracted bank stops ngspice with "no such device or model name", which voids the run. The following table lists the finger names of the pair devices in the extraction of `signoff run signoff/bank.toml -j 2`. They were the same in an earlier extraction before the vss port was labelled, but any change to the drawing can renumber them.

| Pair | D1 fingers | D2 fingers |
|---|---|---|
| 0 | X30, X178 | X22, X80 |
| 1 | X91, X140 | X81, X147 |
| 2 | X28, X51 | X33, X86 |
| 3 | X56, X107 | X116, X163 |
| 4 | X143, X172 | X96, X128 |
| 5 | X32, X62 | X5, X66 |
| 6 | X114, X137 | X6, X78 |
| 7 | X108, X111 | X162, X165 |
| 8 (boot) | X134, X183 | X53, X54 |

Both fingers of a device sit at one gate, source and drain, so the same delvto on both is the device's shift. A copy of benches/bank_pair.sp with `alter n.xbank.x22.nsg13_hv_pmos` and `alter n.xbank.x80.nsg13_hv_pmos` at 3.1 mV gave e = -1.381% on the extracted bank against -1.376% with `alter n.xbank.xd2_0.nsg13_hv_pmos` on the schematic (`signoff sim` of a scratch configuration at typical). The published testbench now shifts both fingers of each D2 by the names of the table, and the bank has its layout key in signoff/tutsen.toml. Those lines fail on the schematic (`--schematic`), and a redrawn bank must renew them, because ngspice then stops on the unknown name. The comparator testbench reads the drain currents through zero-volt sources between the bank and the buses, so it names no bank device.

### 4.7 Failures met

The first drawing placed a well tie before every fourth finger, which left P+ areas up to 26 um from a tie (LU.a, 18 markers). The pair wells now have a tie before every second finger.

The first schematic had no ground port and put the NMOS bulks and the wire capacitors on the global node 0. LVS then matched the drawn substrate to an inner net, and an extracted bank would have left the NMOS bulks of the switches floating. The vss port of Section 4.1 fixes both, and the wire capacitors were removed because LVS refuses ideal elements.

The pair row first took 30 samples and missed at slow_cold on that draw (Section 4.3). Its 300-sample sigma is within the limit at every corner, so the row now takes 300 samples.

### 4.8 Other benches with the new port list

One point of `make hbt-sweep` (hbt_typ, 27 C, schematic core and bank, run into a scratch folder) printed vpt_v = 0.7696 V and ic1_ua = 4.098 uA. One run of `make npn-arrays` (variant 1_8, typical, seed 0, schematic, scratch folder) printed dvbe_mv = 55.17 and vout_v = 0.7712 V. Both ran without error with the vss port in place.

## 5. Latch-up and wide-line spacing

Two of the kit's rules are also measured by the project's own script (scripts/rules.py, `make rules`), beside the kit's deck. It reads the layer numbers from the kit's layer table (sg13g2.lyp under the PDK's KLayout folder) and measures the flattened cell with klayout.db region operations. The following table gives the rules.

| Rule | Layer | Line width above | Run above | Minimum space |
|---|---|---|---|---|
| LU.b | N+ Activ outside NWell | | | within 20 um of a substrate tie |
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| M1.f | Metal1 | 10 um | 10 um | 0.6 um |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| M2.f to M5.f | Metal2 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um |

A substrate tie is taken as the kit's deck takes it, as pSD Activ outside NWell and PWell.block, and it counts only where a Cont under Metal1 lands on it. N+ is Activ without pSD or nSD.block. Unlike the kit's LU.b, which flags an N+ area only when no part of it comes near a tie, the script flags every part of an N+ area that lies beyond 20 um, measured as a true distance (a 128-sided polygon inscribed in the 20 um circle, so at most 6 nm short). A wide part is what remains of the metal after it is shrunk and grown by half the width, and every gap under the space between a wide part and any metal over a run above the limit is one marker. The script prints one line for each rule and exits with 1 on any marker and with 2 on a missing file, cell, kit layer table or layer name, or on a cell without Activ or Metal1. A rule whose metal is not drawn in the cell prints no count and says so. The tests (tests/test_rules.py) draw small cases into a temporary folder that pass and fail each rule at its width, run and space limits.

The following table gives the counts on the drawn cells, from `make rules` on build/layout/core.gds and build/layout/bank.gds as written by `make layout` (0.9 s wall).

| Rule | core markers | core shapes checked | bank markers | bank shapes checked |
|---|---|---|---|---|
| LU.b | 0 | 24 N+ areas | 0 | 50 N+ areas |
| M1.e | 0 | 21 wide parts | 0 | 95 wide parts |
| M1.f | 0 | 0 wide parts | 0 | 0 wide parts |
| M2.e | 0 | 11 wide parts | 0 | 0 wide parts |
| M2.f, M3.e, M3.f | 0 | 0 wide parts | 0 | 0 wide parts |
| M4.e, M4.f | 0 | 0 wide parts | no Metal4 drawn | |
| M5.e | 0 | 6 wide parts | no Metal5 drawn | |
| M5.f | 0 | 1 wide part | no Metal5 drawn | |
| TM2.bR | no TopMetal2 drawn | | no TopMetal2 drawn | |
| Verdict | PASS | | PASS | |

`make rules` is not part of `make all` or CI yet.

## 6. Planted layout fault

signoff/core.toml plants one fault (core_r1_gap) in a copy of the project. Its patch (tests/cases/fault_core_r1_gap.patch) starts the Metal2 bar that joins R1a and R1b over R2 at 5.6 um instead of 4.8 um into R1a's segment pitch in layout/draw.py, which leaves a 0.455 um gap beside the Metal2 pad of R1a's top via and opens R1. The fault's build removes the copy's build/layout/core.gds and core_extracted.spice and redraws the core with `make build/layout/core.gds`. The extracted netlist is not remade, because `signoff extract` refuses a layout that does not match its schematic, and the fault's run (LVS alone) reads the redrawn GDS, not that netlist. The fault must fail the lvs item of the core.

The following table gives the result of `signoff run signoff/core.toml -j 1` on build/layout/core.gds as written by `make layout`, with the fault entry in place.

| Check | Result |
|---|---|
| faults, core_r1_gap | caught by lvs:core, 4 rppd in the layout against 3 in the schematic, 21 nets against 19, two unmatched nets each with one rppd end, at (171.32, 279.8) and (195.32, 279.8) |
| DRC, LVS, extraction, lock | pass |
| core_phase_margin, extracted core | 73.8 deg at typical, 69.4 at slow_cold, 77.4 at fast_hot (limit at least 45) |
| Verdict | SIGNOFF PASS |
| Run time | 46.1 s wall, 43.9 s CPU (42.0 s user, 2.0 s system) on one core, of which 5 s for the fault |

The margins above are from build/layout/core_extracted.spice as scripts/layout.mk now writes it. They are 0.5 to 0.8 deg above those of Section 2, and the cause was not looked into.

## 7. Not done

Antenna rules are not run. Mismatch was simulated on the extracted bank (pair_sigma) but not on the extracted core. The 4:32 bipolar arrays are not kept (Section 2.1).
