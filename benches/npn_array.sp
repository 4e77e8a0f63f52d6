tutsen core dVbe with npn13G2 unit arrays, one mismatch seed
* ---------------------------------------------------------------------------
* npn_array.sp  dVbe and vout of a core variant
* ---------------------------------------------------------------------------

* Run by make npn-arrays, which writes header.spice (kit sections, seed,
* temperature, vdd and the variant's core netlist) into each run folder.
.include header.spice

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
* Core on the boot pair, output and buffer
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
save v(vout) v(xcore.e2) v(xcore.ve)
tran 1n $&settle_s 0 20n

* averages over the last 5 us, drift against the 5 us before
let t_end = settle_s
let t_mid = settle_s - 5u
let t_early = settle_s - 10u
let vr1 = v(xcore.e2) - v(xcore.ve)
meas tran dvbe_late  avg vr1     from=$&t_mid   to=$&t_end
meas tran dvbe_early avg vr1     from=$&t_early to=$&t_mid
meas tran vout_late  avg v(vout) from=$&t_mid   to=$&t_end

let dvbe_mv = 1e3 * dvbe_late
let dvbe_drift_uv = 1e6 * (dvbe_late - dvbe_early)
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_drift_uv = $&dvbe_drift_uv"
echo "vout_v = $&vout_late"
.endc

.end
