buffer_loop: buffer loop gain into 2 pF on the core's 2I, loop broken by an inductor
* ---------------------------------------------------------------------------
* buffer_loop.sp  buffer phase margin as a follower on the core
* ---------------------------------------------------------------------------

.include cells/core.spice
.include cells/startup.spice
.include cells/bank.spice
.include cells/swap.spice
.include cells/output.spice
.include cells/buffer.spice

* ---------------------------------------------------------------------------
* Supply and static control lines
* ---------------------------------------------------------------------------

Vsup  supply 0     {vdd}
Rsup  supply vdda  10
Cdec  vdda   0     10p
Ren   vdda   en_h  10k
Renb  en_hb  0     10k
Rhi   vdda   hi    10k
Rlo   lo     0     10k

* ---------------------------------------------------------------------------
* Core on its boot pair, 2I into the output block's Mr
* ---------------------------------------------------------------------------

XOUT  vdda 0 sc vg vpt output
Xst   vdda 0 en_h en_hb sc vg ready startup
Xcore vdda 0 en_h en_hb cl cr vg vb vb core
Xsw   vdda 0 sl sr cl cr lo hi swap
Xbank vdda 0 sc vg sl sr tail_a tail_b xa xb ya yb
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi hi lo
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ bank

* wire and idle comparator inputs, est.
Cwsc  sc     0 100f
Cwvg  vg     0 100f
Cwsl  sl     0 40f
Cwsr  sr     0 40f
Cwvpt vpt    0 60f
Cta   tail_a 0 0.2p
Ctb   tail_b 0 0.2p
Crdy  ready  0 20f

* The operating point can settle on the dead state at slow_cold, so it
* starts from the live levels, the follower's included. The first plain
* Newton pass from these levels failed at some corners and temperatures,
* and ngspice's transient fallback then left vfb on the 1 F capacitor near
* 0 V with vout near vdda, so the pass is skipped (noopiter) and gmin
* stepping starts at once.
.nodeset v(sc)=2.0 v(vg)=0.9 v(cl)=0.9 v(vb)=0.8 v(xcore.live)=2.0 v(xcore.hold)=0
.nodeset v(vpt)=0.7 v(vout)=0.7 v(vfb)=0.7 v(xbuf.d1)=1.1 v(xbuf.d2)=1.1 v(xbuf.tail)=1.5
.option noopiter

* ---------------------------------------------------------------------------
* Buffer as a follower, loop opened at vfb
* ---------------------------------------------------------------------------

XBUF vdda 0 sc en_h en_hb vpt vfb vout buffer
CADC vout 0 2p
LBRK vout vfb 1G
CINJ vfb  inj 1
VAC  inj  0 dc 0 ac 1

.control
set num_threads=1
save v(vout) v(vfb) v(vpt) v(sc) v(vg)
op
let core_2i_ua = 1e6 * @n.xout.xmr0.nsg13_hv_pmos[ids]
let tail_ua = 1e6 * @n.xbuf.xmt.nsg13_hv_pmos[ids]
let offset_mv = 1000*(v(vout) - v(vpt))
print core_2i_ua tail_ua offset_mv

ac dec 20 10 1g
let loop = -v(vout)/v(vfb)
let magnitude = db(loop)
let angle = 180*cph(loop)/pi
meas ac ugf_hz when magnitude=0
meas ac phase_at_ugf find angle when magnitude=0
let pm_deg = 180 + phase_at_ugf
meas ac dc_gain_db find magnitude at=10
print pm_deg
.endc
.end
