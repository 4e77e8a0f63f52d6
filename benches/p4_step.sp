tutsen P4 select step on the running core
* ---------------------------------------------------------------------------
* p4_step.sp  vg disturbance when pairs 0 and 1 move to the tails
* ---------------------------------------------------------------------------

.param t_switch=40e-6
.param t_back=48e-6
.param t_edge=20e-9
.csparam t_switch=t_switch
.csparam t_back=t_back

.include cells/core.spice
.include cells/startup.spice
.include cells/bank.spice
.include cells/swap.spice
.include cells/output.spice

* ---------------------------------------------------------------------------
* Supply and static control lines
* ---------------------------------------------------------------------------

Vsup  supply 0 pwl(0 0 1u {vdd})
Rsup  supply vdda  10
Cdec  vdda   0     10p
Ren   vdda   en_h  10k
Renb  en_hb  0     10k
Rhi   vdda   hi    10k
Rlo   lo     0     10k

* ---------------------------------------------------------------------------
* P4 select lines, 10 kOhm source and 20 ns edges
* ---------------------------------------------------------------------------

Vsel  sel  0 pwl(0 0 {t_switch} 0 {t_switch+t_edge} {vdd} {t_back} {vdd} {t_back+t_edge} 0)
Vselb selb 0 pwl(0 0 1u {vdd} {t_switch} {vdd} {t_switch+t_edge} 0 {t_back} 0 {t_back+t_edge} {vdd})
Ra0   sel  a0  10k
Ra0b  selb a0b 10k
Rb1   sel  b1  10k
Rb1b  selb b1b 10k
Ca0   a0   0 20f  ; wire, est.
Ca0b  a0b  0 20f
Cb1   b1   0 20f
Cb1b  b1b  0 20f

* ---------------------------------------------------------------------------
* Circuit under test, boot pair on the S bus
* ---------------------------------------------------------------------------

XOUT  vdda 0 sc vg vpt output
Xst   vdda 0 en_h en_hb sc vg ready startup
Xcore vdda 0 en_h en_hb cl cr vg vb vb core
Xsw   vdda 0 sl sr cl cr lo hi swap
Xbank vdda 0 sc vg sl sr tail_a tail_b xa xb ya yb
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi hi lo
+ a0 a0b lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi b1 b1b lo hi lo hi lo hi lo hi lo hi lo hi
+ bank

* ---------------------------------------------------------------------------
* Comparator stand-in, 2I tails on sc and diode loads
* ---------------------------------------------------------------------------

* The tails are switched with the selection, as the comparator's enable
* would. A live tail with no pair on it rises to vdda and forward-biases
* the parked pairs' tail switch junctions into their wells.
XMta  ta     sc   vdda vdda sg13_hv_pmos w=8u l=4u   ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; 2I, as Mr
XMtb  tb     sc   vdda vdda sg13_hv_pmos w=8u l=4u   ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMea  tail_a selb ta   vdda sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; tail enable
XMeb  tail_b selb tb   vdda sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMla  xa xa 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlb  xb xb 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlc  ya ya 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMld  yb yb 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Crdy  ready 0 20f  ; level_down input, est.

* ---------------------------------------------------------------------------
* R2 replica for the current scale
* ---------------------------------------------------------------------------

* One Rout/R1 segment on its own 0.1 V source gives the segment's value at
* the corner. R1 is two segments, so Ic1 + Ic2 = 2 V(R1)/R1 = V(R1)/Rseg
* (the cascode bias current also flows in R2, so R2 is not used).
Vref  rref 0 0.1
XRref rref 0 0 rppd w=10u l=258u b=0

.control
set num_threads=1
save v(vg) v(xcore.ve) v(xcore.e2) i(vref)
tran 1n 56u 0 20n

let rseg = -0.1 / i(vref)
let icore = (v(xcore.e2) - v(xcore.ve)) / rseg
let tb0 = t_switch - 5e-6
let ta0 = t_switch + 3.5e-6
let ta1 = t_switch + 4e-6
let tend = t_back + 8e-6
meas tran vg_before avg v(vg) from=$&tb0 to=$&t_switch
meas tran i_before  avg icore from=$&tb0 to=$&t_switch
meas tran i_after   avg icore from=$&ta0 to=$&ta1
meas tran vg_max    max v(vg) from=$&t_switch to=$&tend
meas tran vg_min    min v(vg) from=$&t_switch to=$&tend

let up = vg_max - vg_before
let down = vg_before - vg_min
let step = up
if down > up
  let step = down
end
let step_mv = step * 1e3
let before_ua = i_before * 1e6
let after_ua = i_after * 1e6
let shift_pct = (i_after - i_before) / i_before * 100
echo "vg_step_mv = $&step_mv"
echo "icore_before_ua = $&before_ua"
echo "icore_after_ua = $&after_ua"
echo "icore_shift_pct = $&shift_pct"
.endc

.end
