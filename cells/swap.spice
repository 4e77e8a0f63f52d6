* ---------------------------------------------------------------------------
* swap.spice  Mirror output swap, straight or crossed
* ---------------------------------------------------------------------------

.subckt swap vdda vss sl sr cl cr swap swapb

* ---------------------------------------------------------------------------
* Straight, swap low
* ---------------------------------------------------------------------------

XM1n sl swapb cl vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1/1 TG, under 10 mV at 4 uA
XM1p sl swap cl  vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2n sr swapb cr vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2p sr swap cr  vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Crossed, swap high
* ---------------------------------------------------------------------------

XM3n sl swap cr  vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3p sl swapb cr vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4n sr swap cl  vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4p sr swapb cl vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

Cw1 sl vss 10f ; wire, est.
Cw2 sr vss 10f ; wire, est.

.ends swap
