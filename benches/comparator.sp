comparator decision bench, two unit pairs, real shifters
* ---------------------------------------------------------------------------
* comparator.sp  decisions at 0.2% of I, load mirror off 3 sigma
* ---------------------------------------------------------------------------

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------

.param pair_w   = 12u
.param pair_l   = 10u
.param load_w   = 4
.param load_l   = 10
.param unit_i   = 4u
.param step_pct = 0.2

* 3 sigma of the load mirror pair, Vth only, 7 mV·um per device
.csparam load_3sigma = {3 * 7e-3 * sqrt(2) / sqrt(load_w * load_l)}
.csparam unit_i      = {unit_i}
.csparam step_pct    = {step_pct}

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

XMSC sc sc vdda vdda sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMVG vg vg sc sc sg13_hv_pmos w={pair_w} l={pair_l} ng=1 as={pair_w*0.34u} ad={pair_w*0.34u} ps={2*pair_w+0.68u} pd={2*pair_w+0.68u}
Ivg vg 0 {unit_i}
Isc sc 0 {unit_i}
Csc sc 0 2p
Cvg vg 0 14p

* ---------------------------------------------------------------------------
* Unit pairs A and B
* ---------------------------------------------------------------------------

XA1 xa vg tail_a tail_a sg13_hv_pmos w={pair_w} l={pair_l} ng=1 as={pair_w*0.34u} ad={pair_w*0.34u} ps={2*pair_w+0.68u} pd={2*pair_w+0.68u}
XA2 xb vg tail_a tail_a sg13_hv_pmos w={pair_w} l={pair_l} ng=1 as={pair_w*0.34u} ad={pair_w*0.34u} ps={2*pair_w+0.68u} pd={2*pair_w+0.68u}
XB1 ya vg tail_b tail_b sg13_hv_pmos w={pair_w} l={pair_l} ng=1 as={pair_w*0.34u} ad={pair_w*0.34u} ps={2*pair_w+0.68u} pd={2*pair_w+0.68u}
XB2 yb vg tail_b tail_b sg13_hv_pmos w={pair_w} l={pair_l} ng=1 as={pair_w*0.34u} ad={pair_w*0.34u} ps={2*pair_w+0.68u} pd={2*pair_w+0.68u}
Cta tail_a 0 200f
Ctb tail_b 0 200f

* Current into xb raises e_A. The step lands at 4.9 us, inside the reset
* between the two decisions.
Iinj 0 xb pulse(0 0 4.9u 20n 20n 10u 20u)

* ---------------------------------------------------------------------------
* Logic drive through buffers and shifters
* ---------------------------------------------------------------------------

Vclk    clk_src    0 pulse(0 {vddd} 0.5u 2n 2n 0.5u 1u)
Vwindow window_src 0 pulse(0 {vddd} 1.0u 2n 2n 8u 20u)
Ven     en_src     0 {vddd}
Vrev    rev_src    0 0

Rclk    clk_src    clk_r    1k
Rwindow window_src window_r 1k
Ren     en_src     en_r     1k
Rrev    rev_src    rev_r    1k

XBclk    clk_l    clk_r    vddd 0 sg13g2_buf_1
XBwindow window_l window_r vddd 0 sg13g2_buf_1
XBen     en_l     en_r     vddd 0 sg13g2_buf_1
XBrev    rev_l    rev_r    vddd 0 sg13g2_buf_1

XLclk    vddd vdda 0 clk_l    clk_h    clk_hb    level_up
XLwindow vddd vdda 0 window_l window_h window_hb level_up
XLen     vddd vdda 0 en_l     en_h     en_hb     level_up
XLrev    vddd vdda 0 rev_l    rev_h    rev_hb    level_up

Cclk_h    clk_h    0 20f
Cclk_hb   clk_hb   0 20f
Cwindow_h window_h 0 20f
Cwindow_b window_hb 0 20f
Cen_h     en_h     0 40f
Cen_hb    en_hb    0 40f
Crev_h    rev_h    0 20f
Crev_hb   rev_hb   0 20f

* ---------------------------------------------------------------------------
* Comparator and its next stage
* ---------------------------------------------------------------------------

Xdut vdda 0 sc xa xb ya yb tail_a tail_b rev_h rev_hb clk_h clk_hb window_h window_hb en_h en_hb cmp_h comparator
Ccmp cmp_h 0 20f
XLD vddd 0 cmp_h cmp level_down
Ccmp_l cmp 0 5f

* A 1 TOhm shunt on every node stops a timestep collapse near the strobe,
* where the sense node is held by capacitors alone.
.option rshunt=1e12

* The timing block's latches give the operating point several solutions,
* so it is started from the cleared state. The first clock edge with window
* low clears it anyway.
.nodeset v(xdut.a)=0 v(xdut.b)=0 v(xdut.a_bar)={vdd} v(xdut.b_bar)={vdd}
.nodeset v(xdut.a_m)=0 v(xdut.b_m)=0 v(xdut.d_m)=0 v(xdut.d_q)=0 v(xdut.d_bar)={vdd}

.control
save v(vdda) v(vddd) v(cmp) v(xdut.integ) v(xdut.dem) v(xdut.ck) v(xdut.rst)

* Results are kept in shell variables, because every tran opens a new plot
* and a vector made by let stays behind in the plot where it was made.
set correct = 0
set swing = 1e3
set skew = 0

* ---------------------------------------------------------------------------
* Four cases: +0.2% then -0.2% of I, load mirror +3 then -3 sigma
* ---------------------------------------------------------------------------

foreach sign 1 -1
  let offset = $sign * load_3sigma
  alter n.xdut.xml1.nsg13_hv_nmos delvto=$&offset
  let inj_first = unit_i * step_pct / 100
  let inj_second = -inj_first
  alter @iinj[pulse] = [ $&inj_first $&inj_second 4.9u 20n 20n 10u 20u ]
  tran 2n 9.1u 0 5n

  meas tran vddd_level find v(vddd) at=0.2u
  meas tran first find v(cmp) at=5.2u
  meas tran second find v(cmp) at=9.05u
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
  meas tran strobe_1 when v(xdut.ck)=$&half rise=1 from=4.3u
  meas tran strobe_2 when v(xdut.ck)=$&half rise=1 from=8.3u
  meas tran dem_1 when v(xdut.dem)=$&half rise=1 from=3.3u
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
  let case_skew = abs(strobe_1 - dem_1 - 1u) * 1e9
  if case_skew > $skew
    set skew = "$&case_skew"
  end
  echo "case $sign: first $&first second $&second swing $&case_swing skew $&case_skew"
end

* ---------------------------------------------------------------------------
* Decision threshold, load mirror nominal
* ---------------------------------------------------------------------------

* Each run tests two levels, one per decision, and keeps a third of the
* interval, so three runs narrow 0.4% of I to 0.015%.
alter n.xdut.xml1.nsg13_hv_nmos delvto=0
let bound = step_pct
set high = "$&bound"
let bound = -step_pct
set low = "$&bound"
foreach pass 1 2 3
  let test_1 = ($low) + (($high) - ($low)) / 3
  let test_2 = ($low) + 2 * (($high) - ($low)) / 3
  let inj_first = unit_i * test_1 / 100
  let inj_second = unit_i * test_2 / 100
  alter @iinj[pulse] = [ $&inj_first $&inj_second 4.9u 20n 20n 10u 20u ]
  tran 2n 9.1u 0 5n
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

let correct = $correct
let threshold_pct = (($low) + ($high)) / 2
let swing_mv = $swing
let skew_ns = $skew
print correct threshold_pct swing_mv skew_ns
.endc

.end
