tutsen Brokaw loop gain
* ---------------------------------------------------------------------------
* core_loop.sp  Brokaw loop gain and phase margin
* ---------------------------------------------------------------------------

.include cells/core.spice
.include cells/startup.spice
.include cells/bank.spice
.include cells/swap.spice
.include cells/output.spice

* ---------------------------------------------------------------------------
* Supply and control lines
* ---------------------------------------------------------------------------

Vsup  supply 0     {vdd}
Rsup  supply vdda  10
Cdec  vdda   0     10p
Ren   vdda   en_h  10k
Renb  en_hb  0     10k
Rhi   vdda   hi    10k
Rlo   lo     0     10k

* ---------------------------------------------------------------------------
* Circuit under test, boot pair on the S bus
* ---------------------------------------------------------------------------

XOUT  vdda 0 sc vg vpt output
Xst   vdda 0 en_h en_hb sc vg ready startup
Xcore vdda 0 en_h en_hb cl cr vg vb vamp core
Xsw   vdda 0 sl sr cl cr lo hi swap
Xbank vdda 0 sc vg sl sr tail_a tail_b xa xb ya yb
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi hi lo
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ bank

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

* The operating point can settle on the dead state at slow_cold, or with
* the core's start-up hold still on, so it starts from the live levels.
.nodeset v(sc)=2.0 v(vg)=0.9 v(cl)=0.9 v(vb)=0.8 v(xcore.live)=2.0 v(xcore.hold)=0

* ---------------------------------------------------------------------------
* Loop break and injection into the bases
* ---------------------------------------------------------------------------

* The level above joins vamp and vb. Rbrk stands for that join at DC, and
* its AC value opens the loop below.
Rbrk  vamp vb  1m

Vinj  inj 0   dc 0 ac 1
Rinj  inj inj2 1k
Cinj  inj2 vb  1u

.control
set num_threads=1
save v(vb) v(vamp) i(vinj) v(sc) v(vg)

* operating point
op
let sc_v = v(sc)
let vg_v = v(vg)
let vb_v = v(vb)
echo "sc_v = $&sc_v"
echo "vg_v = $&vg_v"
echo "vb_v = $&vb_v"

* Two runs with the break at Rbrk, open and at 1 MOhm, give the two-port of
* the loop. Middlebrook's voltage and current ratios then give the exact
* return ratio without the loading error of a plain break at a high
* impedance node.
alter @rbrk[ac]=1e15
ac dec 40 1 1e9
let vx1 = v(vb)
let vr1 = v(vamp)
let ix1 = -i(vinj)

alter @rbrk[ac]=1e6
ac dec 40 1 1e9
let vx2 = v(vb)
let vr2 = v(vamp)
let ix2 = -i(vinj)

let rk  = 1e6
let z11 = ac1.vx1 / ac1.ix1
let z21 = ac1.vr1 / ac1.ix1
let ir  = (vx2 - vr2) / rk
let ixp = ix2 - ir
let z12 = (vx2 - z11 * ixp) / ir
let z22 = (vr2 - z21 * ixp) / ir
let tv  = -(z21 - z22) / (z11 - z12)
let ti  = (z11 - z21) / (z22 - z12)
let tl  = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)

meas ac ugf_hz when tdb=0 fall=last
meas ac ph_ugf find tph at=ugf_hz
meas ac dc_gain_db find tdb at=1
let pm = 180 + ph_ugf
echo "pm_deg = $&pm"
.endc

.end
