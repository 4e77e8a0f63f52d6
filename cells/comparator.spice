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

* The DEM ripple current through XCM moves sum_p by I/gm3, and the strobe
* sees that step as signal. XM3 runs four times the mirror current at the
* mirror's density, so sum_p still matches sum_m and the step is a quarter.
XM3 integ sum_p vss vss sg13_hv_nmos w=15u l=10u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u    ; 4 x load device, sum_p on sum_m
XMI3 integ bias vdda vdda sg13_hv_pmos w=32u l=4u ng=1 as=10.9p ad=10.9p ps=64.68u pd=64.68u ; IBIAS3, 8I
XCM sum_p integ cap_cmim w=18u l=18u                                                         ; 0.49 pF, 3 sigma ripple under 0.4 V
* Reset gates are complementary and sized for equal channel charge (the
* PMOS has half the overdrive), so their release injections cancel.
XMZ1 sum_p rst integ vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; minimum, low injection
XMZ2 sum_p b integ vdda sg13_hv_pmos w=0.8u l=0.4u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u     ; cancels the NMOS charge
Cinteg integ vss 10f   ; wire, est.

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
XMZ4 sense b amp vdda sg13_hv_pmos w=0.8u l=0.4u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u       ; cancels the NMOS charge
XMD1 decision amp supply supply sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u ; same trip as the first
XMD2 decision amp vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u       ; same trip as the first

* ---------------------------------------------------------------------------
* Timing block
* ---------------------------------------------------------------------------

* clock, stopped while en is low
XKP1 ckb clk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; logic
XKP2 ckb en vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; logic
XKN1 ckb clk kn vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; series pair, doubled
XKN2 kn en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; series pair, doubled
XKP3 ck ckb vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; drives 24 gates
XKN3 ck ckb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; drives 24 gates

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

* DEM state, reset and strobe enable
XDP1 dem a vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; drives eight switch gates
XDN1 dem a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; drives eight switch gates
XDP2 demb dem vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; drives eight switch gates
XDN2 demb dem vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; drives eight switch gates
XRP1 rst b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; logic
XRN1 rst b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; logic
XPP1 take_b a_bar vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
XPP2 take_b b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; logic
XPN1 take_b a_bar pn1 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; series pair, doubled
XPN2 pn1 b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; series pair, doubled
XPP3 take take_b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic
XPN3 take take_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic

* decision flip-flop, loads only while p is 3
XFD1 decision take d_in vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic
XFD2 decision take_b d_in vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
XFD3 d_q take_b d_in vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; logic
XFD4 d_q take d_in vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; logic
XFD5 d_in ckb d_m vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; logic
XFD6 d_in ck d_m vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; logic
XFD7 d_mb d_m vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; logic
XFD8 d_mb d_m vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; logic
XFD9 fd9 d_mb vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; logic
XFD10 d_m ckb fd9 vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; logic
XFD11 d_m ck fd11 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; logic
XFD12 fd11 d_mb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; logic
XFD13 d_mb ck d_bar vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; logic
XFD14 d_mb ckb d_bar vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; logic
XFD15 d_q d_bar vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; logic
XFD16 d_q d_bar vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; logic
XFD17 fd17 d_q vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; logic
XFD18 d_bar ck fd17 vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; logic
XFD19 d_bar ckb fd19 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; logic
XFD20 fd19 d_q vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; logic

* output, high when e_A > e_B'
XOP1 out d_q vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; logic
XON1 out d_q vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; logic


* ---------------------------------------------------------------------------
* Timing block wire
* ---------------------------------------------------------------------------

* 2 fF of local wire on every timing-block node. Without it the nodes between
* series devices and behind open transmission gates float between clock
* edges, and the whole IP fails to converge there once the step grows.
Cw_ckb     ckb     vss 2f   ; wire, est.
Cw_kn      kn      vss 2f   ; wire, est.
Cw_ck      ck      vss 2f   ; wire, est.
Cw_na1     na1     vss 2f   ; wire, est.
Cw_nb1     nb1     vss 2f   ; wire, est.
Cw_a_next  a_next  vss 2f   ; wire, est.
Cw_b_next  b_next  vss 2f   ; wire, est.
Cw_a_m     a_m     vss 2f   ; wire, est.
Cw_a_mb    a_mb    vss 2f   ; wire, est.
Cw_fa5     fa5     vss 2f   ; wire, est.
Cw_fa7     fa7     vss 2f   ; wire, est.
Cw_a_bar   a_bar   vss 2f   ; wire, est.
Cw_a       a       vss 2f   ; wire, est.
Cw_fa13    fa13    vss 2f   ; wire, est.
Cw_fa15    fa15    vss 2f   ; wire, est.
Cw_b_m     b_m     vss 2f   ; wire, est.
Cw_b_mb    b_mb    vss 2f   ; wire, est.
Cw_fb5     fb5     vss 2f   ; wire, est.
Cw_fb7     fb7     vss 2f   ; wire, est.
Cw_b_bar   b_bar   vss 2f   ; wire, est.
Cw_b       b       vss 2f   ; wire, est.
Cw_fb13    fb13    vss 2f   ; wire, est.
Cw_fb15    fb15    vss 2f   ; wire, est.
Cw_dem     dem     vss 2f   ; wire, est.
Cw_demb    demb    vss 2f   ; wire, est.
Cw_rst     rst     vss 2f   ; wire, est.
Cw_take_b  take_b  vss 2f   ; wire, est.
Cw_pn1     pn1     vss 2f   ; wire, est.
Cw_take    take    vss 2f   ; wire, est.
Cw_d_in    d_in    vss 2f   ; wire, est.
Cw_d_m     d_m     vss 2f   ; wire, est.
Cw_d_mb    d_mb    vss 2f   ; wire, est.
Cw_fd9     fd9     vss 2f   ; wire, est.
Cw_fd11    fd11    vss 2f   ; wire, est.
Cw_d_bar   d_bar   vss 2f   ; wire, est.
Cw_d_q     d_q     vss 2f   ; wire, est.
Cw_fd17    fd17    vss 2f   ; wire, est.
Cw_fd19    fd19    vss 2f   ; wire, est.
Cw_out     out     vss 2f   ; wire, est.

.ends comparator
