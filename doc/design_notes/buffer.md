# Buffer and output mirror: design failures

## 1. Follower latched at the supply
The first netlist put the non-inverting input on the mirror's diode side. The buffer_loop bench found vout at 3.3 V with 2.55 V of "offset", because the loop was positive. In a PMOS-input two-stage amplifier with an NMOS mirror load and an NMOS second stage, the input on the mirror's output side is the non-inverting one. The inputs were swapped (XMP2 takes vin, XMP1 takes vfb).

## 2. Phase margin 50 degrees with 5 pF
With Cc = 5 pF the unity-gain frequency was 0.8 MHz and the margin 50 degrees at typical (buffer_loop, typical). The mirror pole at the load's diode node (about 1.7 MHz, from 16 uS against the input pair's drain junction) cost most of it. Cc was raised to 10 pF, which moved unity gain to 0.5 MHz.

## 3. 4 mV systematic offset at fast_hot
A short, wide second-stage NMOS (20/1 um) held the first-stage output at 0.6 V while the load's diode sat at 1.17 V at fast_hot. The mirror output then left saturation and the follower showed -4.1 mV (about 1.6 C) at fast_hot in buffer_loop. The second stage was made of four exact copies of the load stack (three 6/10 um in series), so the first stage sits at the load's own Vgs at every corner. The offset became under 0.1 mV at all three corners.

## 4. Phase margin 20 degrees after the copies
The copies add about 1.8 pF to the first-stage node and cut the second stage's gm to about 64 uS, which pulled the second pole down to about 2 MHz (margin 20 to 31 degrees). The nulling resistor was raised from 7.8 kOhm to 42 kOhm (rppd 2/320 um), which puts a left-half-plane zero near the second pole. buffer_loop then gave 71, 80 and 66 degrees at typical, slow_cold and fast_hot.
