tutsen unit pair mirror error, one mismatch seed
* ---------------------------------------------------------------------------
* pair_mismatch.sp  Unit pair mirror error at the core's bias
* ---------------------------------------------------------------------------

* Run by make pair-mismatch, which writes header.spice (kit mismatch
* sections, seed, temperature) into each seed's run folder.
.include header.spice

* ---------------------------------------------------------------------------
* Bias, core levels at typical
* ---------------------------------------------------------------------------

* Fixed source, gate and drain voltages take e at a common gate and
* source, as the definition asks. Both drains sit at vg, as in the core.
Vs   s  0 2.09
Vg   vg 0 0.987
Vd1  d1 0 0.987
Vd2  d2 0 0.987

* ---------------------------------------------------------------------------
* Unit pair, as in the bank
* ---------------------------------------------------------------------------

XD1 d1 vg s s sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XD2 d2 vg s s sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u

.control
set num_threads=1
op
let i1 = i(vd1)
let i2 = i(vd2)
let e = (i2 - i1) / i1 * 100
let iua = i1 * 1e6
echo "pair_error_pct = $&e"
echo "pair_current_ua = $&iua"
.endc

.end
