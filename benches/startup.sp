tutsen core start-up on a supply ramp
* ---------------------------------------------------------------------------
* startup.sp  Core start-up on a vdda ramp
* ---------------------------------------------------------------------------

.param ramp_s=1e-6
.param settle_s=30e-6
.csparam ramp_s=ramp_s
.csparam settle_s=settle_s
.csparam vdd_final=vdd

.include cells/core.spice
.include cells/startup.spice
.include cells/bank.spice
.include cells/swap.spice

* ---------------------------------------------------------------------------
* Supply and enable
* ---------------------------------------------------------------------------

Vsup  supply 0 pwl(0 0 {ramp_s} {vdd})
Rsup  supply vdda  10
Cdec  vdda   0     10p
Rsen  vdda   vstart 1k                 ; sense for the start-up current
Ren   vdda   en_h  10k
Renb  en_hb  0     10k
Rhi   vdda   hi    10k
Rlo   lo     0     10k

* ---------------------------------------------------------------------------
* Circuit under test
* ---------------------------------------------------------------------------

XMr   sc sc vdda vdda sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; Mr stand-in
Xst   vstart 0 en_h en_hb sc vg ready startup
Xcore vdda 0 en_h en_hb cl cr vg vb core
Xsw   vdda 0 sl sr cl cr lo hi swap
Xbank vdda sc vg sl sr tail_a tail_b xa xb ya yb
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi hi lo
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ bank

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

Cta   tail_a 0 0.2p                    ; comparator input, est.
Ctb   tail_b 0 0.2p
Cxa   xa     0 0.1p
Cxb   xb     0 0.1p
Cya   ya     0 0.1p
Cyb   yb     0 0.1p
Crdy  ready  0 20f                     ; level_down input, est.

.control
set num_threads=1
let tstop = ramp_s + settle_s
let tmax = ramp_s / 200
if tmax > 2e-6
  let tmax = 2e-6
end
save v(vdda) v(vstart) v(ready) v(sc) v(vg) v(vb) v(cl) v(cr)
+ v(xcore.c1) v(xcore.c2) v(xcore.ve) v(xcore.e2) v(xcore.vcas)
tran 1n $&tstop 0 $&tmax

let vce1 = v(xcore.c1) - v(xcore.ve)
let vce2 = v(xcore.c2) - v(xcore.e2)
let vr1  = v(xcore.e2) - v(xcore.ve)
let vdsc = v(cr) - v(xcore.c2)
let vsdr = v(vdda) - v(sc)
let vsdp = v(sc) - v(vg)
let ist  = (v(vdda) - v(vstart)) / 1k
let tend = tstop
let twin = tstop - 5e-6
meas tran vce1_max max vce1
meas tran vce2_max max vce2
meas tran vr1_mean avg vr1 from=$&twin to=$&tend
meas tran ist_mean avg ist from=$&twin to=$&tend

* ready, referred to the end of the ramp
let vhalf = vdd_final / 2
meas tran t_ready when v(ready)=$&vhalf rise=1
meas tran vdda_ready find v(vdda) when v(ready)=$&vhalf rise=1

* ideal PTAT voltage with the model's emission coefficient
let tc = $temp
let nf = 1.018 * (1 + 1.5e-4 * (tc - 27))
let vptat = nf * 1.380649e-23 * (tc + 273.15) / 1.602176634e-19 * ln(8)

let vce_max = vce1_max
if vce2_max > vce1_max
  let vce_max = vce2_max
end
let ratio = vr1_mean / vptat
let delay = (t_ready - ramp_s) * 1e6
let iuA = ist_mean * 1e6
echo "ptat_ratio = $&ratio"
echo "vce_max_v = $&vce_max"
echo "ready_delay_us = $&delay"
echo "ready_vdda_v = $&vdda_ready"
echo "istartup_ua = $&iuA"

* levels at the end of the run
meas tran sc_v   find v(sc)   at=$&tend
meas tran vg_v   find v(vg)   at=$&tend
meas tran vb_v   find v(vb)   at=$&tend
meas tran vcas_v find v(xcore.vcas) at=$&tend
meas tran vds_c2 find vdsc at=$&tend
meas tran vce_q2 find vce2 at=$&tend
meas tran vsd_mr find vsdr at=$&tend
meas tran vsd_d2 find vsdp at=$&tend
echo "sc_v = $&sc_v"
echo "vg_v = $&vg_v"
echo "vb_v = $&vb_v"
echo "vcas_v = $&vcas_v"
echo "vsd_mr_v = $&vsd_mr"
echo "vsd_pair_v = $&vsd_d2"
echo "vds_cascode_v = $&vds_c2"
echo "vce_q2_v = $&vce_q2"
.endc

.end
