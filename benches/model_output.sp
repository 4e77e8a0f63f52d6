model_output: output mirror ratio and buffer offset, -40 27 125 C
* ---------------------------------------------------------------------------
* model_output.sp  Mo to Mr ratio and buffer offset for the model
* ---------------------------------------------------------------------------

* Run by scripts/model_bench.py, which puts the corner's header and
* netlist in front. The core is an exact PTAT 2I through two unit-pair
* devices, as in output_match.sp, and the buffer has its own supply so
* that the current from vdda is Mr's and Mo's alone.

VDDA  vdda 0 {vdd}
VDDB  vddb 0 {vdd}

* 2I is 8 uA at 27 C
BCORE vg 0 i = 8u * (temper + 273.15) / 300.15
XU1   vg vg sc sc sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XU2   vg vg sc sc sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XOUT  vdda 0 sc vg vpt output

* buffer as a unity follower into the ADC load
XBUF  vddb 0 sc vddb 0 vpt vout vout buffer
Cadc  vout 0 2p

.control
set num_threads=1
foreach celsius -40 27 125
  option temp=$celsius
  echo "section $celsius"
  op
  let icore = 8u * ($celsius + 273.15) / 300.15
  let mirror = (-i(vdda) - icore) / icore
  let offset_v = v(vout) - v(vpt)
  let vpt_v = v(vpt)
  print mirror offset_v vpt_v
end
.endc

.end
