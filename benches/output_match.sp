output_match: Mo to Mr ratio error of the output mirror
* ---------------------------------------------------------------------------
* output_match.sp  output mirror ratio error under mismatch
* ---------------------------------------------------------------------------
* The core is replaced by an exact 2I sink through two unit-pair devices, so
* the current that Mo adds to the supply is the whole error.

VDDA vdda 0 {vdd}
XU1  vg vg sc sc sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XU2  vg vg sc sc sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
ICORE vg 0 8u
XOUT vdda 0 sc vg vpt output

.control
set num_threads=1
op
let ratio_error_pct = 100*((-i(vdda) - 8u)/8u - 1)
let vsd_difference_mv = 1000*(v(sc) - v(xout.mo))
print ratio_error_pct vsd_difference_mv
.endc
.end
