tutsen buffer offset as a unity follower, one mismatch seed
* ---------------------------------------------------------------------------
* buffer_offset.sp  Buffer input offset at the output level
* ---------------------------------------------------------------------------

* Run by make error-split, which writes header.spice (kit mismatch
* sections, seed, temperature, celsius) into each seed's run folder.
.include header.spice

.include ../cells/output.spice
.include ../cells/buffer.spice

* ---------------------------------------------------------------------------
* Output block on an exact PTAT 2I, as in output_match
* ---------------------------------------------------------------------------

* 2I is 8 uA at 27 C and scaled with absolute temperature, so vpt and
* the buffer's tail sit near their levels in the IP.
.param icore={8u * (celsius + 273.15) / 300.15}

VDDA  vdda 0 {vdd}
XU1   vg vg sc sc sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
XU2   vg vg sc sc sg13_hv_pmos w=15.5u l=10u ng=1 as=5.27p ad=5.27p ps=31.7u pd=31.7u
ICORE vg 0 {icore}
XOUT  vdda 0 sc vg vpt output

* ---------------------------------------------------------------------------
* Buffer, unity follower into the ADC load
* ---------------------------------------------------------------------------

XBUF  vdda 0 sc vdda 0 vpt vout vout buffer
Cadc  vout 0 2p

.control
set num_threads=1
op
let offset_mv = 1000 * (v(vout) - v(vpt))
let vout_v = v(vout)
echo "offset_mv = $&offset_mv"
echo "vout_v = $&vout_v"
.endc

.end
