search: whole-IP search, then force-mode reads at three temperatures
* ---------------------------------------------------------------------------
* search.sp  survivor search and temperature error, whole IP
* ---------------------------------------------------------------------------

* Both supplies ramp up from 0 V over 1 us, in the main run and in every
* read, so each operating point is the unpowered one. With the supplies up
* the whole IP has many DC solutions, and at fast_hot Newton, gmin and
* source stepping all failed on them.
.param ramped=1 tramp=1u tdelay_a=0 tdelay_d=0 ten=1u
.param tforce=170u tstep=10u tend={tforce+16*tstep+1u}
.param tgate={tforce+3u} tburst={tforce+tstep-0.2u} wburst=1.5u pburst={tstep}
.param thold=60u tread=100u

.include benches/harness.inc

* ---------------------------------------------------------------------------
* Force sequence after the search
* ---------------------------------------------------------------------------
* From tforce every pair is forced for one step straight and one crossed, so
* each pair's error is read in this run. Pair 0's straight step starts 5 us
* early, while the clock still runs.
VF   force_src 0 pulse(0 {vddd} {tforce-5u} 5n 5n 1 2)
VFS  fswap_src 0 pulse(0 {vddd} {tforce+tstep} 5n 5n {tstep} {2*tstep})
VFC0 fc0_src   0 pulse(0 {vddd} {tforce+2*tstep} 5n 5n {2*tstep} {4*tstep})
VFC1 fc1_src   0 pulse(0 {vddd} {tforce+4*tstep} 5n 5n {4*tstep} {8*tstep})
VFC2 fc2_src   0 pulse(0 {vddd} {tforce+8*tstep} 5n 5n {8*tstep} {16*tstep})

.csparam vddd_level={vddd}
.csparam ten_s={ten}
.csparam tforce_s={tforce}
.csparam tstep_s={tstep}
.csparam thold_s={thold}
.csparam tread_s={tread}
.csparam tend_s={tend}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(done) v(window) v(xdut.vg) v(xdut.xcore.ve) v(xdut.xcore.e2) v(xdut.xcore.c1) v(xdut.xcore.c2)
+ v(sel_s0) v(sel_s1) v(sel_s2) v(sel_s3) v(sel_s4) v(sel_s5) v(sel_s6) v(sel_s7) v(sel_s8)
+ v(sel_a0) v(sel_a1) v(sel_a2) v(sel_a3) v(sel_a4) v(sel_a5) v(sel_a6) v(sel_a7)
+ v(sel_b0) v(sel_b1) v(sel_b2) v(sel_b3) v(sel_b4) v(sel_b5) v(sel_b6) v(sel_b7)
+ i(vdda) i(vddd)
echo "ten $&ten_s" > search_meta.txt
echo "tforce $&tforce_s" >> search_meta.txt
echo "tstep $&tstep_s" >> search_meta.txt
echo "thold $&thold_s" >> search_meta.txt
echo "tread $&tread_s" >> search_meta.txt

* ---------------------------------------------------------------------------
* Search at the corner's temperature, then every pair forced
* ---------------------------------------------------------------------------
* With steps of 100 ns or more the run stops with "timestep too small" while
* the start-up hands over, so the step is held at 50 ns.
tran 10n $&tend_s 0 50n
rusage time
* A run that stopped short ends the deck with its failure, so that no force
* read runs after it.
let tlast = time[length(time) - 1]
if tlast < tend_s - 1n
  echo "search: the main run stopped at $&tlast s, before $&tend_s s"
  quit 1
end
let vr1 = v(xdut.xcore.e2) - v(xdut.xcore.ve)
let vce1 = v(xdut.xcore.c1) - v(xdut.xcore.ve)
let vce2 = v(xdut.xcore.c2) - v(xdut.xcore.e2)
let idd = -i(vdda) - i(vddd)
wrdata search_main.txt v(vout) vr1 idd v(done) v(window) v(xdut.vg) vce1 vce2
+ v(sel_s0) v(sel_s1) v(sel_s2) v(sel_s3) v(sel_s4) v(sel_s5) v(sel_s6) v(sel_s7) v(sel_s8)
+ v(sel_a0) v(sel_a1) v(sel_a2) v(sel_a3) v(sel_a4) v(sel_a5) v(sel_a6) v(sel_a7)
+ v(sel_b0) v(sel_b1) v(sel_b2) v(sel_b3) v(sel_b4) v(sel_b5) v(sel_b6) v(sel_b7)

* chosen code, from the S selection just before force
let code = 0
let bit = 0
let probe = tforce_s - 6u
dowhile bit < 8
  meas tran level find v(sel_s$&bit) at=$&probe
  if level > vddd_level/2
    let code = bit
  end
  let bit = bit + 1
end

* ---------------------------------------------------------------------------
* The other two temperatures, chosen pair until thold, then pair 0
* ---------------------------------------------------------------------------
* force is high from the start, so the clocks run only until the controller
* has left reset and taken force, and again in a burst at thold.
let high = vddd_level
let tclock = ten_s + 5u
let tswitch = thold_s - 0.2u
alter @vgate[pulse] = [ $&high 0 $&tclock 5n 5n 1 2 ]
alter @vburst[pulse] = [ 0 $&high $&tswitch 5n 5n 1.5u 1 ]
alter @vf[pulse] = [ 0 $&high 0 5n 5n 1 2 ]
alter @vfs[pulse] = [ 0 0 0 5n 5n 1 2 ]
let level = high*(code - 2*floor(code/2))
alter @vfc0[pulse] = [ 0 $&level 0 5n 5n $&thold_s 1 ]
let level = high*(floor(code/2) - 2*floor(code/4))
alter @vfc1[pulse] = [ 0 $&level 0 5n 5n $&thold_s 1 ]
let level = high*floor(code/4)
alter @vfc2[pulse] = [ 0 $&level 0 5n 5n $&thold_s 1 ]
* The corner's own temperature was read in the main run. A vector would be
* lost with the main run's plot, so the loop compares a variable.
let corner_temp = @rsa[temp]
echo "corner_temp $&corner_temp" >> search_meta.txt
set corner = "$&corner_temp"
foreach other -40 27 125
  if $other = $corner
    echo "main run at $other C"
  else
    option temp=$other
    tran 10n $&tread_s 0 50n
    rusage time
    let tlast = time[length(time) - 1]
    if tlast < tread_s - 1n
      echo "search: the read at $other C stopped at $&tlast s, before $&tread_s s"
      quit 1
    end
    let vce1 = v(xdut.xcore.c1) - v(xdut.xcore.ve)
    let vce2 = v(xdut.xcore.c2) - v(xdut.xcore.e2)
    wrdata search_temp_$other v(vout) vce1 vce2
  end
end
.endc
.end
