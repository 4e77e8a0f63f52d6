* ---------------------------------------------------------------------------
* startup.spice  Core start-up kick and supply-ready detector
* ---------------------------------------------------------------------------

.subckt startup vdda vss en_h en_hb sc vg ready

* ---------------------------------------------------------------------------
* Core current copy
* ---------------------------------------------------------------------------

XMs1 nd   sc    xs1  vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; two in series, 1/133 of Mr, 60 nA at Mr density
XMs5 xs1  sc    vdda vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMs2 nd   nd    vss  vss  sg13_hv_nmos w=2u   l=4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs3 dead nd    vss  vss  sg13_hv_nmos w=4u   l=4u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2:1, twice the dead pull-up at vdda max

* ---------------------------------------------------------------------------
* Dead-sense bias stack
* ---------------------------------------------------------------------------

* The stack runs without core current, so it can hold dead high before the
* core starts. It sets no supply threshold.
XMu1  u1   u1   vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long diodes, no current below two thresholds
XMu2  u2   u2   u1   u1   sg13_hv_pmos w=0.7u l=10u ng=1 as=0.24p ad=0.24p ps=2.08u pd=2.08u
XRu0  u2   ru0  vss  rppd w=0.5u l=385u b=0  ; 4.0 MOhm in 20 segments, keeps the start-up under 1 uA at fast_hot with the ref branch
XRu1  ru0  ru1  vss  rppd w=0.5u l=385u b=0
XRu2  ru1  ru2  vss  rppd w=0.5u l=385u b=0
XRu3  ru2  ru3  vss  rppd w=0.5u l=385u b=0
XRu4  ru3  ru4  vss  rppd w=0.5u l=385u b=0
XRu5  ru4  ru5  vss  rppd w=0.5u l=385u b=0
XRu6  ru5  ru6  vss  rppd w=0.5u l=385u b=0
XRu7  ru6  ru7  vss  rppd w=0.5u l=385u b=0
XRu8  ru7  ru8  vss  rppd w=0.5u l=385u b=0
XRu9  ru8  ru9  vss  rppd w=0.5u l=385u b=0
XRu10 ru9  ru10 vss  rppd w=0.5u l=385u b=0
XRu11 ru10 ru11 vss  rppd w=0.5u l=385u b=0
XRu12 ru11 ru12 vss  rppd w=0.5u l=385u b=0
XRu13 ru12 ru13 vss  rppd w=0.5u l=385u b=0
XRu14 ru13 ru14 vss  rppd w=0.5u l=385u b=0
XRu15 ru14 ru15 vss  rppd w=0.5u l=385u b=0
XRu16 ru15 ru16 vss  rppd w=0.5u l=385u b=0
XRu17 ru16 ru17 vss  rppd w=0.5u l=385u b=0
XRu18 ru17 ru18 vss  rppd w=0.5u l=385u b=0
XRu19 ru18 ru19 vss  rppd w=0.5u l=385u b=0
XMu3  ru19 en_h vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; stack off while disabled, under 1 mV drop

* ---------------------------------------------------------------------------
* Headroom reference
* ---------------------------------------------------------------------------

* The core regulates once vg, which is also the Q2 cascode drain, clears
* the emitters, Vce and the cascode's saturation. That level is PTAT and
* nearly the same at every process, so the threshold is taken on vg itself
* and the supply never enters it. ref is a copy of the core current in
* rppd, a fixed multiple of dVbe.
XMr1  ref  sc   xr1  vdda sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; seven in series, 1/70 of Mr, 0.4 mV sigma for the stack
XMr2  xr1  sc   xr2  vdda sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr3  xr2  sc   xr3  vdda sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr4  xr3  sc   xr4  vdda sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr5  xr4  sc   xr5  vdda sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr6  xr5  sc   xr6  vdda sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr7  xr6  sc   vdda vdda sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRr0  ref  rr0  vss  rppd w=0.5u l=385u b=0  ; 2.4 MOhm in 12 segments, ref = 5.1 dVbe, ready midway between drop-out and 3.0 V at ss, 125 C
XRr1  rr0  rr1  vss  rppd w=0.5u l=385u b=0
XRr2  rr1  rr2  vss  rppd w=0.5u l=385u b=0
XRr3  rr2  rr3  vss  rppd w=0.5u l=385u b=0
XRr4  rr3  rr4  vss  rppd w=0.5u l=385u b=0
XRr5  rr4  rr5  vss  rppd w=0.5u l=385u b=0
XRr6  rr5  rr6  vss  rppd w=0.5u l=385u b=0
XRr7  rr6  rr7  vss  rppd w=0.5u l=385u b=0
XRr8  rr7  rr8  vss  rppd w=0.5u l=385u b=0
XRr9  rr8  rr9  vss  rppd w=0.5u l=385u b=0
XRr10 rr9  rr10 vss  rppd w=0.5u l=385u b=0
XRr11 rr10 vss  vss  rppd w=0.5u l=385u b=0

* ---------------------------------------------------------------------------
* vg against ref
* ---------------------------------------------------------------------------

* vg drives gates only, because current taken from it unbalances the
* mirror. The pair sits in the vdda well: with the wells on the tail, the
* tail had to charge them from a few nA at turn-on and sense stayed low
* for 20 us.
XMt1 tail sc    xt1  vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; four in series, 1/266 of Mr, off with a dead core
XMt2 xt1  sc    xt2  vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMt3 xt2  sc    xt3  vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMt4 xt3  sc    vdda vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMa  mir  ref   tail vdda sg13_hv_pmos w=2u   l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 mV sigma
XMb  sense vg   tail vdda sg13_hv_pmos w=4u   l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2:1, so equal inputs read not good
XMm1 mir  mir   vss  vss  sg13_hv_nmos w=2u   l=4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2.5 mV sigma, the largest offset term
XMm2 sense mir  vss  vss  sg13_hv_nmos w=2u   l=4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ok output
XMq1 ok   sc    xq1  vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; four in series, 1/266 of Mr, so ok cannot rise without core current
XMq2 xq1  sc    xq2  vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMq3 xq2  sc    xq3  vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMq4 xq3  sc    vdda vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMg  ok   sense vss  vss  sg13_hv_nmos w=2u   l=4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XMm2, sinks the whole tail current once sense is high
XMe  ok   en_hb vss  vss  sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; not good while disabled
XMf  ok   dead  vss  vss  sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; nor while the core is dead
XCk  ok   vss   cap_cmim w=4u l=4u  ; about 25 fF, ok rests low while nothing conducts

* ---------------------------------------------------------------------------
* Live-core sense
* ---------------------------------------------------------------------------

* dead is pulled up by an eighth of the stack current, so the pull-up
* needs no bias of its own and vanishes with the supply.
XMw2 dead  u1    w2   vdda sg13_hv_pmos w=0.3u l=10u  ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; five in series, 1:8
XMw3 w2    u1    w3   vdda sg13_hv_pmos w=0.3u l=10u  ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMw4 w3    u1    w4   vdda sg13_hv_pmos w=0.3u l=10u  ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMw5 w4    u1    w5   vdda sg13_hv_pmos w=0.3u l=10u  ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMw6 w5    u1    vdda vdda sg13_hv_pmos w=0.3u l=10u  ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMw7 dead  en_h  vdda vdda sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dead while disabled, so the kick starts at en
XCd  vdda dead  cap_cmim w=8u l=8u  ; about 100 fF, dead follows a ramp unless the core copy pulls it down

* ---------------------------------------------------------------------------
* Kick while dead and enabled
* ---------------------------------------------------------------------------

* The pull-down takes dead as its gate, so the kick fades as the core copy
* pulls dead down. A logic edge there ended the kick within one time step
* while Q1 was near saturation, where the simulator stalls.
XMp1 vg    dead  xp1  vss  sg13_hv_nmos w=0.3u l=10u  ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; two in series, about 5 uA, near the core current at every corner
XMp2 xp1   dead  xp2  vss  sg13_hv_nmos w=0.3u l=10u  ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMp3 xp2   en_h  vss  vss  sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; enable

* ---------------------------------------------------------------------------
* ready, live core and supply above threshold
* ---------------------------------------------------------------------------

* rb falls slowly and rises fast. On a 1 us ramp sc lags vdda for about
* 0.5 us and both alive and ok read true on a dead core, so ready must
* see them hold for a few microseconds.

XMl1 alive dead  vdda vdda sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2 alive dead  vss  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn1 rb    alive vdda vdda sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2 rb    en_h  vdda vdda sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn3 rb    ok    vdda vdda sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn4 rb    ok    xn4  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn5 xn4   alive xn5  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn6 xn5   en_h  xn6  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn7 xn6   en_h  xn7  vss  sg13_hv_nmos w=0.3u l=10u  ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; slow fall of rb, three in series
XMn8 xn7   en_h  xn8  vss  sg13_hv_nmos w=0.3u l=10u  ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMn9 xn8   en_h  vss  vss  sg13_hv_nmos w=0.3u l=10u  ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XCr  vdda  rb    cap_cmim w=25u l=25u                                                      ; about 1 pF to vdda, so rb follows a ramp and ready rises about 2 us after a steady live core
XMi1 ready rb    vdda vdda sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2 ready rb    vss  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cw1 dead  vss 10f  ; wire, est.
Cw3 ok    vss 10f  ; wire, est.
Cw4 ready vss 20f  ; wire, est.
Cw5 ref   vss 20f  ; wire, est.
Cw6 sense vss 5f   ; wire, est.


* Local wire, 2 fF on every other internal node. Nodes between series
* devices are otherwise under a femtofarad and stall the whole-IP transient.
Cl_nd nd vss 2f
Cl_xs1 xs1 vss 2f
Cl_u1 u1 vss 2f
Cl_u2 u2 vss 2f
Cl_xr1 xr1 vss 2f
Cl_xr2 xr2 vss 2f
Cl_xr3 xr3 vss 2f
Cl_xr4 xr4 vss 2f
Cl_xr5 xr5 vss 2f
Cl_xr6 xr6 vss 2f
Cl_tail tail vss 2f
Cl_xt1 xt1 vss 2f
Cl_xt2 xt2 vss 2f
Cl_xt3 xt3 vss 2f
Cl_mir mir vss 2f
Cl_xq1 xq1 vss 2f
Cl_xq2 xq2 vss 2f
Cl_xq3 xq3 vss 2f
Cl_w2 w2 vss 2f
Cl_w3 w3 vss 2f
Cl_w4 w4 vss 2f
Cl_w5 w5 vss 2f
Cl_xp1 xp1 vss 2f
Cl_xp2 xp2 vss 2f
Cl_alive alive vss 2f
Cl_rb rb vss 2f
Cl_xn4 xn4 vss 2f
Cl_xn5 xn5 vss 2f
Cl_xn6 xn6 vss 2f
Cl_xn7 xn7 vss 2f
Cl_xn8 xn8 vss 2f

.ends startup
