curve: output voltage against temperature for the datasheet curve
* ---------------------------------------------------------------------------
* curve.sp  output voltage from -40 to 125 C, pair 0 forced
* ---------------------------------------------------------------------------

.param ramped=0 tramp=1u tdelay_a=0 tdelay_d=0 ten=1u tread=100u
.param tgate={ten+5u} tburst=1 wburst=1u pburst=2

.include benches/harness.inc

* ---------------------------------------------------------------------------
* Pair 0 straight, forced from the start
* ---------------------------------------------------------------------------
VF   force_src 0 pulse(0 {vddd} 0 5n 5n 1 2)
VFS  fswap_src 0 0
VFC0 fc0_src   0 0
VFC1 fc1_src   0 0
VFC2 fc2_src   0 0

.csparam tread_s={tread}
.csparam vddd_level={vddd}

.control
set num_threads=1
save v(vout)
echo "" > curve_points.txt
foreach celsius -40 -15 10 27 50 75 100 125
  option temp=$celsius
  tran 10n $&tread_s 0 50n
  let start = tread_s - 10u
  meas tran vout_mean avg v(vout) from=$&start to=$&tread_s
  echo "$celsius $&vout_mean" >> curve_points.txt
end
.endc
.end
