powerup: whole IP from dead supplies, en high from the start
* ---------------------------------------------------------------------------
* powerup.sp  whole-IP power-up in either supply order
* ---------------------------------------------------------------------------

.param case=1

* ---------------------------------------------------------------------------
* Supply order per case
* ---------------------------------------------------------------------------
* 0 is the normal start (supplies up, en at 1 us), 1 ramps both supplies
* together, 2 ramps vdda first and vddd 100 us later, 3 ramps vddd first
* and vdda over 300 us once vddd is up, and 4 holds vddd up from the start
* while vdda rises over 1 ms.
.param ramped={case == 0 ? 0 : 1}
.param tramp={case == 3 ? 300u : (case == 4 ? 1m : 1u)}
.param tdelay_a={case == 3 ? 2u : 0}
.param tdelay_d={case == 2 ? 100u : 0}
.param ten={case == 0 ? 1u : 10n}
.param tup={case == 0 ? ten : max(tdelay_a, tdelay_d) + tramp}
.param tsearch=170u
.param tstop={tup + tsearch}
.param tgate=1 tburst=1 wburst=1u pburst=2

* With a 200 ns step limit Q1 stalls on the first clock edge, while the
* core is still off.
.param tmax=50n

.include benches/harness.inc

VF   force_src 0 0
VFS  fswap_src 0 0
VFC0 fc0_src   0 0
VFC1 fc1_src   0 0
VFC2 fc2_src   0 0

.csparam case_n={case}
.csparam vddd_level={vddd}
.csparam vdd_level={vdd}
.csparam ten_s={ten}
.csparam tup_s={tup}
.csparam tstop_s={tstop}
.csparam tmax_s={tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The harness gives both supplies one ramp time, so vddd gets its own 1 us
* ramp here while vdda takes 300 us, or is held up while vdda takes 1 ms.
let high = vddd_level
if case_n = 3
  alter @vddd[pwl] = [ 0 0 1u $&high ]
end
if case_n = 4
  alter @vddd[pwl] = [ 0 $&high 1 $&high ]
end

save v(vdda) v(vddd) v(ready) v(done) v(window) v(xdut.xcore.e2) v(xdut.xcore.ve)
+ v(xdut.sel_s0_h) v(xdut.sel_s1_h) v(xdut.sel_s2_h) v(xdut.sel_s3_h) v(xdut.sel_s4_h)
+ v(xdut.sel_s5_h) v(xdut.sel_s6_h) v(xdut.sel_s7_h) v(xdut.sel_s8_h)
+ v(xdut.sel_a0_h) v(xdut.sel_a1_h) v(xdut.sel_a2_h) v(xdut.sel_a3_h)
+ v(xdut.sel_a4_h) v(xdut.sel_a5_h) v(xdut.sel_a6_h) v(xdut.sel_a7_h)
+ v(xdut.sel_b0_h) v(xdut.sel_b1_h) v(xdut.sel_b2_h) v(xdut.sel_b3_h)
+ v(xdut.sel_b4_h) v(xdut.sel_b5_h) v(xdut.sel_b6_h) v(xdut.sel_b7_h)

echo "case $&case_n" > powerup_meta.txt
echo "ten $&ten_s" >> powerup_meta.txt
echo "tup $&tup_s" >> powerup_meta.txt
echo "tstop $&tstop_s" >> powerup_meta.txt
echo "tmax $&tmax_s" >> powerup_meta.txt
echo "vdd $&vdd_level" >> powerup_meta.txt

* ---------------------------------------------------------------------------
* Power-up and search
* ---------------------------------------------------------------------------
tran 10n $&tstop_s 0 $&tmax_s
rusage time

let vr1 = v(xdut.xcore.e2) - v(xdut.xcore.ve)
wrdata powerup_main.txt v(vdda) v(vddd) v(ready) v(done) v(window) vr1
+ v(xdut.sel_s0_h) v(xdut.sel_s1_h) v(xdut.sel_s2_h) v(xdut.sel_s3_h) v(xdut.sel_s4_h)
+ v(xdut.sel_s5_h) v(xdut.sel_s6_h) v(xdut.sel_s7_h) v(xdut.sel_s8_h)
+ v(xdut.sel_a0_h) v(xdut.sel_a1_h) v(xdut.sel_a2_h) v(xdut.sel_a3_h)
+ v(xdut.sel_a4_h) v(xdut.sel_a5_h) v(xdut.sel_a6_h) v(xdut.sel_a7_h)
+ v(xdut.sel_b0_h) v(xdut.sel_b1_h) v(xdut.sel_b2_h) v(xdut.sel_b3_h)
+ v(xdut.sel_b4_h) v(xdut.sel_b5_h) v(xdut.sel_b6_h) v(xdut.sel_b7_h)
.endc
.end
