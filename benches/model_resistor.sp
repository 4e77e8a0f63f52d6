model_resistor: R1 and the Rout to R1 ratio, -40 27 125 C
* ---------------------------------------------------------------------------
* model_resistor.sp  R1 and Rout/R1 for the model
* ---------------------------------------------------------------------------

* Run by scripts/model_bench.py, which puts the corner's header and
* netlist in front. The segments copy the cells' rppd geometry, as in
* resistor_ratio.sp, and carry the cells' PTAT currents.

* ---------------------------------------------------------------------------
* R1, two segments as in the core
* ---------------------------------------------------------------------------

B1   0   r1  i = 4u * (temper + 273.15) / 300.15
XR1a r1  r1m 0 rppd w=10u l=258u b=0
XR1b r1m 0   0 rppd w=10u l=258u b=0

* ---------------------------------------------------------------------------
* Rout, fourteen segments as in the output block
* ---------------------------------------------------------------------------

BOUT 0     rout  i = 8u * (temper + 273.15) / 300.15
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
foreach celsius -40 27 125
  option temp=$celsius
  echo "section $celsius"
  op
  let scale = ($celsius + 273.15) / 300.15
  let r1_ohm = v(r1) / (4u * scale)
  let ratio = (v(rout) / (8u * scale)) / r1_ohm
  print r1_ohm ratio
end
.endc

.end
