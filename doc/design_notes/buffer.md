# Buffer and output mirror: design failures

## 1. Follower latched at the supply
The first netlist put the non-inverting input on the mirror's diode side. The buffer_loop bench found vout at 3.3 V with 2.55 V of "offset", because the loop was positive. In a PMOS-input two-stage amplifier with an NMOS mirror load and an NMOS second stage, the input on the mirror's output side is the non-inverting one. The inputs were swapped (XMP2 takes vin, XMP1 takes vfb).

## 2. Phase margin 50 degrees with 5 pF
With Cc = 5 pF the unity-gain frequency was 0.8 MHz and the margin 50 degrees at typical (buffer_loop, typical). The mirror pole at the load's diode node (about 1.7 MHz, from 16 uS against the input pair's drain junction) cost most of it. Cc was raised to 10 pF, which moved unity gain to 0.5 MHz.

## 3. 4 mV systematic offset at fast_hot
A short, wide second-stage NMOS (20/1 um) held the first-stage output at 0.6 V while the load's diode sat at 1.17 V at fast_hot. The mirror output then left saturation and the follower showed -4.1 mV (about 1.6 C) at fast_hot in buffer_loop. The second stage was made of four exact copies of the load stack (three 6/10 um in series), so the first stage sits at the load's own Vgs at every corner. The offset became under 0.1 mV at all three corners.

## 4. Phase margin 20 degrees after the copies
The copies add about 1.8 pF to the first-stage node and cut the second stage's gm to about 64 uS, which pulled the second pole down to about 2 MHz (margin 20 to 31 degrees). The nulling resistor was raised from 7.8 kOhm to 42 kOhm (rppd 2/320 um), which puts a left-half-plane zero near the second pole. buffer_loop then gave 71, 80 and 66 degrees at typical, slow_cold and fast_hot.

## 5. Bias from the core's 2I (DR17)
The first buffer_loop bench biased the buffer from a fixed 8 uA into Mr. The bench now holds the real core on its boot pair with its start-up, the bank and the swap, so Mr, and through it the buffer's tail and second stage, carries the core's own PTAT 2I at every corner and temperature. The loop is still broken by the 1 GH inductor between vout and the input gate, which the review found to be the pessimistic break. The operating point starts from the live core's levels, and the plain Newton pass is skipped (noopiter), because that pass alone sometimes fell back to ngspice's transient operating point and left the follower latched at vdda.

The table lists the figures, made by `signoff sim signoff/tutsen.toml buffer_loop --corner CORNER --at temp=-40,27,125` on the schematic cells of commit 6fff3de. Each run costs about 4 s of CPU.

| Corner | Temperature | 2I (uA) | Unity gain (kHz) | Phase margin (deg) |
|---|---|---|---|---|
| typical | -40 C | 6.37 | 627 | 71.4 |
| typical | 27 C | 8.21 | 621 | 72.2 |
| typical | 125 C | 10.84 | 575 | 69.9 |
| slow_cold | -40 C | 5.79 | 549 | 76.5 |
| slow_cold | 27 C | 7.46 | 543 | 77.3 |
| slow_cold | 125 C | 9.83 | 500 | 75.2 |
| fast_hot | -40 C | 7.08 | 720 | 65.5 |
| fast_hot | 27 C | 9.13 | 713 | 66.2 |
| fast_hot | 125 C | 12.05 | 664 | 63.9 |

The lowest margin is 63.9 degrees, at the fast process and 125 C, 8.9 degrees above the 55 degrees of the specification. At each corner's own temperature the margins are 72.2, 76.5 and 63.9 degrees, against 71.3, 79.6 and 65.9 from the fixed 8 uA. The follower's offset stays under 1.3 uV in every case.
