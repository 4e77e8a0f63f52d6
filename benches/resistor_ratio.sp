tutsen Rout to R1 ratio, one mismatch seed
* ---------------------------------------------------------------------------
* resistor_ratio.sp  Rout to R1 ratio error under rppd mismatch
* ---------------------------------------------------------------------------

* Run by make error-split, which writes header.spice (kit mismatch
* sections, seed, temperature) into each seed's run folder. The segments
* copy the cells' rppd geometry and carry the cells' currents at 27 C.
.include header.spice

* ---------------------------------------------------------------------------
* R1, two segments as in the core
* ---------------------------------------------------------------------------

I1   0   r1  4u
XR1a r1  r1m 0 rppd w=10u l=258u b=0
XR1b r1m 0   0 rppd w=10u l=258u b=0

* ---------------------------------------------------------------------------
* Rout, fourteen segments as in the output block
* ---------------------------------------------------------------------------

IOUT 0     rout  8u
XO0  rout  o1    0 rppd w=10u l=258u b=0
XO1  o1    o2    0 rppd w=10u l=258u b=0
XO2  o2    o3    0 rppd w=10u l=258u b=0
XO3  o3    o4    0 rppd w=10u l=258u b=0
XO4  o4    o5    0 rppd w=10u l=258u b=0
XO5  o5    o6    0 rppd w=10u l=258u b=0
XO6  o6    o7    0 rppd w=10u l=258u b=0
XO7  o7    o8    0 rppd w=10u l=258u b=0
XO8  o8    o9    0 rppd w=10u l=258u b=0
XO9  o9    o10   0 rppd w=10u l=258u b=0
XO10 o10   o11   0 rppd w=10u l=258u b=0
XO11 o11   o12   0 rppd w=10u l=258u b=0
XO12 o12   o13   0 rppd w=10u l=258u b=0
XO13 o13   0     0 rppd w=10u l=258u b=0

.control
set num_threads=1
op
let r1_kohm = v(r1) / 4u / 1e3
let rout_kohm = v(rout) / 8u / 1e3
let ratio_error_pct = 100 * (rout_kohm / r1_kohm / 7 - 1)
echo "r1_kohm = $&r1_kohm"
echo "rout_kohm = $&rout_kohm"
echo "ratio_error_pct = $&ratio_error_pct"
.endc

.end
