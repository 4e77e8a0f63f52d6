* ---------------------------------------------------------------------------
* core.spice  Brokaw PTAT cell with cascodes
* ---------------------------------------------------------------------------

.subckt core vdda vss en_h en_hb cl cr vg vb

* ---------------------------------------------------------------------------
* Bipolar pair, 1:8
* ---------------------------------------------------------------------------

* Self-heating is off (selft=0) because its thermal node stalls the
* transient at zero current. At 4 uA and 0.3 V it would move Vbe by
* under 30 uV.

XQ1  c1 vb ve vss npn13G2 Nx=1 selft=0  ; single unit
XQ2a c2 vb e2 vss npn13G2 Nx=1 selft=0  ; eight repeated units, own mismatch draw each
XQ2b c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2c c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2d c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2e c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2f c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2g c2 vb e2 vss npn13G2 Nx=1 selft=0
XQ2h c2 vb e2 vss npn13G2 Nx=1 selft=0

* ---------------------------------------------------------------------------
* Resistors, rppd segments of 10 um x 258 um
* ---------------------------------------------------------------------------

* Every segment is the output block's Rout segment, so Rout/R1 holds over
* corners and mismatch.

XR1a e2  r1m vss rppd w=10u l=258u b=0  ; R1, two segments for 4 uA at 27 C
XR1b r1m ve  vss rppd w=10u l=258u b=0
XR2  ve  vss vss rppd w=10u l=258u b=0  ; R2, one segment

* ---------------------------------------------------------------------------
* Cascodes
* ---------------------------------------------------------------------------

XMc1 cl vcas c1 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u  ; weak inversion, low Vdsat
XMc2 cr vcas c2 vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
Rtie cr vg 10  ; wire, est.

* ---------------------------------------------------------------------------
* Cascode bias, referred to the emitters
* ---------------------------------------------------------------------------

XMk1 k1   vg    vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 1 uA from the mirror stack voltage
XMk2 vcas en_hb k1   vdda sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; enable
XMd  vcas vcas  ve   vss  sg13_hv_nmos w=1u   l=5u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; denser than the cascodes by the Vce target
XMk3 vcas en_hb vss  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off state

* ---------------------------------------------------------------------------
* Error amplifier
* ---------------------------------------------------------------------------

XMt1 t1   vg    vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; tail, about 2 uA
XMt2 tail en_hb t1   vdda sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; enable
XMa  na   cl    tail tail sg13_hv_pmos w=10u  l=2u   ng=1 as=3.4p  ad=3.4p  ps=20.7u pd=20.7u  ; own well, lower Vsg for headroom
XMb  vamp cr    tail tail sg13_hv_pmos w=10u  l=2u   ng=1 as=3.4p  ad=3.4p  ps=20.7u pd=20.7u
XMna na   na    vss  vss  sg13_hv_nmos w=2u   l=4u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnb vamp na    vss  vss  sg13_hv_nmos w=2u   l=4u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCc  vb   cl    cap_cmim w=30u l=30u  ; Miller capacitor around Q1

* The loop bench breaks the loop here by giving Rvb a large AC resistance.
Rvb  vamp vb    100  ; wire, est.

* ---------------------------------------------------------------------------
* Off state
* ---------------------------------------------------------------------------

XMo1 vb en_hb vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo2 vg en_h  vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cw1 cl   vss 20f  ; wire, est.
Cw2 cr   vss 20f  ; wire, est.
Cw3 vb   vss 30f  ; wire, est.
Cw4 vcas vss 10f  ; wire, est.

.ends core
