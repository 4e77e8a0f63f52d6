model_bank: mirror error of each unit pair through its own switches
* ---------------------------------------------------------------------------
* model_bank.sp  pair errors of the bank for the model
* ---------------------------------------------------------------------------

* Run by scripts/model_bench.py, which puts the corner's header and
* netlist in front and sets search_celsius. Each pair in turn is measured
* as bank_pair.sp measures pair 0.

.param ibias = 4u

* ---------------------------------------------------------------------------
* Supplies and select levels
* ---------------------------------------------------------------------------

VDDA vdda 0 {vdd}
VHI  hi   0 {vdd}
VLO  lo   0 0

* sc is held 1.2 V below vdda, about where the output mirror's diode puts it.
VSC  sc   0 {vdd-1.2}

* The pair on the S bus is the one whose index equals v(pair).
VPAIR pair 0 0
BS0  s0 0 V = abs(v(pair) - 0) < 0.5 ? {vdd} : 0
BS1  s1 0 V = abs(v(pair) - 1) < 0.5 ? {vdd} : 0
BS2  s2 0 V = abs(v(pair) - 2) < 0.5 ? {vdd} : 0
BS3  s3 0 V = abs(v(pair) - 3) < 0.5 ? {vdd} : 0
BS4  s4 0 V = abs(v(pair) - 4) < 0.5 ? {vdd} : 0
BS5  s5 0 V = abs(v(pair) - 5) < 0.5 ? {vdd} : 0
BS6  s6 0 V = abs(v(pair) - 6) < 0.5 ? {vdd} : 0
BS7  s7 0 V = abs(v(pair) - 7) < 0.5 ? {vdd} : 0
BS0B s0b 0 V = {vdd} - v(s0)
BS1B s1b 0 V = {vdd} - v(s1)
BS2B s2b 0 V = {vdd} - v(s2)
BS3B s3b 0 V = {vdd} - v(s3)
BS4B s4b 0 V = {vdd} - v(s4)
BS5B s5b 0 V = {vdd} - v(s5)
BS6B s6b 0 V = {vdd} - v(s6)
BS7B s7b 0 V = {vdd} - v(s7)

* ---------------------------------------------------------------------------
* Pair under test on the S bus, as the core uses the survivor
* ---------------------------------------------------------------------------

* D2 is the diode side, as on the core's Q2 branch. The bias follows
* absolute temperature like the core's own current.
VD2    vg diode 0
BDIODE diode 0 i = {ibias} * (temper + 273.15) / 300.15

* D1's drain is held at the diode's level, so both devices see one gate,
* one source and one drain voltage.
EHOLD  hold 0 vg 0 1
VD1    hold sl 0

* The boot pair is parked. The A and B buses and the tails see only open
* switches, so they are tied to sc.
Xbank vdda 0 sc vg sl vg sc sc sc sc sc sc
+ s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b s6 s6b s7 s7b lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ bank

.csparam search_temp={search_celsius}

.control
set num_threads=1
foreach celsius -40 27 125
  option temp=$celsius
  echo "section $celsius"
  foreach pair 0 1 2 3 4 5 6 7
    alter vpair dc = $pair
    op
    let pair_error_pct_$pair = (i(vd2) + i(vd1)) / -i(vd1) * 100
    print pair_error_pct_$pair
  end
end

* again at the search temperature, as its own section
let search = search_temp
option temp=$&search
echo "section search"
foreach pair 0 1 2 3 4 5 6 7
  alter vpair dc = $pair
  op
  let pair_error_pct_$pair = (i(vd2) + i(vd1)) / -i(vd1) * 100
  print pair_error_pct_$pair
end
.endc

.end
