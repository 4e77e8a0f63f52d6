comparator decision bench on the corner's PTAT current, bank pairs 0 and 1, real shifters
* ---------------------------------------------------------------------------
* comparator.sp  decisions at 0.2% of I, load mirror off 3 sigma
* ---------------------------------------------------------------------------

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/bank.spice
.include cells/swap.spice
.include cells/output.spice
.include cells/buffer.spice
.include cells/comparator.spice
.include cells/level_up.spice
.include cells/level_down.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------

.param load_w         = 4
.param load_l         = 10
.param step_pct       = 0.2
.param duty           = 0.5
.param window_skew_ns = 0
.param probe_pct      = 0.05

* 3 sigma of the load mirror pair, Vth only, 7 mV·um per device
.csparam load_3sigma = {3 * 7e-3 * sqrt(2) / sqrt(load_w * load_l)}
.csparam step_pct    = {step_pct}
.csparam probe_pct   = {probe_pct}

* ---------------------------------------------------------------------------
* Supplies and static lines
* ---------------------------------------------------------------------------

* The supply is stiff on purpose. Behind 10 Ohm, with 10 pF or 1 nF of
* decoupling, slow_cold runs stopped with timestep too small on vdda just
* before a strobe, with the 2 um decision-stage header as with the 20 um one.
Vsup supply 0    {vdd}
Rsup supply vdda 1m
Cdec vdda   0    1n
Vddd vddd   0    {vddd}

Ren  vdda  en_h  10k
Renb en_hb 0     10k

* Select levels for the bank and the swap, about a level_up output each
Rhi  vdda  hi    1k
Rlo  lo    0     1k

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

* Current into xb raises e_A. Iinj carries the first window's level from
* 0.2 us, after the operating point, and Iinj2 takes over at 4.9 us, inside
* the reset between the two decisions. The levels are set from the core
* current. Both start at zero, so every transient starts from the same
* operating point as the first, which converged at fast_hot where one with
* the injection already on did not.
Iinj  0 xb pulse(0 0 0.2u 20n 20n 4.68u 20u)
Iinj2 0 xb pulse(0 0 4.9u 20n 20n 10u 20u)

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
.nodeset v(xdut.d)=0 v(xdut.d_bar)={vdd} v(xdut.d_m)=0 v(xdut.d_mb)={vdd}

.control
set num_threads=1
save v(vdda) v(vddd) v(sc) v(cmp) v(xdut.integ) v(xdut.dem) v(xdut.strobe) v(xdut.rst) v(xdut.held) v(xdut.ref) i(vsl) i(vsr) i(vxa) i(vxb)

* ---------------------------------------------------------------------------
* Core current of the corner
* ---------------------------------------------------------------------------

* I is the boot pair's device current. The pair under test carries half a
* comparator tail.
op
let unit_i = (i(vsl) + i(vsr)) / 2
let pair_i = (i(vxa) + i(vxb)) / 2
let i_ua = unit_i * 1e6
let pair_ua = pair_i * 1e6
let sc_v = v(sc)
print i_ua pair_ua sc_v
set unit_i = "$&unit_i"

* Results are kept in shell variables, because every tran opens a new plot
* and a vector made by let stays behind in the plot where it was made.
set correct = 0
set swing = 1e3
set skew = 0

* ---------------------------------------------------------------------------
* Four cases: +0.2% then -0.2% of I, load mirror +3 then -3 sigma
* ---------------------------------------------------------------------------

* Each window's decision is read 50 ns before the clk_dem rising edge one
* period after the window's last strobe, where the controller takes it
* (LTCH1 after the P1 to P2 boundary, LTCH2 after the P2 to P3 boundary).
foreach sign 1 -1
  let offset = $sign * load_3sigma
  alter n.xdut.xml1.nsg13_hv_nmos delvto=$&offset
  let inj_first = $unit_i * step_pct / 100
  let inj_second = -inj_first
  alter @iinj[pulse] = [ 0 $&inj_first 0.2u 20n 20n 4.68u 20u ]
  alter @iinj2[pulse] = [ 0 $&inj_second 4.9u 20n 20n 10u 20u ]
  tran 2n 9.5u 0 5n

  meas tran vddd_level find v(vddd) at=0.2u
  meas tran first find v(cmp) at=5.45u
  meas tran second find v(cmp) at=9.45u
  if first > vddd_level / 2
    let count = $correct + 1
    set correct = "$&count"
  end
  if second < vddd_level / 2
    let count = $correct + 1
    set correct = "$&count"
  end

  meas tran vdda_level find v(vdda) at=0.2u
  let half = vdda_level / 2
  meas tran release_1 when v(xdut.rst)=$&half fall=1 from=2.0u
  meas tran release_2 when v(xdut.rst)=$&half fall=1 from=6.0u
  meas tran strobe_1 when v(xdut.strobe)=$&half rise=1 from=4.0u
  meas tran strobe_2 when v(xdut.strobe)=$&half rise=1 from=8.0u
  meas tran dem_up when v(xdut.dem)=$&half rise=1 from=2.0u
  meas tran dem_down when v(xdut.dem)=$&half fall=1 from=3.2u
  let before_1 = release_1 - 2n
  let before_2 = release_2 - 2n
  let end_1 = strobe_1 - 2n
  let end_2 = strobe_2 - 2n
  meas tran level_1 find v(xdut.integ) at=$&before_1
  meas tran level_2 find v(xdut.integ) at=$&before_2
  meas tran final_1 find v(xdut.integ) at=$&end_1
  meas tran final_2 find v(xdut.integ) at=$&end_2
  let case_swing = 1e3 * ((final_2 - level_2) - (final_1 - level_1)) / 2
  if case_swing < $swing
    set swing = "$&case_swing"
  end
  * time in DEM state 1 less the time in state 0 within the integration
  let case_skew = abs((dem_down - dem_up) - ((dem_up - release_1) + (strobe_1 - dem_down))) * 1e9
  if case_skew > $skew
    set skew = "$&case_skew"
  end
  echo "case $sign: first $&first second $&second swing $&case_swing skew $&case_skew"
end

* ---------------------------------------------------------------------------
* Decision threshold, load mirror nominal
* ---------------------------------------------------------------------------

* One run with +probe_pct of I in the first window and -probe_pct in the
* second. The integrator swing from just before reset release to just
* before the strobe is linear in the input, s = k (x - t), so the threshold
* is the zero of the line through both windows, t = -x (s1 + s2) / (s1 - s2).
* The latch input, held less ref after the strobe, gives a second reading
* that includes the decision stage.
alter n.xdut.xml1.nsg13_hv_nmos delvto=0
let inj_first = $unit_i * probe_pct / 100
let inj_second = -inj_first
alter @iinj[pulse] = [ 0 $&inj_first 0.2u 20n 20n 4.68u 20u ]
alter @iinj2[pulse] = [ 0 $&inj_second 4.9u 20n 20n 10u 20u ]
tran 2n 9.5u 0 5n
meas tran vdda_level find v(vdda) at=0.2u
let half = vdda_level / 2
meas tran release_1 when v(xdut.rst)=$&half fall=1 from=2.0u
meas tran release_2 when v(xdut.rst)=$&half fall=1 from=6.0u
meas tran strobe_1 when v(xdut.strobe)=$&half rise=1 from=4.0u
meas tran strobe_2 when v(xdut.strobe)=$&half rise=1 from=8.0u
let before_1 = release_1 - 2n
let before_2 = release_2 - 2n
let end_1 = strobe_1 - 2n
let end_2 = strobe_2 - 2n
let after_1 = strobe_1 + 50n
let after_2 = strobe_2 + 50n
meas tran level_1 find v(xdut.integ) at=$&before_1
meas tran level_2 find v(xdut.integ) at=$&before_2
meas tran final_1 find v(xdut.integ) at=$&end_1
meas tran final_2 find v(xdut.integ) at=$&end_2
meas tran held_1 find v(xdut.held) at=$&after_1
meas tran ref_1 find v(xdut.ref) at=$&after_1
meas tran held_2 find v(xdut.held) at=$&after_2
meas tran ref_2 find v(xdut.ref) at=$&after_2
let s_1 = final_1 - level_1
let s_2 = final_2 - level_2
let l_1 = held_1 - ref_1
let l_2 = held_2 - ref_2
let threshold_pct = -probe_pct * (s_1 + s_2) / (s_1 - s_2)
let latch_threshold_pct = -probe_pct * (l_1 + l_2) / (l_1 - l_2)
let probe_swing_mv = 1e3 * (s_2 - s_1) / 2

let correct = $correct
let swing_mv = $swing
let skew_ns = $skew
print correct threshold_pct latch_threshold_pct probe_swing_mv swing_mv skew_ns
.endc

.end
