* ---------------------------------------------------------------------------
* startup.spice  Core start-up kick and supply-ready detector
* ---------------------------------------------------------------------------

.subckt startup vdda vss en_h en_hb sc vg ready

* ---------------------------------------------------------------------------
* Live-core sense
* ---------------------------------------------------------------------------

* alive has no static pull-down once the core runs, so the kick path draws
* nothing after start. It is held low while vdda is under the threshold,
* because sc lags a fast ramp and would read as a live core.
XMs1 alive sc    vdda vdda sg13_hv_pmos w=16u  l=4u  ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u ; twice the Mr density, beats XMa1 once the core conducts
XMa1 alive kick  xa1  vss  sg13_hv_nmos w=0.3u l=10u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; weak hold-down, about 5 uA
XMa2 xa1   kick  vss  vss  sg13_hv_nmos w=0.3u l=10u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMa3 alive en_hb vss  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cleared while disabled
XMa4 alive okb   vss  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cleared under the supply threshold

* ---------------------------------------------------------------------------
* Kick, NOR of alive and en_hb
* ---------------------------------------------------------------------------

XMk1 xk1  alive vdda vdda sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk2 kick en_hb xk1  vdda sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk3 kick alive vss  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk4 kick en_hb vss  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp  vg   kick  vss  vss  sg13_hv_nmos w=0.3u l=5u  ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; vg pull-down, current-limited by length

* ---------------------------------------------------------------------------
* Supply threshold
* ---------------------------------------------------------------------------

XMr1 nr   sc    vdda vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; reference, about 1/60 of the core current
XMr2 nr   nr    vss  vss  sg13_hv_nmos w=1u   l=4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq  ok   nr    vss  vss  sg13_hv_nmos w=1u   l=4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMu1 u1   u1    vdda vdda sg13_hv_pmos w=UW   l=UL  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two PMOS drops track the Mr and pair stack
XMu2 ok   ok    u1   u1   sg13_hv_pmos w=UW   l=UL  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMv1 okb  ok    vdda vdda sg13_hv_pmos w=0.3u l=4u  ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; weak, trips near the NMOS threshold
XMv2 okb  ok    vss  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* ready, AND of alive, ok and en_h
* ---------------------------------------------------------------------------

XMn1 rb   alive vdda vdda sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2 rb   ok    vdda vdda sg13_hv_pmos w=0.3u l=4u   ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; weak, trips near the NMOS threshold
XMn3 rb   en_h  vdda vdda sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn4 rb   alive xn4  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn5 xn4  ok    xn5  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn6 xn5  en_h  vss  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi1 ready rb   vdda vdda sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2 ready rb   vss  vss  sg13_hv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

Cw1 alive vss 10f  ; wire, est.
Cw2 kick  vss 10f  ; wire, est.
Cw3 ok    vss 10f  ; wire, est.
Cw4 ready vss 20f  ; wire, est.

.ends startup
