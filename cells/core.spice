* ---------------------------------------------------------------------------
* core.spice  Brokaw PTAT cell with cascodes
* ---------------------------------------------------------------------------

.subckt core vdda vss en_h en_hb cl cr vg vb vamp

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
XRtie cr vg vss rppd w=2u l=0.5u b=0  ; gate-bus tie, about 100 Ohm, no DC current

* ---------------------------------------------------------------------------
* Cascode bias, referred to the emitters
* ---------------------------------------------------------------------------

XMk1 vcas vg    vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; about 1 uA from the mirror stack voltage
XMd  vcas vcas  ve   vss  sg13_hv_nmos w=1u   l=5u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; denser than the cascodes by the Vce target

* ---------------------------------------------------------------------------
* Error amplifier
* ---------------------------------------------------------------------------

XMt1 tail vg    vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; tail, about 2 uA
XMa  na   cl    tail tail sg13_hv_pmos w=10u  l=2u   ng=1 as=3.4p  ad=3.4p  ps=20.7u pd=20.7u  ; own well, lower Vsg for headroom
XMb  vamp cr    tail tail sg13_hv_pmos w=10u  l=2u   ng=1 as=3.4p  ad=3.4p  ps=20.7u pd=20.7u
XMna na   na    vss  vss  sg13_hv_nmos w=2u   l=4u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnb vamp na    vss  vss  sg13_hv_nmos w=2u   l=4u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCc  vb   cl    cap_cmim w=30u l=30u  ; Miller capacitor around Q1

* vamp drives the bases through the level above, which joins vamp and vb,
* so the loop bench can break the loop outside the cell.

* ---------------------------------------------------------------------------
* Off state and hand-over at en
* ---------------------------------------------------------------------------

* vg at vdda cuts the mirror, the amplifier tail and the cascode bias, so
* those branches carry no enable switch. A switch in series would have to
* form its channel from a floating node at en, which is what pulled the
* tail and the cascode bias below ground.
XMo2 vg   en_h  vdda vdda sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; core off
XMo3 tail en_h  vdda vdda sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; holds only against leakage

* The bases, the cascode gates and the collectors stay held after en until
* vg has fallen by two PMOS thresholds, when the tail and the mirror
* conduct. Released at en, they would float while the falling vg drags
* the tail, cl and, through Cc, vb below ground.
XMo1 vb   hold  vss  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sinks the amplifier output until release
XMo5 vcas hold  vss  vss  sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; sinks XMk1, about 1 uA
XMo6 c1   hold  vss  vss  sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; smallest device, least kick at release
XMo7 c2   hold  vss  vss  sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; as XMo6
XMo9 na   hold  vss  vss  sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; load mirror off, else cl drags it through XMa

* cl follows cr until release, so it never has to slew from vdda and drag
* vb and the load mirror through Cc and the gate overlaps. The gate is a
* full transmission gate because cr ends near 0.7 V at slow_cold.
XMo4 cl   live  cr   vdda sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; smallest, off in operation
XMo8 cl   hold  cr   vss  sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; smallest, off in operation

* Live bias detector. Once released, XMh4 holds live at vdda, which also
* gives the operating point a single solution with no current here.
XMh1 lref lref  vdda vdda sg13_hv_pmos w=2u   l=10u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long, threshold as Mr, wide to fire at small overdrive
XMh2 live vg    lref lref sg13_hv_pmos w=2u   l=10u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; own well, threshold as a pair device
XMh3 live en_hb vss  vss  sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; clears live while disabled
XMh4 live hold  vdda vdda sg13_hv_pmos w=0.3u l=2u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; weaker than XMh3, latches live at vdda
XCh  live vss   cap_cmim w=5u l=5u  ; about 40 fF against the drag of vg through XMh2
XMg1 hold en_h  vdda vdda sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; sets hold while disabled
XMg2 hold live  vss  vss  sg13_hv_nmos w=0.3u l=10u  ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; weak, so the release takes several time steps
XCg  hold vss   cap_cmim w=5u l=5u  ; about 40 fF, with XMg2 spreads the release over about 0.1 us

.ends core
