model_core: Brokaw core on the boot pair, straight and crossed, -40 27 125 C
* ---------------------------------------------------------------------------
* model_core.sp  core ΔVbe, nf and current gain for the model
* ---------------------------------------------------------------------------

* Run by scripts/model_bench.py, which puts the corner's header and
* netlist in front. The blocks are wired as in core_loop.sp, with the loop
* closed and the swap driven from sources.

* ---------------------------------------------------------------------------
* Supply and control lines
* ---------------------------------------------------------------------------

Vsup   supply 0     {vdd}
Rsup   supply vdda  10
Cdec   vdda   0     10p
Ren    vdda   en_h  10k
Renb   en_hb  0     10k
Rhi    vdda   hi    10k
Rlo    lo     0     10k
Vswap  swap   0     0
Vswapb swapb  0     {vdd}

* ---------------------------------------------------------------------------
* Circuit under test, boot pair on the S bus
* ---------------------------------------------------------------------------

XOUT  vdda 0 sc vg vpt output
Xst   vdda 0 en_h en_hb sc vg ready startup
Xcore vdda 0 en_h en_hb cl cr vg vb vb core
Xsw   vdda 0 sl sr cl_s cr_s swap swapb swap
Xbank vdda 0 sc vg sl sr tail_a tail_b xa xb ya yb
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi hi lo
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ bank

* collector currents, between the swap and the cascodes
Vic1  cl_s cl 0
Vic2  cr_s cr 0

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
Cadc  vpt    0 0.2p  ; buffer input, est.

* The operating point can settle on the dead state at slow_cold, so it
* starts from the live levels, as in core_loop.sp. At slow_cold and 27 C
* it also found a state with the start-up half on (ready low, 0.37 V on
* dead) and 6% of extra core current, so the start-up starts released.
.nodeset v(sc)=2.0 v(vg)=0.9 v(cl)=0.9 v(vb)=0.8 v(xcore.live)=2.0 v(xcore.hold)=0
.nodeset v(ready)={vdd} v(xst.dead)=0

.csparam vdd_level={vdd}

.control
set num_threads=1
foreach celsius -40 27 125
  option temp=$celsius
  echo "section $celsius"

  * straight
  alter vswap dc = 0
  alter vswapb dc = $&vdd_level
  op
  let dvbe_straight_v = v(xcore.e2) - v(xcore.ve)
  let ic1_straight_a = i(vic1)
  let ic2_straight_a = i(vic2)
  let sc_v = v(sc)
  let ready_straight_v = v(ready)
  print dvbe_straight_v ic1_straight_a ic2_straight_a sc_v ready_straight_v

  * crossed
  alter vswap dc = $&vdd_level
  alter vswapb dc = 0
  op
  let dvbe_crossed_v = v(xcore.e2) - v(xcore.ve)
  let ic1_crossed_a = i(vic1)
  let ic2_crossed_a = i(vic2)
  let ready_crossed_v = v(ready)
  print dvbe_crossed_v ic1_crossed_a ic2_crossed_a ready_crossed_v
end
.endc

.end
