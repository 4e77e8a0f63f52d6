model_comparator: comparator decision threshold at the corner, load mirror nominal
* ---------------------------------------------------------------------------
* model_comparator.sp  comparator threshold for the model
* ---------------------------------------------------------------------------

* Run by scripts/model_bench.py, which puts the corner's header, netlist
* and the kit's standard cells in front. The circuit is that of
* comparator.sp, and only its threshold bisection is run.

.param step_pct       = 0.2
.param duty           = 0.5
.param window_skew_ns = 0

.csparam step_pct = {step_pct}

* ---------------------------------------------------------------------------
* Supplies and static lines
* ---------------------------------------------------------------------------

Vsup supply 0    {vdd}
Rsup supply vdda 1m
Cdec vdda   0    1n
Vddd vddd   0    {vddd}

Ren  vdda  en_h  10k
Renb en_hb 0     10k

* Select levels for the bank and the swap, about a level_up output each
Rhi  vdda  hi    1k
Rlo  lo     0     1k

* ---------------------------------------------------------------------------
* Core stand-in, 2I = dVbe/Rseg of the corner
* ---------------------------------------------------------------------------

* The real core in a transient stops with timestep too small at the strobe,
* as the whole IP does, so its two branches are one sink set from a replica
* npn13G2 1:8 pair and one rppd segment at the corner. R1 is two segments.
XQa   qa qa 0 0 npn13G2 Nx=1 selft=0
XQb1  qb qb 0 0 npn13G2 Nx=1 selft=0
XQb2  qb qb 0 0 npn13G2 Nx=1 selft=0
XQb3  qb qb 0 0 npn13G2 Nx=1 selft=0
XQb4  qb qb 0 0 npn13G2 Nx=1 selft=0
XQb5  qb qb 0 0 npn13G2 Nx=1 selft=0
XQb6  qb qb 0 0 npn13G2 Nx=1 selft=0
XQb7  qb qb 0 0 npn13G2 Nx=1 selft=0
XQb8  qb qb 0 0 npn13G2 Nx=1 selft=0
Iqa   0 qa 4u
Iqb   0 qb 4u
Vseg  rseg 0 0.1
XRseg rseg 0 0 rppd w=10u l=258u b=0
Bcore vg 0 I = max(v(qa) - v(qb), 0) * (-i(Vseg)) / 0.1

* ---------------------------------------------------------------------------
* Boot pair on the S bus, pair 0 on the A bus, pair 1 on the B bus
* ---------------------------------------------------------------------------

* Both boot pair drains sit on vg, as the diode side does in the core.
XOUT  vdda 0 sc vg vpt output
Xsw   vdda 0 sl sr cl cr lo hi swap
Rtiel cl vg 100
Rtier cr vg 100
* The zero-volt sources read the boot pair's and pair 0's drain currents
* without naming bank devices, which the extraction renumbers.
Vsl   sl_bank sl 0
Vsr   sr_bank sr 0
Vxa   xa_bank xa 0
Vxb   xb_bank xb 0
Xbank vdda 0 sc vg sl_bank sr_bank tail_a tail_b xa_bank xb_bank ya yb
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi hi lo
+ hi lo lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi hi lo lo hi lo hi lo hi lo hi lo hi lo hi
+ bank
XBUF  vdda 0 sc en_h en_hb vpt vout vout buffer
CADC  vout 0 2p

* wire, est.
Cwsc  sc    0 100f
Cwvg  vg    0 100f
Cwsl  sl    0 40f
Cwsr  sr    0 40f
Cwvpt vpt   0 60f

* Current into xb raises e_A. The step lands at 4.9 us, inside the reset
* between the two decisions. Its levels are set from the core current.
Iinj 0 xb pulse(0 0 4.9u 20n 20n 10u 20u)

* ---------------------------------------------------------------------------
* Logic drive through buffers and shifters
* ---------------------------------------------------------------------------

* window moves on clk_dem falling edges, as the controller drives it, and
* window_skew_ns shifts it against the clock.
Vclk    clk_src    0 pulse(0 {vddd} 0.5u 2n 2n {duty*1u - 2n} 1u)
Vwindow window_src 0 pulse(0 {vddd} {0.5u + duty*1u - 1n + window_skew_ns*1n} 2n 2n 8u 20u)
Vcmpen  cmp_en_src 0 {vddd}
Vrev    rev_src    0 0

Rclk    clk_src    clk_r    1k
Rwindow window_src window_r 1k
Rcmpen  cmp_en_src cmp_en_r 1k
Rrev    rev_src    rev_r    1k

XBclk    clk_l    clk_r    vddd 0 sg13g2_buf_1
XBwindow window_l window_r vddd 0 sg13g2_buf_1
XBcmpen  cmp_en_l cmp_en_r vddd 0 sg13g2_buf_1
XBrev    rev_l    rev_r    vddd 0 sg13g2_buf_1

XLclk    vddd vdda 0 clk_l    clk_h    clk_hb    level_up
XLwindow vddd vdda 0 window_l window_h window_hb level_up
XLcmpen  vddd vdda 0 cmp_en_l cmp_en_h cmp_en_hb level_up
XLrev    vddd vdda 0 rev_l    rev_h    rev_hb    level_up

Cclk_h     clk_h     0 20f
Cclk_hb    clk_hb    0 20f
Cwindow_h  window_h  0 20f
Cwindow_hb window_hb 0 20f
Ccmpen_h   cmp_en_h  0 40f
Ccmpen_hb  cmp_en_hb 0 40f
Crev_h     rev_h     0 20f
Crev_hb    rev_hb    0 20f

* ---------------------------------------------------------------------------
* Comparator and its next stage
* ---------------------------------------------------------------------------

Xdut vdda 0 sc xa xb ya yb tail_a tail_b rev_h rev_hb clk_h clk_hb window_h window_hb cmp_en_h cmp_en_hb cmp_h comparator
Ccmp   cmp_h 0 20f
XLD    vddd 0 cmp_h cmp level_down
Ccmp_l cmp   0 5f

* A 1 TOhm shunt on every node stops a timestep collapse near the strobe,
* where the sense node is held by capacitors alone.
.option rshunt=1e12

* The timing block's latches and the shifters have several states, so the
* operating point starts from the static logic levels and the cleared
* counter. The first clock edge with window low clears the counter anyway.
.nodeset v(sc)=2.09 v(vg)=0.99 v(vpt)=0.77 v(vout)=0.77
.nodeset v(clk_r)=0 v(window_r)=0 v(cmp_en_r)={vddd} v(rev_r)=0
.nodeset v(clk_l)=0 v(window_l)=0 v(cmp_en_l)={vddd} v(rev_l)=0
.nodeset v(xlclk.inb)={vddd} v(xlwindow.inb)={vddd} v(xlcmpen.inb)=0 v(xlrev.inb)={vddd}
.nodeset v(clk_h)=0 v(clk_hb)={vdd} v(window_h)=0 v(window_hb)={vdd}
.nodeset v(cmp_en_h)={vdd} v(cmp_en_hb)=0 v(rev_h)=0 v(rev_hb)={vdd} v(cmp_h)=0 v(cmp)=0
.nodeset v(xdut.a)=0 v(xdut.b)=0 v(xdut.a_bar)={vdd} v(xdut.b_bar)={vdd}
.nodeset v(xdut.a_m)=0 v(xdut.b_m)=0 v(xdut.q)=0 v(xdut.qb)={vdd}


.control
set num_threads=1
save v(vddd) v(cmp) i(vsl) i(vsr)

* I is the boot pair's device current
op
let unit_i = (i(vsl) + i(vsr)) / 2
set unit_i = "$&unit_i"

* ---------------------------------------------------------------------------
* Bisection
* ---------------------------------------------------------------------------

* Each run tests two levels, one per decision, and keeps a third of the
* interval, so three runs narrow 0.4% of I to 0.015%. Bounds are kept in
* shell variables because every tran opens a new plot.
let bound = step_pct
set high = "$&bound"
let bound = -step_pct
set low = "$&bound"
foreach pass 1 2 3
  let test_1 = ($low) + (($high) - ($low)) / 3
  let test_2 = ($low) + 2 * (($high) - ($low)) / 3
  let inj_first = $unit_i * test_1 / 100
  let inj_second = $unit_i * test_2 / 100
  alter @iinj[pulse] = [ $&inj_first $&inj_second 4.9u 20n 20n 10u 20u ]
  tran 2n 9.1u 0 5n
  rusage time
  meas tran vddd_level find v(vddd) at=0.2u
  meas tran first find v(cmp) at=5.2u
  meas tran second find v(cmp) at=9.05u
  let test_1 = ($low) + (($high) - ($low)) / 3
  let test_2 = ($low) + 2 * (($high) - ($low)) / 3
  if first > vddd_level / 2
    set high = "$&test_1"
  else
    if second > vddd_level / 2
      set low = "$&test_1"
      set high = "$&test_2"
    else
      set low = "$&test_2"
    end
  end
  echo "pass $pass: $&test_1 gives $&first, $&test_2 gives $&second"
end

let threshold_pct = (($low) + ($high)) / 2
print threshold_pct
.endc

.end
