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
XMs3 dead nd    vss  vss  sg13_hv_nmos w=4u   l=4u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2:1, twice the pull-up at vdda max
XMs4 ok   nd    vss  vss  sg13_hv_nmos w=2u   l=4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1 against the stack's 1:3

* ---------------------------------------------------------------------------
* Supply threshold stack
* ---------------------------------------------------------------------------

* The stack copies the core's own path, Mr and one pair device, and adds
* I*R. ok rises when the stack carries three times the core copy, at
* vdda = Vsg(Mr) + Vsg(pair) + 6.5 dVbe. That follows the core's drop-out
* over the corners, which is highest at fast_hot where I is largest.
* Below the threshold a starved core still gives about as much copy
* current as the stack, three times what the ok pull-up can take.
XMu1 u1   u1    vdda vdda sg13_hv_pmos w=0.5u  l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; Mr density at 0.18 uA
XMu2 u2   u2    u1   u1   sg13_hv_pmos w=0.7u  l=10u ng=1 as=0.24p ad=0.24p ps=2.08u pd=2.08u ; pair density, own well
XRu0 u2   ru0   vss rppd w=0.5u l=385u b=0  ; 2.0 MOhm in ten segments, I*R = 6.5 dVbe
XRu1 ru0  ru1   vss rppd w=0.5u l=385u b=0
XRu2 ru1  ru2   vss rppd w=0.5u l=385u b=0
XRu3 ru2  ru3   vss rppd w=0.5u l=385u b=0
XRu4 ru3  ru4   vss rppd w=0.5u l=385u b=0
XRu5 ru4  ru5   vss rppd w=0.5u l=385u b=0
XRu6 ru5  ru6   vss rppd w=0.5u l=385u b=0
XRu7 ru6  ru7   vss rppd w=0.5u l=385u b=0
XRu8 ru7  ru8   vss rppd w=0.5u l=385u b=0
XRu9 ru8  ru9   vss rppd w=0.5u l=385u b=0
XMu3 ru9  en_h  vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; stack off while disabled, under 1 mV drop

* ok pull-up, a third of the stack current
XMv1 ok   u1    v1   vdda sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; three XMu1 in series, 1:3
XMv2 v1   u1    v2   vdda sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMv3 v2   u1    vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* At low supply every current here is a few nA and the comparisons mean
* nothing, so ok rests low on its own capacitor.
XCo  ok   vss   cap_cmim w=8u l=8u  ; about 100 fF
XMo1 ok   en_hb vss  vss  sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; supply not yet good while disabled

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


* Local wire, 2 fF on every other internal node. Nodes between series
* devices are otherwise under a femtofarad and stall the whole-IP transient.
Cl_nd nd vss 2f
Cl_xs1 xs1 vss 2f
Cl_u1 u1 vss 2f
Cl_u2 u2 vss 2f
Cl_v1 v1 vss 2f
Cl_v2 v2 vss 2f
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
