buffer_loop: buffer loop gain into 2 pF, loop broken by an inductor
* ---------------------------------------------------------------------------
* buffer_loop.sp  buffer phase margin as a follower into 2 pF
* ---------------------------------------------------------------------------


* ---------------------------------------------------------------------------
* Supplies and enable
* ---------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VENH en   0 {vdd}
VENB enb  0 0

* ---------------------------------------------------------------------------
* Core stand-in: 2I through the output block's Mr, vg from two unit devices
* ---------------------------------------------------------------------------
XU1  vg vg sc sc sg13_hv_pmos w=16u l=10u ng=1 as=6.4p ad=6.4p ps=32.8u pd=32.8u
XU2  vg vg sc sc sg13_hv_pmos w=16u l=10u ng=1 as=6.4p ad=6.4p ps=32.8u pd=32.8u
ICORE vg 0 8u
XOUT vdda 0 sc vg vpt output

* ---------------------------------------------------------------------------
* Buffer as a follower, loop opened at vfb
* ---------------------------------------------------------------------------
XBUF vdda 0 sc en enb vpt vfb vout buffer
CADC vout 0 2p
LBRK vout vfb 1G
CINJ vfb  inj 1
VAC  inj  0 dc 0 ac 1

.control
set num_threads=1
save v(vout) v(vfb) v(vpt)
op
let offset_mv = 1000*(v(vout) - v(vpt))
print offset_mv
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
