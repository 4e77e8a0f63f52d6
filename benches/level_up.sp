level_up delay and rest state bench
* ---------------------------------------------------------------------------
* level_up.sp  propagation delay and deselected rest
* ---------------------------------------------------------------------------

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---------------------------------------------------------------------------
* Switching shifter, driven from vddd logic
* ---------------------------------------------------------------------------

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

Vin  in_src 0 pulse(0 {vddd} 1u 2n 2n 1u 2u)
Rin  in_src in_r 1k
XBin in in_r vddd 0 sg13g2_buf_1

XU vddd vdda 0 in out outb level_up
Cout  out  0 40f
Coutb outb 0 40f

* ---------------------------------------------------------------------------
* Shifter powered up with vddd absent
* ---------------------------------------------------------------------------

* vdda ramps from 0 in 1 us while vddd and the input sit at 0 V.
Vramp vramp 0 pwl(0 0 0.2u 0 1.2u {vdd})
XR 0 vramp 0 0 rest restb level_up
Crest  rest  0 40f
Crestb restb 0 40f

.control
save v(vdda) v(vddd) v(in) v(out) v(outb) v(vramp) v(rest) v(restb)
tran 1n 4u

meas tran vdda_level find v(vdda) at=0.5u
meas tran vddd_level find v(vddd) at=0.5u
let half_a = vdda_level / 2
let half_d = vddd_level / 2

* delays, both outputs, both edges
meas tran in_rise  when v(in)=$&half_d rise=1
meas tran in_fall  when v(in)=$&half_d fall=1
meas tran out_rise when v(out)=$&half_a rise=1
meas tran out_fall when v(out)=$&half_a fall=1
meas tran bar_fall when v(outb)=$&half_a fall=1
meas tran bar_rise when v(outb)=$&half_a rise=1
let delays = vector(4)
let delays[0] = out_rise - in_rise
let delays[1] = bar_fall - in_rise
let delays[2] = out_fall - in_fall
let delays[3] = bar_rise - in_fall
let delay_ns = 1e9 * vecmax(delays)

* rest state while vdda ramps with vddd absent
let restb_gap = v(vramp) - v(restb)
meas tran rest_peak max v(rest)
meas tran gap_peak max restb_gap
let rest_ok = 0
if rest_peak < 0.3
  if gap_peak < 0.3
    let rest_ok = 1
  end
end

print delay_ns rest_ok
.endc

.end
