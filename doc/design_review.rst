=====================
tutsen design review
=====================

The plan was reviewed twice before and during the first design work, each time by reading the requirements and the plan and working concrete cases through it. The first review (DR1 to DR8) was fixed in the plan before any circuit was drawn. The second review (DR9 to DR14) was taken with the first whole-IP build, and each case was checked against the circuit as built. The first landing was then reviewed by reading its netlists, benches and notes, by one clean-clone sign-off run and by short runs of its search deck (DR15 to DR18). The review of the third landing found DR19 to DR23; this table holds those that have been worked on so far. The table lists every finding, its failing case, its severity, the fix or the reason for none, and the test or run that covers it. Figures are from the schematic unless a row says otherwise, and each names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A new pair's gates swing from vdda to vg at each P4, kicking about 2 pC onto vg, so the mirror turns off for about 0.4 us, and with the diode on Q1's branch the core cannot start.
     - blocking
     - Every gate stays on vg; a parked pair has its source on sc and its drains open; the mirror diode is on Q2's branch.
     - Bench p4_step: the core current is back within 0.04% (0.031, 0.029 and 0.037% at typical, slow_cold and fast_hot). The vg step is 78, 64 and 79 mV, not the 15 mV planned, because the bench's stand-in tails charge from their floating level when a pair is connected. In the whole IP with the extracted core and bank, the search bench at typical (``signoff sim signoff/tutsen.toml search --corner typical``) gives a vg step of 29.6 mV and the core current back within 0.042% after a P4. The step is still twice the plan, so it stays open in signoff/pending.
   * - DR2
     - nf = 1.018 with tnf = 1.5e-4 per K makes ΔVbe non-PTAT, so a line through 0 K reads +5.9 C at 125 C.
     - blocking
     - Fixed second-order datasheet curve with three constants from the typical corner without mismatch.
     - Bench curve (typical, no mismatch) fits the curve. The search bench reads the error against it at -40, 27 and 125 C at every corner (function_corners). `make hbt-sweep` runs the core and output at -40, 27 and 125 C over the hbt typ, wcs and bcs sections: ΔVbe/(nf·kT/q·ln 8) is 1.006 to 1.009, and the error against the curve lies between -0.55 C (wcs, 125 C) and +0.21 C (bcs, 125 C), within the 0.85 C line (design notes on the HBT sweep).
   * - DR3
     - About 550 devices over a 320 us search may cost far more CPU than assumed, so the sign-off run overruns.
     - blocking
     - One search per corner and seed, reads in the same run, selects held after done, clocks stopped where nothing is clocked.
     - One typical search with its three force reads costs 18.9 CPU-min of ngspice analysis time in the CI run at commit f411fdf, with seven runs beside it, and 16.0 CPU-min with up to seven (``signoff sim``), against the 10 CPU-min budget; one search at fast_hot costs 18.5 CPU-min; the runs at the other corners and with mismatch stop with "timestep too small" before done (whole-IP design notes, Section 14). The whole CI run took 31.8 min of wall time and 184 CPU-min on 8 cores. With the extracted core and bank a typical search costs 22.7 CPU-min, and the full sign-off run made by hand before CI spent 56 min in its spec check, because slow_cold and two mismatch samples now run to their end. Open in signoff/pending.
   * - DR4
     - Latches sampling in the 1.2 V domain against shifted DEM edges cut the last DEM half-period, which leaves 0.2 to 0.4% of I of offset at 3 sigma of the load mirror.
     - major
     - The comparator's window, DEM, reset and latch all come from one shifted clk_dem in the vdda domain.
     - Bench comparator with the real shifters and the load mirror offset by ±3 sigma: 4 correct at every corner, skew 0.45 to 0.48 ns.
   * - DR5
     - A plain inverter after the integrator trips 0.8 V from the reset level, so one sign of a 0.2% difference is decided wrong.
     - major
     - Auto-zeroed decision stage whose threshold is the integrator's level at reset release.
     - Bench comparator: threshold +0.015, +0.015 and +0.030% of I, gain-stage swing 29 to 36 mV for 0.2% of I.
   * - DR6
     - With vddd absent every shifter output floats to vdda, so every drain joins the buses and the core cannot start; a 1 ms vdda ramp with vddd first finishes the search at 0.38 V.
     - major
     - Shifters rest deselected without vddd, the boot pair's line is inverted around its shifter so it rests connected, en has its own shifter, the controller waits for ready.
     - Bench level_up: rest_ok = 1 at every corner through a 1 us ramp. ``make powerup``: with both supplies on 1 us ramps, and with vdda 100 us before vddd, the whole IP rests on the boot pair alone, no pair joins two buses, and the search ends on the same code as a normal start (power-up design notes, Section 3).
   * - DR7
     - The phase generator started in P4 at en, so pairs 0 and 1 were compared before the core ran, and pair 0 was dropped untested.
     - major
     - The first P4 is held until ready has been high for two phase-clock periods.
     - Row dr7_code: bench published with the offsets rotated so pair 1 holds -1.0 mV, at slow_cold, must end on code 001. It ends on code 001 at slow_cold in the CI run at commit f411fdf, and at typical by ``signoff sim signoff/tutsen.toml published --corner typical``. Controller bench case rotated ends on 1.
   * - DR8
     - One wide output device at L = 10 um runs near weak inversion and gives 0.42% ratio error at 3 sigma.
     - major
     - Mr and Mo are eight 160/10 um devices in series each (12,800 um2), at an array W/L of 2.
     - Row output_ratio: bench output_match, 30 samples at 27 and 125 C, 3 sigma at most 0.10% (0.084% at 27 C, typical).
   * - DR9
     - On a 1 ms vdda ramp with en high, ready rises when sc leaves vdda at about 2 V, and the search runs before the core and comparator can regulate, so a 3-sigma pair may be kept.
     - major
     - ready is the AND of a live core, a supply threshold and en. The threshold first followed the core's own two gate drops plus a PTAT voltage, and since DR15 it compares vg with a copy of the core current.
     - Row ready_margin, bench startup at ramp_s = 1 ms: ready rises 0.037 V or more above the supply at which the core regulates within 0.2% (full sign-off run made by hand before CI). ``make powerup-slow-ramp`` (scripts/slow_ramp.toml, slow_cold, 1 ms vdda ramp, en high, extracted core and bank): ready rose at vdda = 2.586 V, 0.062 V above where the core regulates, the search began at 2.629 V and ended with done and code 1, as the normal start. The same case at ss, 3.0 V, 125 C ended on code 1 with ready at 2.957 V (power-up design notes, Section 4).
   * - DR10
     - An inverting level_down for ready reads 1 while vdda is absent, so the controller searches a dead core and keeps pair 0.
     - major
     - level_down is two inverters on vddd, so 0 V from the vdda domain reads 0.
     - Netlist level_down. ``make powerup``, vddd first with en high and vdda on a 300 us ramp: ready rose at vdda = 3.074 V, 0.44 V above where the core regulates, and the search ran to done, so the failing case did not occur. The run ends on code 2 where the normal start ends on 1, with identical pairs and vdda still rising when the search began, and stays a listed miss in signoff/pending (power-up design notes, Section 3).
   * - DR11
     - DEM swapping on both clock edges cancels the load mirror's error only at an exact 50% duty cycle; a 45/55 clock leaves 0.2% of I.
     - major
     - The DEM state is bit 0 of a position counter stepped on rising edges only, so each state lasts one clk_dem period.
     - Own row comparator_duty: bench comparator with clk_dem at 45% and 55% duty at slow_cold, 4 correct on the extracted bank with the clocked latch (3 with the decision inverter it replaced). The same runs at typical and fast_hot gave 4 correct and thresholds of +0.015% and +0.030%, unchanged from 50% (``signoff sim signoff/tutsen.toml comparator --corner CORNER``, comparator design notes, Section 10).
   * - DR12
     - window and clk_dem reach the comparator through separate shifters, so the order at the edge that ends P1 is left to delay and mismatch.
     - major
     - The controller changes window only on clk_dem falling edges, so it is stable at every shifted rising edge.
     - Controller bench checks that window moves only on falling edges. Own row comparator_skew: bench comparator with window 50 ns before and after its clk_dem edge through the real shifters at slow_cold, 4 correct on the extracted bank with the clocked latch (3 with the decision inverter it replaced); typical and fast_hot gave 4 correct by hand (``signoff sim signoff/tutsen.toml comparator --corner CORNER``).
   * - DR13
     - The temperature-error row is set on the extracted core, but the only configuration is of kind models, so wire in Q1's emitter path (100 Ohm costs about 2.9 C) is never seen.
     - major
     - A configuration of kind analog for the drawn core and bank, with DRC, LVS and the search bench on its extracted netlist.
     - The core and the bank are drawn by layout/draw.py. signoff/core.toml (core_phase_margin on the extracted core, worst 69.4 deg) and signoff/bank.toml (pair_sigma on the extracted bank, 300 samples, worst 0.312% at slow_cold against 0.345%) pass DRC, LVS and extraction, and signoff/tutsen.toml simulates both cells from their extractions in every bench. The extraction writes npn13G2 without selft=0, so the extracted core runs with the kit's self-heating on (layout design notes).
   * - DR14
     - No row holds the 1.2 V collector-emitter limit, and a fixed cascode bias lets Vce reach 1.3 V during a 1 us ramp.
     - major
     - The cascode gate bias sits on the emitter node, so it follows the bases.
     - Rows vce_startup and vce_search: bench startup (0.31 to 0.39 V through both ramps and disable) and bench search (every npn13G2 over the whole run and the force reads).
   * - DR15
     - The start-up's supply threshold is Vsg + Vsg + 6.5 ΔVbe of its replica stack, and at a slow process the Vsg sum rises with temperature: at ss, 3.0 V, 125 C ready never rises, so the search never runs and the core stays on the untested boot pair.
     - blocking
     - ok is now decided on vg, the core's own cascode headroom, against ref, a 1/70 copy of the core current in 2.4 MOhm of rppd (5.1 ΔVbe). The vg that regulation needs is PTAT and the same at every process within 13 mV, so vdda and the PMOS thresholds drop out of the threshold (start-up design notes).
     - Own row dr15_ready_supply (startup.ready_vdda_v at most 3.0 V, 1 ms ramp, -40, 27 and 125 C at every corner): 2.428 to 2.958 V, worst at slow_cold and 125 C, with ready_margin 0.029 to 0.053 V (``signoff sim`` of bench startup, schematic). Five mismatch samples at slow_cold and fast_hot reached 2.9927 V at worst. The whole-IP search at ss, 3.0 V and 125 C ran to done with code 001, t_valid 157.3 us and 0.93 C of error, in the full sign-off run made by hand before CI, which then held it as row dr15_hot_search; the row was taken out of CI afterwards for its 25 CPU-min.
   * - DR16
     - The comparator bench holds I at 4 uA at every corner, while the IP's core current is 2.9 uA at slow_cold and 6.0 uA at fast_hot, its pairs lack the bank's switches, and sc sees 2 pF instead of the output mirror's gates.
     - minor (bench)
     - The bench takes I from a replica npn13G2 1:8 pair and one rppd segment at the corner (4.113, 2.905 and 6.033 uA, within 0.3% of the real core), feeds bank pairs 0 and 1 and the boot pair through the bank's own switches and the swap cell, loads sc with the output block and the buffer, and scales the 0.2% step with I.
     - comparator_decision and comparator_threshold at every corner: on the schematic bank 4 correct and +0.015%, +0.015% and +0.030% (typical, slow_cold, fast_hot), with a slow_cold swing of 21.2 mV against 29.3 mV in the old bench. On the extracted bank the decision inverter made 3 of 4 decisions at slow_cold. The clocked latch that replaced it makes 4 of 4 at every corner with the same thresholds, although the load mirror's residual at slow_cold still leaves only 0.5 mV of margin on the integrator in one case (comparator design notes, Sections 9 and 10).
   * - DR17
     - buffer_loop biases the buffer from a fixed 8 uA, not from the core's PTAT 2I. A loop broken by a series voltage source gave 73.7, 84.1 and 68.4 degrees against the bench's 71.3, 79.6 and 65.9, so the inductor break is the pessimistic one.
     - minor (bench)
     - buffer_loop biases the buffer from the real core's 2I through Mr, on the boot pair. The inductor break stays.
     - buffer_phase_margin at every corner and own row buffer_margin_temp at -40 and 125 C: 63.9 to 77.3 deg, worst at fast_hot and 125 C (buffer design notes).
   * - DR18
     - At en the core's high-impedance nodes floated and were kicked below ground (t1 -0.79 V, tail -0.47 V), while the start-up pulled vg down at about 0.4 V/us, so the whole-IP search needed 5 ns steps and cost 38 CPU-min.
     - major
     - The tail and cascode-bias enable switches are gone (vg at vdda cuts those branches), and vg and the tail are held at vdda, vb, vcas, the collectors and the load-mirror node at 0 V while disabled. They stay held after en until a detector sees vg two thresholds below vdda, and cl follows cr until then. The start-up's kick is a fading current of about 5 uA. The comparator's decision-stage supply is held at vss while disabled.
     - Whole-IP turn-on at the three corners: no core node below -50 mV after en (core design notes, Section 4). The search deck still needs a 50 ns step limit, because steps of 100 ns or more stop with "timestep too small" at the start-up's hand-over (whole-IP design notes, Section 10). One search at typical costs 22.7 CPU-min with the extracted core and bank (DR3). The stops of the mismatch samples while the comparator's decision chain crossed mid-rail (whole-IP design notes, Section 15) are gone with the clocked latch, but fast_hot sample 2 still stops on a clk_dem edge at 31.50 us (Section 16).
   * - DR19
     - The strobe was ck·!a·!b, so while window was low the latch fired in every clk_dem high half with zero input, and the controller's LTCH2 was loaded after such an idle strobe; the P1 to P2 edge gave a 2.48 V strobe glitch and an rst dip to 0.71 V.
     - major
     - A flip-flop d takes b on falling edges; the strobe is d & !b and the reset !(b | d), both from registered states, so the latch fires only on the edge that ends a window's p = 3. model/survivor_bank.sv already decided only on that edge; its comment now says why. The DEM state is !a_m & b_m, so the integration spends half a period, one period and half a period in states 0, 1 and 0 (comparator design notes, Sections 1 and 11).
     - Comparator bench at every corner (``signoff sim signoff/tutsen.toml comparator --corner CORNER``, extracted bank): 4 correct decisions in every case, read 50 ns before the clk_dem edge one period after each window's strobe, where the controller takes them; in a 9.1 us copy of the bench the first two strobe rising edges are 4.0 us apart, the two windows' strobes, where the landed comparator gave 1.0 us, an idle strobe between them. Not done: the cases with the latch's input pair shifted by plus and minus 3 sigma, and a whole-window read of cmp over the P1 to P3 sequence of the controller itself.
   * - DR21
     - winner_distribution needs a threshold below about 0.008% of I; the comparator bench bisected +0.015, +0.015 and +0.044% at typical, slow_cold and fast_hot, each known only to its 0.015% step.
     - major
     - The threshold is measured as the zero of the integrator swing between injections of +0.05 and -0.05% of I. It was +0.011% at typical because sum_p sat 4.75 mV above sum_m and the pairs' output conductance turned that into an input current that DEM does not chop; the integrator is now auto-zeroed (XCAZ on XM3's gate, sum_p held on sum_m in reset), and the reset switches' charge balance is set by XMZ2's width and well. comparator_threshold is held to ±0.008%. model_stats draws each bank's threshold from the comparator's own runs over eight kit mismatch seeds at typical (scripts/comparator_spread.py).
     - comparator_threshold: +0.0006, +0.0005 and +0.0009% at typical, slow_cold and fast_hot (comparator design notes, Section 11). Over mismatch the threshold spreads with sigma 0.0187% (eight seeds, mean +0.0056%), from the load mirror's chopping residual, and winner_distribution misses; it stays in signoff/pending with its attempts (model statistics design notes, Section 6).
