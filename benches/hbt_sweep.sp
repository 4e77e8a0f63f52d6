tutsen core and output over temperature and HBT section
* ---------------------------------------------------------------------------
* hbt_sweep.sp  dVbe, Ic2/Ie2 and vout over HBT sections
* ---------------------------------------------------------------------------

* Run by make hbt-sweep, which writes header.spice (kit sections,
* temperature, vdd) into each point's run folder.
.include header.spice

.include ../cells/core.spice
.include ../cells/startup.spice
.include ../cells/bank.spice
.include ../cells/swap.spice
.include ../cells/output.spice
.include ../cells/buffer.spice

* ---------------------------------------------------------------------------
* Supply and enable, 1 us ramp with en following
* ---------------------------------------------------------------------------

.param ramp_s=1u settle_s=60u

Vsup  supply 0 pwl(0 0 {ramp_s} {vdd})
Rsup  supply vdda  10
Cdec  vdda   0     10p
Ven   ensrc  0     pwl(0 0 {ramp_s} {vdd})
Ren   ensrc  en_h  10k
Renb  en_hb  0     10k
Rhi   vdda   hi    10k
Rlo   lo     0     10k

* ---------------------------------------------------------------------------
* Core, start-up, boot pair, output and buffer
* ---------------------------------------------------------------------------

Xst   vdda 0 en_h en_hb sc vg ready startup
Xcore vdda 0 en_h en_hb cl cr vg vb vb core
Xsw   vdda 0 sl sr cl cr lo hi swap
Xbank vdda 0 sc vg sl sr tail_a tail_b xa xb ya yb
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi hi lo
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ bank
XOUT  vdda 0 sc vg vpt output
XBUF  vdda 0 sc en_h en_hb vpt vout vout buffer

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

Cta   tail_a 0 0.2p  ; comparator input, est.
Ctb   tail_b 0 0.2p
Cxa   xa     0 0.1p
Cxb   xb     0 0.1p
Cya   ya     0 0.1p
Cyb   yb     0 0.1p
Crdy  ready  0 20f   ; level_down input, est.
Cvpt  vpt    0 60f   ; wire, est.
Cadc  vout   0 2p

.csparam settle_s={settle_s}

.control
set num_threads=1
save v(vout) v(vpt) v(xcore.e2) v(xcore.ve) @q.xcore.xq1.qnpn13g2[ic]
+ @q.xcore.xq2a.qnpn13g2[ic] @q.xcore.xq2b.qnpn13g2[ic] @q.xcore.xq2c.qnpn13g2[ic]
+ @q.xcore.xq2d.qnpn13g2[ic] @q.xcore.xq2e.qnpn13g2[ic] @q.xcore.xq2f.qnpn13g2[ic]
+ @q.xcore.xq2g.qnpn13g2[ic] @q.xcore.xq2h.qnpn13g2[ic]
+ @q.xcore.xq2a.qnpn13g2[ie] @q.xcore.xq2b.qnpn13g2[ie] @q.xcore.xq2c.qnpn13g2[ie]
+ @q.xcore.xq2d.qnpn13g2[ie] @q.xcore.xq2e.qnpn13g2[ie] @q.xcore.xq2f.qnpn13g2[ie]
+ @q.xcore.xq2g.qnpn13g2[ie] @q.xcore.xq2h.qnpn13g2[ie]
tran 1n $&settle_s 0 20n

* averages over the last 5 us, drift against the 5 us before
let t_end = settle_s
let t_mid = settle_s - 5u
let t_early = settle_s - 10u
let vr1 = v(xcore.e2) - v(xcore.ve)
let ic2 = @q.xcore.xq2a.qnpn13g2[ic] + @q.xcore.xq2b.qnpn13g2[ic] + @q.xcore.xq2c.qnpn13g2[ic]
+ + @q.xcore.xq2d.qnpn13g2[ic] + @q.xcore.xq2e.qnpn13g2[ic] + @q.xcore.xq2f.qnpn13g2[ic]
+ + @q.xcore.xq2g.qnpn13g2[ic] + @q.xcore.xq2h.qnpn13g2[ic]
let ie2 = @q.xcore.xq2a.qnpn13g2[ie] + @q.xcore.xq2b.qnpn13g2[ie] + @q.xcore.xq2c.qnpn13g2[ie]
+ + @q.xcore.xq2d.qnpn13g2[ie] + @q.xcore.xq2e.qnpn13g2[ie] + @q.xcore.xq2f.qnpn13g2[ie]
+ + @q.xcore.xq2g.qnpn13g2[ie] + @q.xcore.xq2h.qnpn13g2[ie]
meas tran dvbe_late  avg vr1    from=$&t_mid   to=$&t_end
meas tran dvbe_early avg vr1    from=$&t_early to=$&t_mid
meas tran vout_late  avg v(vout) from=$&t_mid  to=$&t_end
meas tran vout_early avg v(vout) from=$&t_early to=$&t_mid
meas tran vpt_late   avg v(vpt)  from=$&t_mid  to=$&t_end
meas tran ic1_late   avg @q.xcore.xq1.qnpn13g2[ic] from=$&t_mid to=$&t_end
meas tran ic2_late   avg ic2    from=$&t_mid   to=$&t_end
meas tran ie2_late   avg ie2    from=$&t_mid   to=$&t_end

let dvbe_mv = 1e3 * dvbe_late
let dvbe_drift_uv = 1e6 * (dvbe_late - dvbe_early)
let vout_drift_uv = 1e6 * (vout_late - vout_early)
let ic1_ua = 1e6 * ic1_late
let ic2_ua = 1e6 * ic2_late
let ie2_ua = 1e6 * ie2_late
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_drift_uv = $&dvbe_drift_uv"
echo "vout_v = $&vout_late"
echo "vout_drift_uv = $&vout_drift_uv"
echo "vpt_v = $&vpt_late"
echo "ic1_ua = $&ic1_ua"
echo "ic2_ua = $&ic2_ua"
echo "ie2_ua = $&ie2_ua"
.endc

.end
