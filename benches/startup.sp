tutsen core start-up on a supply ramp
* ---------------------------------------------------------------------------
* startup.sp  Core start-up on a vdda ramp
* ---------------------------------------------------------------------------

.param ramp_s=1e-6
.param settle_s=30e-6
.param t_off={ramp_s+settle_s}
.csparam ramp_s=ramp_s
.csparam settle_s=settle_s

.include cells/core.spice
.include cells/startup.spice
.include cells/bank.spice
.include cells/swap.spice
.include cells/output.spice

* ---------------------------------------------------------------------------
* Supply and enable
* ---------------------------------------------------------------------------

Vsup  supply 0 pwl(0 0 {ramp_s} {vdd})
Rsup  supply vdda  10
Cdec  vdda   0     10p
Rsen  vdda   vstart 1k                 ; sense for the start-up current
Ven   ensrc  0     pwl(0 0 {ramp_s} {vdd} {t_off} {vdd} {t_off+20n} 0)
Venb  enbsrc 0     pwl(0 0 {t_off} 0 {t_off+20n} {vdd})
Ren   ensrc  en_h  10k                 ; en follows vdda, then disables
Renb  enbsrc en_hb 10k
Rhi   vdda   hi    10k
Rlo   lo     0     10k

* ---------------------------------------------------------------------------
* Circuit under test
* ---------------------------------------------------------------------------

XOUT  vdda 0 sc vg vpt output
Xst   vstart 0 en_h en_hb sc vg ready startup
Xcore vdda 0 en_h en_hb cl cr vg vb vb core
Xsw   vdda 0 sl sr cl cr lo hi swap
Xbank vdda 0 sc vg sl sr tail_a tail_b xa xb ya yb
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
let tend = ramp_s + settle_s
let tstop = tend + 10e-6
let tmax = ramp_s / 200
if tmax < 20e-9
  let tmax = 20e-9
end
* Keep the step at 100 ns or less on the slow ramp, because the npn13G2
* model stops with "timestep too small" near 0.7 V of supply with 0.5 us.
if tmax > 100e-9
  let tmax = 100e-9
end
save v(vdda) v(vstart) v(ready) v(sc) v(vg) v(vb) v(cl) v(cr)
+ v(xcore.c1) v(xcore.c2) v(xcore.ve) v(xcore.e2) v(xcore.vcas) v(xst.ok) v(xst.dead) v(xst.ref)
tran 1n $&tstop 0 $&tmax

let vce1 = v(xcore.c1) - v(xcore.ve)
let vce2 = v(xcore.c2) - v(xcore.e2)
let vr1  = v(xcore.e2) - v(xcore.ve)
let vdsc = v(cr) - v(xcore.c2)
let vsdr = v(vdda) - v(sc)
let vsdp = v(sc) - v(vg)
let ist  = (v(vdda) - v(vstart)) / 1k
let twin = tend - 5e-6
meas tran vce1_max max vce1
meas tran vce2_max max vce2
meas tran vr1_mean avg vr1 from=$&twin to=$&tend
meas tran ist_mean avg ist from=$&twin to=$&tend
meas tran ve_mean  avg v(xcore.ve) from=$&twin to=$&tend

* supply at which the core current first comes within 0.2% of its final value
let ve_low = 0.998 * ve_mean
meas tran t_reg when v(xcore.ve)=$&ve_low rise=1
meas tran vdda_reg find v(vdda) at=$&t_reg

* ready, referred to the end of the ramp
* ready counts as high above half the present supply plus 0.1 V, because a
* rise at low supply never reaches half of the final one.
let ready_high = v(ready) - 0.5 * v(vdda) - 0.1
meas tran t_ready when ready_high=0 rise=1
meas tran vdda_ready find v(vdda) at=$&t_ready

* vg at both points, since the start-up's threshold is taken on vg
meas tran vg_ready find v(vg) at=$&t_ready
meas tran vg_reg   find v(vg) at=$&t_reg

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
echo "regulate_vdda_v = $&vdda_reg"
let ready_margin = vdda_ready - vdda_reg
echo "ready_margin_v = $&ready_margin"
echo "ready_vg_v = $&vg_ready"
echo "regulate_vg_v = $&vg_reg"
echo "istartup_ua = $&iuA"

* levels at the end of the run
meas tran sc_v   find v(sc)   at=$&tend
meas tran vg_v   find v(vg)   at=$&tend
meas tran vb_v   find v(vb)   at=$&tend
meas tran vcas_v find v(xcore.vcas) at=$&tend
meas tran vds_c2 find vdsc at=$&tend
meas tran vce_q2 find vce2 at=$&tend
meas tran ref_v  find v(xst.ref) at=$&tend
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
echo "ref_v = $&ref_v"

* core current left 10 us after disable
meas tran ve_off find v(xcore.ve) at=$&tstop
let ve_off_mv = ve_off * 1e3
echo "ve_off_mv = $&ve_off_mv"
.endc

.end
