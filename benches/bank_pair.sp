tutsen bank unit pair mirror error through its own switches
* ---------------------------------------------------------------------------
* bank_pair.sp  Pair 0 mirror error, bank alone
* ---------------------------------------------------------------------------

.include cells/bank.spice

.param ibias = 4u

* ---------------------------------------------------------------------------
* Supplies and select levels
* ---------------------------------------------------------------------------

VDDA vdda 0 {vdd}
VHI  hi   0 {vdd}
VLO  lo   0 0

* sc is held 1.2 V below vdda, about where the output mirror's diode puts it.
VSC  sc   0 {vdd-1.2}

* ---------------------------------------------------------------------------
* Pair 0 on the S bus, as the core uses the survivor
* ---------------------------------------------------------------------------

* D2 is the diode side, as on the core's Q2 branch. The bias follows
* absolute temperature like the core's own current.
VD2    vg diode 0
BDIODE diode 0 i = {ibias} * (temper + 273.15) / 300.15

* D1's drain is held at the diode's level, so both devices see one gate,
* one source and one drain voltage.
EHOLD  hold 0 vg 0 1
VD1    hold sl 0

* Pair 0 on the S bus and every other pair parked. The A and B buses and
* the tails see only open switches, so they are tied to sc.
Xbank vdda 0 sc vg sl vg sc sc sc sc sc sc
+ hi lo lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ bank

.control
set num_threads=1
op
let id1 = -i(vd1)
let id2 = i(vd2)
let e = (id2 - id1) / id1 * 100
let iua = id2 * 1e6
let vsg = v(sc) - v(vg)
echo "pair_error_pct = $&e"
echo "pair_current_ua = $&iua"
echo "pair_vsg_v = $&vsg"
.endc

.end
