model_whole: whole IP forced to the model's code, output read at 27 C
* ---------------------------------------------------------------------------
* model_whole.sp  whole-IP force read for the model's agreement
* ---------------------------------------------------------------------------

* Run by scripts/model_bench.py, which puts the corner's header and
* netlist in front and sets force_code to the code of the model's search.
* The read is the search bench's force read at 27 C: both supplies ramp
* from 0 V over 1 us, force is high from the start, and the clocks stop
* once the controller has left reset and taken the code.
.param ramped=1 tramp=1u tdelay_a=0 tdelay_d=0 ten=1u tread=60u
.param tgate={ten+5u} tburst=1 wburst=1u pburst=2

.include benches/harness.inc

* ---------------------------------------------------------------------------
* Chosen pair straight, forced from the start
* ---------------------------------------------------------------------------
VF   force_src 0 pulse(0 {vddd} 0 5n 5n 1 2)
VFS  fswap_src 0 0
VFC0 fc0_src   0 {vddd*(force_code - 2*floor(force_code/2))}
VFC1 fc1_src   0 {vddd*(floor(force_code/2) - 2*floor(force_code/4))}
VFC2 fc2_src   0 {vddd*floor(force_code/4)}

.csparam tread_s={tread}

.control
set num_threads=1
save v(vout) v(xdut.xcore.e2) v(xdut.xcore.ve) v(xdut.vpt)
option temp=27
tran 10n $&tread_s 0 50n
rusage time

* mean of the last 5 us, and its move from the 5 us before
let stop = tread_s
let middle = tread_s - 5u
let start = tread_s - 10u
meas tran vout_late avg v(vout) from=$&middle to=$&stop
meas tran vout_early avg v(vout) from=$&start to=$&middle
meas tran vpt_late avg v(xdut.vpt) from=$&middle to=$&stop
let vr1 = v(xdut.xcore.e2) - v(xdut.xcore.ve)
meas tran dvbe_late avg vr1 from=$&middle to=$&stop
let whole_vout_v = vout_late
let whole_drift_uv = 1e6 * (vout_late - vout_early)
let whole_vpt_v = vpt_late
let whole_dvbe_mv = 1e3 * dvbe_late
print whole_vout_v whole_drift_uv whole_vpt_v whole_dvbe_mv
.endc
.end
