tutsen npn13G2 1:8 pair, one mismatch seed
* ---------------------------------------------------------------------------
* npn_pair.sp  dVbe of a 1:8 pair, split and single
* ---------------------------------------------------------------------------

* Run by make npn-mismatch, which writes header.spice (kit mismatch
* sections, seed, temperature) into each seed's run folder. Diagnostic
* only, the core's own figures come from the startup bench.
.include header.spice

* ---------------------------------------------------------------------------
* Bias, about 1 uA into each diode
* ---------------------------------------------------------------------------

Vsup sup 0 3.3
R1   sup b1  2.6meg
R8   sup b8  2.6meg
R1s  sup b1s 2.6meg
R8s  sup b8s 2.6meg

* ---------------------------------------------------------------------------
* Eight repeated Nx=1 units against one unit
* ---------------------------------------------------------------------------

XQ1  b1 b1 0 0 npn13G2 Nx=1 selft=0
XQ8a b8 b8 0 0 npn13G2 Nx=1 selft=0
XQ8b b8 b8 0 0 npn13G2 Nx=1 selft=0
XQ8c b8 b8 0 0 npn13G2 Nx=1 selft=0
XQ8d b8 b8 0 0 npn13G2 Nx=1 selft=0
XQ8e b8 b8 0 0 npn13G2 Nx=1 selft=0
XQ8f b8 b8 0 0 npn13G2 Nx=1 selft=0
XQ8g b8 b8 0 0 npn13G2 Nx=1 selft=0
XQ8h b8 b8 0 0 npn13G2 Nx=1 selft=0

* ---------------------------------------------------------------------------
* One Nx=8 instance against one unit
* ---------------------------------------------------------------------------

XQ1s b1s b1s 0 0 npn13G2 Nx=1 selft=0
XQ8s b8s b8s 0 0 npn13G2 Nx=8 selft=0

.control
set num_threads=1
op

* refer both to equal currents, because R feeds each side a slightly
* different current
let vt = 1.018 * 1.380649e-23 * 300.15 / 1.602176634e-19
let i1 = (3.3 - v(b1)) / 2.6e6
let i8 = (3.3 - v(b8)) / 2.6e6
let i1s = (3.3 - v(b1s)) / 2.6e6
let i8s = (3.3 - v(b8s)) / 2.6e6
let split = (v(b1) - v(b8) - vt * ln(i1 / i8)) * 1e3
let single = (v(b1s) - v(b8s) - vt * ln(i1s / i8s)) * 1e3
let ideal = vt * ln(8) * 1e3
echo "dvbe_split_mv = $&split"
echo "dvbe_single_mv = $&single"
echo "dvbe_ideal_mv = $&ideal"
.endc

.end
