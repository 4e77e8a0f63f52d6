model_comparator: comparator decision threshold at the corner, load mirror nominal
* ---------------------------------------------------------------------------
* model_comparator.sp  comparator threshold for the model
* ---------------------------------------------------------------------------

* Run by scripts/model_bench.py at the corner, and by
* scripts/comparator_spread.py over mismatch seeds, each of which puts a
* header, a netlist and the kit's standard cells in front. The circuit is
* that of comparator.sp, and only its threshold run is made. With
* swap_pairs = 1 a second run has pairs 0 and 1 traded between the A and B
* buses, and the mean of the two runs leaves out their own errors. The
* script that runs the deck sets swap_pairs.

.param duty           = 0.5
.param window_skew_ns = 0
.param probe_pct      = 0.05

.csparam probe_pct  = {probe_pct}
.csparam swap_pairs = {swap_pairs}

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
* The zero-volt sources read the boot pair's and the two pairs' drain
* currents without naming bank devices, which the extraction renumbers.
Vsl   sl_bank sl 0
Vsr   sr_bank sr 0
Vxa   xa_bank xa 0
Vxb   xb_bank xb 0
Vya   ya_bank ya 0
Vyb   yb_bank yb 0
Xbank vdda 0 sc vg sl_bank sr_bank tail_a tail_b xa_bank xb_bank ya_bank yb_bank
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi hi lo
+ a0 a0b a1 a1b lo hi lo hi lo hi lo hi lo hi lo hi
+ b0 b0b b1 b1b lo hi lo hi lo hi lo hi lo hi lo hi
+ bank
* Selects of pairs 0 and 1, at the level of a level_up output, so that a
* second run can trade the two pairs between the buses
Va0  a0_src  0 {vdd}
Va0b a0b_src 0 0
Va1  a1_src  0 0
Va1b a1b_src 0 {vdd}
Vb0  b0_src  0 0
Vb0b b0b_src 0 {vdd}
Vb1  b1_src  0 {vdd}
Vb1b b1b_src 0 0
Ra0  a0_src  a0  1k
Ra0b a0b_src a0b 1k
Ra1  a1_src  a1  1k
Ra1b a1b_src a1b 1k
Rb0  b0_src  b0  1k
Rb0b b0b_src b0b 1k
Rb1  b1_src  b1  1k
Rb1b b1b_src b1b 1k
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
save v(vdda) v(xdut.integ) v(xdut.rst) v(xdut.strobe) i(vsl) i(vsr) i(vxa) i(vxb) i(vya) i(vyb)

* ---------------------------------------------------------------------------
* Threshold
* ---------------------------------------------------------------------------

* I is the boot pair's device current. In the reset that follows the
* first clock edge with window low, sum_p sits on sum_m as it does while
* the integrator runs, so a short run without injection gives there the
* pairs' own share of the input, u = (e_A - e_B) in percent of I, taken
* from each pair's ratio so that the tails, which DEM trades, drop out. The
* operating point alone does not: it may find the counter outside reset,
* with sum_p off sum_m. Each run then injects -u + probe_pct in the first
* window and -u - probe_pct in the second, so that both swings stay small.
* The integrator swing from just before reset release to just before the
* strobe is linear in the input, s = k (x - t), so the threshold is the
* zero of the line through both windows, taken from the injections'
* centre -u: t = -probe_pct (s1 + s2) / (s1 - s2). Results are kept in
* shell variables, because every tran opens a new plot.
set runs = 1
if swap_pairs > 0
  set runs = 2
end
set sum = 0
foreach run 1 2
  if $run <= $runs
    if $run = 2
      alter va0 dc = 0
      alter va0b dc = $vdda_dc
      alter va1 dc = $vdda_dc
      alter va1b dc = 0
      alter vb0 dc = $vdda_dc
      alter vb0b dc = 0
      alter vb1 dc = 0
      alter vb1b dc = $vdda_dc
    end
    alter @iinj[pulse] = [ 0 0 0.2u 20n 20n 4.68u 20u ]
    alter @iinj2[pulse] = [ 0 0 4.9u 20n 20n 10u 20u ]
    tran 2n 2.0u 0 5n
    let unit_wave = (i(vsl) + i(vsr)) / 2
    meas tran unit_i avg unit_wave from=1.2u to=1.9u
    meas tran i_xa avg i(vxa) from=1.2u to=1.9u
    meas tran i_xb avg i(vxb) from=1.2u to=1.9u
    meas tran i_ya avg i(vya) from=1.2u to=1.9u
    meas tran i_yb avg i(vyb) from=1.2u to=1.9u
    meas tran vdda_dc find v(vdda) at=1.9u
    let u_pct = 100 * ((i_xb - i_xa) / i_xa - (i_yb - i_ya) / i_ya) * (i_xa + i_ya) / 2 / unit_i
    set unit_i = "$&unit_i"
    set u_pct = "$&u_pct"
    set vdda_dc = "$&vdda_dc"
    let inj_first = $unit_i * (probe_pct - $u_pct) / 100
    let inj_second = $unit_i * (-probe_pct - $u_pct) / 100
    alter @iinj[pulse] = [ 0 $&inj_first 0.2u 20n 20n 4.68u 20u ]
    alter @iinj2[pulse] = [ 0 $&inj_second 4.9u 20n 20n 10u 20u ]
    tran 2n 9.1u 0 5n
    rusage time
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
    meas tran level_1 find v(xdut.integ) at=$&before_1
    meas tran level_2 find v(xdut.integ) at=$&before_2
    meas tran final_1 find v(xdut.integ) at=$&end_1
    meas tran final_2 find v(xdut.integ) at=$&end_2
    let s_1 = final_1 - level_1
    let s_2 = final_2 - level_2
    let run_pct = -probe_pct * (s_1 + s_2) / (s_1 - s_2)
    let total = $sum + run_pct
    set sum = "$&total"
    echo "run $run: pairs $u_pct %, swings $&s_1 $&s_2 V, threshold $&run_pct %"
  end
end

let threshold_pct = $sum / $runs
print threshold_pct
.endc

.end
