* ---------------------------------------------------------------------------
* bank.spice  Survivor bank, eight unit pairs and boot pair
* ---------------------------------------------------------------------------

.subckt bank vdda vss sc vg sl sr tail_a tail_b xa xb ya yb
+ s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b s6 s6b s7 s7b s8 s8b
+ a0 a0b a1 a1b a2 a2b a3 a3b a4 a4b a5 a5b a6 a6b a7 a7b
+ b0 b0b b1 b1b b2 b2b b3 b3b b4 b4b b5 b5b b6 b6b b7 b7b

* ---------------------------------------------------------------------------
* Pair 0
* ---------------------------------------------------------------------------

XD1_0 d1_0 vg p0 p0 sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u  ; 155 um2, mirror-error sigma about 0.25% at 4 uA
XD2_0 d2_0 vg p0 p0 sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XMs0a p0 a0 m0 sc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; 8 uA through both, about 3 mV
XMs0b m0 b0 sc sc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMta0 p0 a0b tail_a p0 sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMtb0 p0 b0b tail_b p0 sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsl0n d1_0 s0 sl vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1/1 TG, under 10 mV at 4 uA
XMsl0p d1_0 s0b sl vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr0n d2_0 s0 sr vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr0p d2_0 s0b sr vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMaa0n d1_0 a0 xa vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMaa0p d1_0 a0b xa vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMab0n d2_0 a0 xb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMab0p d2_0 a0b xb vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMba0n d1_0 b0 ya vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMba0p d1_0 b0b ya vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb0n d2_0 b0 yb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb0p d2_0 b0b yb vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Pair 1
* ---------------------------------------------------------------------------

XD1_1 d1_1 vg p1 p1 sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XD2_1 d2_1 vg p1 p1 sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XMs1a p1 a1 m1 sc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMs1b m1 b1 sc sc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMta1 p1 a1b tail_a p1 sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMtb1 p1 b1b tail_b p1 sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsl1n d1_1 s1 sl vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsl1p d1_1 s1b sl vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr1n d2_1 s1 sr vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr1p d2_1 s1b sr vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMaa1n d1_1 a1 xa vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMaa1p d1_1 a1b xa vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMab1n d2_1 a1 xb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMab1p d2_1 a1b xb vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMba1n d1_1 b1 ya vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMba1p d1_1 b1b ya vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb1n d2_1 b1 yb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb1p d2_1 b1b yb vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Pair 2
* ---------------------------------------------------------------------------

XD1_2 d1_2 vg p2 p2 sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XD2_2 d2_2 vg p2 p2 sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XMs2a p2 a2 m2 sc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMs2b m2 b2 sc sc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMta2 p2 a2b tail_a p2 sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMtb2 p2 b2b tail_b p2 sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsl2n d1_2 s2 sl vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsl2p d1_2 s2b sl vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr2n d2_2 s2 sr vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr2p d2_2 s2b sr vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMaa2n d1_2 a2 xa vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMaa2p d1_2 a2b xa vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMab2n d2_2 a2 xb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMab2p d2_2 a2b xb vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMba2n d1_2 b2 ya vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMba2p d1_2 b2b ya vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb2n d2_2 b2 yb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb2p d2_2 b2b yb vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Pair 3
* ---------------------------------------------------------------------------

XD1_3 d1_3 vg p3 p3 sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XD2_3 d2_3 vg p3 p3 sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XMs3a p3 a3 m3 sc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMs3b m3 b3 sc sc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMta3 p3 a3b tail_a p3 sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMtb3 p3 b3b tail_b p3 sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsl3n d1_3 s3 sl vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsl3p d1_3 s3b sl vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr3n d2_3 s3 sr vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr3p d2_3 s3b sr vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMaa3n d1_3 a3 xa vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMaa3p d1_3 a3b xa vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMab3n d2_3 a3 xb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMab3p d2_3 a3b xb vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMba3n d1_3 b3 ya vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMba3p d1_3 b3b ya vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb3n d2_3 b3 yb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb3p d2_3 b3b yb vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Pair 4
* ---------------------------------------------------------------------------

XD1_4 d1_4 vg p4 p4 sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XD2_4 d2_4 vg p4 p4 sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XMs4a p4 a4 m4 sc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMs4b m4 b4 sc sc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMta4 p4 a4b tail_a p4 sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMtb4 p4 b4b tail_b p4 sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsl4n d1_4 s4 sl vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsl4p d1_4 s4b sl vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr4n d2_4 s4 sr vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr4p d2_4 s4b sr vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMaa4n d1_4 a4 xa vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMaa4p d1_4 a4b xa vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMab4n d2_4 a4 xb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMab4p d2_4 a4b xb vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMba4n d1_4 b4 ya vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMba4p d1_4 b4b ya vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb4n d2_4 b4 yb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb4p d2_4 b4b yb vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Pair 5
* ---------------------------------------------------------------------------

XD1_5 d1_5 vg p5 p5 sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XD2_5 d2_5 vg p5 p5 sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XMs5a p5 a5 m5 sc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMs5b m5 b5 sc sc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMta5 p5 a5b tail_a p5 sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMtb5 p5 b5b tail_b p5 sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsl5n d1_5 s5 sl vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsl5p d1_5 s5b sl vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr5n d2_5 s5 sr vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr5p d2_5 s5b sr vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMaa5n d1_5 a5 xa vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMaa5p d1_5 a5b xa vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMab5n d2_5 a5 xb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMab5p d2_5 a5b xb vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMba5n d1_5 b5 ya vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMba5p d1_5 b5b ya vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb5n d2_5 b5 yb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb5p d2_5 b5b yb vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Pair 6
* ---------------------------------------------------------------------------

XD1_6 d1_6 vg p6 p6 sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XD2_6 d2_6 vg p6 p6 sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XMs6a p6 a6 m6 sc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMs6b m6 b6 sc sc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMta6 p6 a6b tail_a p6 sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMtb6 p6 b6b tail_b p6 sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsl6n d1_6 s6 sl vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsl6p d1_6 s6b sl vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr6n d2_6 s6 sr vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr6p d2_6 s6b sr vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMaa6n d1_6 a6 xa vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMaa6p d1_6 a6b xa vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMab6n d2_6 a6 xb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMab6p d2_6 a6b xb vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMba6n d1_6 b6 ya vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMba6p d1_6 b6b ya vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb6n d2_6 b6 yb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb6p d2_6 b6b yb vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Pair 7
* ---------------------------------------------------------------------------

XD1_7 d1_7 vg p7 p7 sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XD2_7 d2_7 vg p7 p7 sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XMs7a p7 a7 m7 sc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMs7b m7 b7 sc sc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMta7 p7 a7b tail_a p7 sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMtb7 p7 b7b tail_b p7 sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsl7n d1_7 s7 sl vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsl7p d1_7 s7b sl vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr7n d2_7 s7 sr vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr7p d2_7 s7b sr vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMaa7n d1_7 a7 xa vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMaa7p d1_7 a7b xa vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMab7n d2_7 a7 xb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMab7p d2_7 a7b xb vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMba7n d1_7 b7 ya vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMba7p d1_7 b7b ya vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb7n d2_7 b7 yb vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbb7p d2_7 b7b yb vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Pair 8, boot
* ---------------------------------------------------------------------------

XD1_8 d1_8 vg sc sc sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u  ; same as a unit pair
XD2_8 d2_8 vg sc sc sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XMsl8n d1_8 s8 sl vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsl8p d1_8 s8b sl vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr8n d2_8 s8 sr vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsr8p d2_8 s8b sr vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bank
