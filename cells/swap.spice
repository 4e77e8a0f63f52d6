* ---------------------------------------------------------------------------
* swap.spice  Mirror output swap, straight or crossed
* ---------------------------------------------------------------------------

.subckt swap vdda vss sl sr cl cr swap swapb

* ---------------------------------------------------------------------------
* Straight, swap low
* ---------------------------------------------------------------------------

XM1n sl cl swapb vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1/1 TG, under 10 mV at 4 uA
XM1p sl cl swap  vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2n sr cr swapb vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2p sr cr swap  vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Crossed, swap high
* ---------------------------------------------------------------------------

XM3n sl cr swap  vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3p sl cr swapb vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4n sr cl swap  vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4p sr cl swapb vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

Cw1 sl vss 10f ; wire, est.
Cw2 sr vss 10f ; wire, est.

.ends swap
