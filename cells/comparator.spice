* ---------------------------------------------------------------------------
* comparator.spice  Survivor differential-difference current comparator
* ---------------------------------------------------------------------------

.subckt comparator vdda vss sc xa xb ya yb tail_a tail_b rev revb clk clkb window windowb
+ en enb out

* ---------------------------------------------------------------------------
* Bias and enable
* ---------------------------------------------------------------------------

* Tail gates are switched between sc and vdda, not the sources. A source
* header would drop the tails' Vsg and move the pairs off their core current.
XMB1 bias enb sc vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; pass, gate load only
XMB2 bias en vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; off-state pull-up
XMH supply enb vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; decision stage header, few uA
* supply would float while disabled and the header's gate would kick it below
* ground at enable, so it is held at vss until then.
XMHD supply enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; holds supply low while disabled
Cwsup supply vss 50f   ; wire, est.

* ---------------------------------------------------------------------------
* Bias pair IBIAS1, IBIAS2 and its chopper
* ---------------------------------------------------------------------------

XMT1 tail1 bias vdda vdda sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; copy of Mr unit, 2I
XMT2 tail2 bias vdda vdda sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; copy of Mr unit, 2I
XMC1 tail_a dem tail1 vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drop under 5 mV at 2I
XMC2 tail_b dem tail2 vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drop under 5 mV at 2I
XMC3 tail_b demb tail1 vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drop under 5 mV at 2I
XMC4 tail_a demb tail2 vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drop under 5 mV at 2I

* ---------------------------------------------------------------------------
* Input summing and B reversal
* ---------------------------------------------------------------------------

* Pair A lands straight, D1 on sum_m and D2 on sum_p. Pair B lands crossed
* while rev is low, so sum_p - sum_m carries (e_A - e_B')·I. The A switches
* are always on and match the series drop of the B ones.
XMR5 xa en sum_m vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; drop under 5 mV at I
XMR6 xb en sum_p vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; drop under 5 mV at I
XMR1 ya revb sum_p vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; drop under 5 mV at I
XMR2 yb revb sum_m vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; drop under 5 mV at I
XMR3 ya rev sum_m vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; drop under 5 mV at I
XMR4 yb rev sum_p vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; drop under 5 mV at I
Cxa xa vss 20f   ; wire, est.
Cxb xb vss 20f   ; wire, est.
Cya ya vss 20f   ; wire, est.
Cyb yb vss 20f   ; wire, est.

* ---------------------------------------------------------------------------
* Load mirror and its chopper
* ---------------------------------------------------------------------------

* The diode side stays on sum_m and the two devices trade places each DEM
* state, so their mismatch alternates sign on sum_p.
XML1 drain1 sum_m vss vss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; low gm/I, 1.6% 3 sigma
XML2 drain2 sum_m vss vss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; low gm/I, 1.6% 3 sigma
XMS1 drain1 demb sum_m vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drop under 5 mV at 2I
XMS2 drain2 demb sum_p vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drop under 5 mV at 2I
XMS3 drain2 dem sum_m vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drop under 5 mV at 2I
XMS4 drain1 dem sum_p vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drop under 5 mV at 2I

* ---------------------------------------------------------------------------
* Integrator
* ---------------------------------------------------------------------------

* Every pair drain on sum_p sees sum_p and every one on sum_m sees sum_m, so
* a few mV between the two, through the pairs' and the load's output
* conductance, is an input current that the DEM does not chop: 4.75 mV gave
* +0.012% of I at typical, and XM3's Vgs at IBIAS3 cannot be matched to the
* load's at every corner. The reset therefore stores XM3's Vgs on XCAZ with
* sum_p held on sum_m, and the integrator keeps sum_p there as it runs.
XM3 integ g3 vss vss sg13_hv_nmos w=15u l=10u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u       ; 4 x load device, gain with XMI3
XMI3 integ bias vdda vdda sg13_hv_pmos w=32u l=4u ng=1 as=10.9p ad=10.9p ps=64.68u pd=64.68u ; IBIAS3, 8I
XCAZ sum_p g3 cap_cmim w=26u l=26u                                                           ; 1.0 pF, over XM3's gate, loop gain kept
XCM sum_p integ cap_cmim w=18u l=18u                                                         ; 0.49 pF, 3 sigma ripple under 0.4 V
* Reset gates are complementary, so their release injections cancel. The
* charge left on g3 moves sum_p off sum_m by Q / XCAZ, so XMZ2's width sets
* the balance. It has its own well on integ, which leaves it no body effect
* and g3 no junction to vdda; with the well on vdda the comparator bench's
* operating point at fast_hot did not converge.
XMZ1 g3 rst integ vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u        ; minimum, low injection
XMZ2 g3 rstb integ integ sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; no body effect, charge of XMZ1
* sum_p is held on sum_m while the integrator is reset.
XMZ5 sum_p rst sum_m vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; minimum, low injection
XMZ6 sum_p rstb sum_m vdda sg13_hv_pmos w=0.8u l=0.4u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u  ; cancels the NMOS charge
Cinteg integ vss 10f   ; wire, est.
Cg3    g3    vss 5f    ; wire, est.

* ---------------------------------------------------------------------------
* Decision stage
* ---------------------------------------------------------------------------

* sense holds the integrator's reset level on XCC, so the threshold is that
* level and not the inverter's trip point.
XCC integ sense cap_cmim w=11.5u l=11.5u                                                       ; 0.2 pF, injection under 2 mV

* The first inverter must track the DEM ripple into the strobe, so it is
* short and fast. Its output lag times the ripple slope is an offset.
XMA1 amp sense supply supply sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u ; lag under 3 ns
XMA2 amp sense vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u       ; lag under 3 ns
XMZ3 sense rst amp vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u       ; minimum, low injection
XMZ4 sense rstb amp vdda sg13_hv_pmos w=0.8u l=0.4u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u       ; cancels the NMOS charge

* amp moves slowly through mid-rail while the integrator runs, so no gain
* stage follows it. Two equal held nodes feed a clocked latch, ref with
* amp's auto-zero level and held with amp at the strobe, so the latch's
* kickback is common to both.
XMS5 amp rst ref vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u        ; samples the trip point
XMS6 amp rstb ref vdda sg13_hv_pmos w=0.8u l=0.4u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u     ; cancels the NMOS charge
XMS7 amp strobe_b held vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; same switch as ref's
XMS8 amp strobe held vdda sg13_hv_pmos w=0.8u l=0.4u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u  ; same switch as ref's
XCR ref vss cap_cmim w=4u l=4u                                                                  ; 24 fF, lag under 3 ns
XCH held vss cap_cmim w=4u l=4u                                                                 ; 24 fF, equal to ref's

* latch, precharged high while strobe is low
XL0 lt strobe vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; tail switch
XL1 ln held lt vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u             ; offset over stage gain under 1 mV
XL2 lp ref lt vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u              ; offset over stage gain under 1 mV
XL3 latn latp ln vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; regeneration
XL4 latp latn lp vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; regeneration
XL5 latn latp vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; regeneration
XL6 latp latn vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; regeneration
XL7 latn strobe vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; precharge
XL8 latp strobe vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; precharge
XL9 ln strobe vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; precharge, no memory
XL10 lp strobe vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; precharge, no memory

* set-reset latch, q high when amp ends above its trip point, low while disabled
XQP1 q latn vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; logic
XQP2 q qb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; logic
XQN1 q latn qn1 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; series pair, doubled
XQN2 qn1 qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; series pair, doubled
XQP3 qb latp vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; logic
XQP4 qb q vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; logic
XQP5 qb en vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; logic
XQN3 qb latp qn3 vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u      ; series three, tripled
XQN4 qn3 q qn4 vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u        ; series three, tripled
XQN5 qn4 en vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u       ; series three, tripled

* ---------------------------------------------------------------------------
* Timing block
* ---------------------------------------------------------------------------

* clock, stopped while en is low
XKP1 ckb clk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; logic
XKP2 ckb en vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; logic
XKN1 ckb clk kn vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; series pair, doubled
XKN2 kn en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; series pair, doubled
XKP3 ck ckb vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; drives the 12 ck gates of three flip-flops
XKN3 ck ckb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; drives the 12 ck gates of three flip-flops

* next state, a' = window & !b, b' = window & a
XNA1 na1 windowb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
XNA2 a_next b na1 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; logic
XNA3 a_next windowb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
XNA4 a_next b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic
XNB1 nb1 windowb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
XNB2 b_next a_bar nb1 vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
XNB3 b_next windowb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
XNB4 b_next a_bar vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic

* flip-flop a
XFA1 a_next ckb a_m vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; logic
XFA2 a_next ck a_m vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; logic
XFA3 a_mb a_m vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; logic
XFA4 a_mb a_m vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; logic
XFA5 fa5 a_mb vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; logic
XFA6 a_m ckb fa5 vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; logic
XFA7 a_m ck fa7 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; logic
XFA8 fa7 a_mb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; logic
XFA9 a_mb ck a_bar vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; logic
XFA10 a_mb ckb a_bar vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic
XFA11 a a_bar vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; logic
XFA12 a a_bar vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; logic
XFA13 fa13 a vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; logic
XFA14 a_bar ck fa13 vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; logic
XFA15 a_bar ckb fa15 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic
XFA16 fa15 a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; logic

* flip-flop b
XFB1 b_next ckb b_m vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; logic
XFB2 b_next ck b_m vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; logic
XFB3 b_mb b_m vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; logic
XFB4 b_mb b_m vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; logic
XFB5 fb5 b_mb vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; logic
XFB6 b_m ckb fb5 vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; logic
XFB7 b_m ck fb7 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; logic
XFB8 fb7 b_mb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; logic
XFB9 b_mb ck b_bar vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; logic
XFB10 b_mb ckb b_bar vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic
XFB11 b b_bar vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; logic
XFB12 b b_bar vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; logic
XFB13 fb13 b vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; logic
XFB14 b_bar ck fb13 vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; logic
XFB15 b_bar ckb fb15 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic
XFB16 fb15 b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; logic

* flip-flop d, b again on the falling edge: d = 1 from the fall in p = 2 to
* the fall that follows p = 3, so b & d marks the half period after p = 3
XFD1 b ck d_m vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; logic
XFD2 b ckb d_m vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; logic
XFD3 d_mb d_m vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; logic
XFD4 d_mb d_m vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; logic
XFD5 fd5 d_mb vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; logic
XFD6 d_m ck fd5 vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; logic
XFD7 d_m ckb fd7 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; logic
XFD8 fd7 d_mb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; logic
XFD9 d_mb ckb d_bar vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic
XFD10 d_mb ck d_bar vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic
XFD11 d d_bar vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; logic
XFD12 d d_bar vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; logic
XFD13 fd13 d vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; logic
XFD14 d_bar ckb fd13 vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic
XFD15 d_bar ck fd15 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic
XFD16 fd15 d vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; logic

* DEM state, strobe and reset
* dem is high from the fall in p = 2 to the fall in p = 3, while the masters
* of a and b hold p = 3. The integration, from the edge that ends p = 1 to
* the edge that ends p = 3, then spends one period in each DEM state
* whatever the duty cycle, starts and ends in the same one, and carries one
* transition each way, so their charges and the ripple step cancel.
XDP0 dem_n a_mb vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; light load on the masters
XDP3 dem_n b_m vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; light load on the masters
XDN0 dem_n a_mb dn0 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; light load on the masters
XDN3 dn0 b_m vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; light load on the masters
XDP1 dem dem_n vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; drives eight switch gates
XDN1 dem dem_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; drives eight switch gates
XDP2 demb dem vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; drives eight switch gates
XDN2 demb dem vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; drives eight switch gates
* The strobe is d & !b, the first half of the p = 0 that follows p = 3, so
* the latch fires on the clock edge that ends a window's p = 3 and never
* while the counter idles. It is decoded from registered states alone, not
* from ck. Reset is !(b | d): it waits for the strobe to end, because the
* integrator must hold until the latch has decided.
XSP1 strobe_b d vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; logic
XSP2 strobe_b b_bar vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic
XSN1 strobe_b d sn1 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; series pair, doubled
XSN2 sn1 b_bar vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; series pair, doubled
XSP4 strobe strobe_b vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the latch
XSN4 strobe strobe_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives the latch
XRP1 rp1 b vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; series pair, doubled
XRP2 rst d rp1 vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; series pair, doubled
XRN1 rst b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; logic
XRN2 rst d vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; logic
XRP3 rstb rst vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; logic
XRN3 rstb rst vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; logic

* output, high when e_A > e_B'
XOP1 out qb vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; logic
XON1 out qb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic


* ---------------------------------------------------------------------------
* Timing block wire
* ---------------------------------------------------------------------------

* 2 fF of local wire on every timing-block node. Without it the nodes between
* series devices and behind open transmission gates float between clock
* edges, and the whole IP fails to converge there once the step grows.
Cw_ckb       ckb       vss 2f   ; wire, est.
Cw_kn        kn        vss 2f   ; wire, est.
Cw_ck        ck        vss 2f   ; wire, est.
Cw_na1       na1       vss 2f   ; wire, est.
Cw_nb1       nb1       vss 2f   ; wire, est.
Cw_a_next    a_next    vss 2f   ; wire, est.
Cw_b_next    b_next    vss 2f   ; wire, est.
Cw_a_m       a_m       vss 2f   ; wire, est.
Cw_a_mb      a_mb      vss 2f   ; wire, est.
Cw_fa5       fa5       vss 2f   ; wire, est.
Cw_fa7       fa7       vss 2f   ; wire, est.
Cw_a_bar     a_bar     vss 2f   ; wire, est.
Cw_a         a         vss 2f   ; wire, est.
Cw_fa13      fa13      vss 2f   ; wire, est.
Cw_fa15      fa15      vss 2f   ; wire, est.
Cw_b_m       b_m       vss 2f   ; wire, est.
Cw_b_mb      b_mb      vss 2f   ; wire, est.
Cw_fb5       fb5       vss 2f   ; wire, est.
Cw_fb7       fb7       vss 2f   ; wire, est.
Cw_b_bar     b_bar     vss 2f   ; wire, est.
Cw_b         b         vss 2f   ; wire, est.
Cw_fb13      fb13      vss 2f   ; wire, est.
Cw_fb15      fb15      vss 2f   ; wire, est.
Cw_d_m       d_m       vss 2f   ; wire, est.
Cw_d_mb      d_mb      vss 2f   ; wire, est.
Cw_fd5       fd5       vss 2f   ; wire, est.
Cw_fd7       fd7       vss 2f   ; wire, est.
Cw_d_bar     d_bar     vss 2f   ; wire, est.
Cw_d         d         vss 2f   ; wire, est.
Cw_fd13      fd13      vss 2f   ; wire, est.
Cw_fd15      fd15      vss 2f   ; wire, est.
Cw_dem_n     dem_n     vss 2f   ; wire, est.
Cw_dn0       dn0       vss 2f   ; wire, est.
Cw_dem       dem       vss 2f   ; wire, est.
Cw_demb      demb      vss 2f   ; wire, est.
Cw_rst       rst       vss 2f   ; wire, est.
Cw_strobe_b  strobe_b  vss 2f   ; wire, est.
Cw_sn1       sn1       vss 2f   ; wire, est.
Cw_strobe    strobe    vss 2f   ; wire, est.
Cw_rp1       rp1       vss 2f   ; wire, est.
Cw_rstb      rstb      vss 2f   ; wire, est.
Cw_lt        lt        vss 2f   ; wire, est.
Cw_ln        ln        vss 2f   ; wire, est.
Cw_lp        lp        vss 2f   ; wire, est.
Cw_latn      latn      vss 2f   ; wire, est.
Cw_latp      latp      vss 2f   ; wire, est.
Cw_q         q         vss 2f   ; wire, est.
Cw_qb        qb        vss 2f   ; wire, est.
Cw_qn1       qn1       vss 2f   ; wire, est.
Cw_qn3       qn3       vss 2f   ; wire, est.
Cw_qn4       qn4       vss 2f   ; wire, est.
Cw_out       out       vss 2f   ; wire, est.

.ends comparator
