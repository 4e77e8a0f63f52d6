published: search over the pair offsets of the Survivor paper's Table 1
* ---------------------------------------------------------------------------
* published.sp  search with the published pair offsets
* ---------------------------------------------------------------------------
* Offsets of Table 1 of "Achieving Less Than 2% 3-sigma Mismatch with Minimum
* Channel-Length CMOS Devices" (Gupta, Rincon-Mora), as threshold shifts on
* D2 of each pair. rotation moves pair k's offset to pair k - rotation, so 4
* puts the -1.0 mV offset on pair 1.

* Supplies ramp up from 0 V over 1 us, as in the search bench
.param ramped=1 tramp=1u tdelay_a=0 tdelay_d=0 ten=1u tend=160u
.param tgate=1 tburst=1 wburst=1u pburst=2
.param rotation=0

.include benches/harness.inc

VF   force_src 0 0
VFS  fswap_src 0 0
VFC0 fc0_src   0 0
VFC1 fc1_src   0 0
VFC2 fc2_src   0 0

.csparam tend_s={tend}
.csparam rotation_s={rotation}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* compose would read "2.3m -1.5m" as one difference, so each entry is set alone
let table = vector(8)
let table[0] = 3.1m
let table[1] = 4.2m
let table[2] = 2.3m
let table[3] = -1.5m
let table[4] = -2.6m
let table[5] = -1.0m
let table[6] = 1.5m
let table[7] = 2.8m
let offsets = table
let pair = 0
dowhile pair < 8
  let source = pair + rotation_s - 8*floor((pair + rotation_s)/8)
  let offsets[pair] = table[source]
  let pair = pair + 1
end
* The bank is simulated from its extraction, which names each D2 by its
* two fingers in Magic's order (pair 0 is x22 and x80). Both fingers take
* the shift. A redrawn bank renumbers them, and ngspice then stops on the
* unknown name.
let shift = offsets[0]
alter n.xdut.xbank.x22.nsg13_hv_pmos delvto = $&shift
alter n.xdut.xbank.x80.nsg13_hv_pmos delvto = $&shift
let shift = offsets[1]
alter n.xdut.xbank.x81.nsg13_hv_pmos delvto = $&shift
alter n.xdut.xbank.x147.nsg13_hv_pmos delvto = $&shift
let shift = offsets[2]
alter n.xdut.xbank.x33.nsg13_hv_pmos delvto = $&shift
alter n.xdut.xbank.x86.nsg13_hv_pmos delvto = $&shift
let shift = offsets[3]
alter n.xdut.xbank.x116.nsg13_hv_pmos delvto = $&shift
alter n.xdut.xbank.x163.nsg13_hv_pmos delvto = $&shift
let shift = offsets[4]
alter n.xdut.xbank.x96.nsg13_hv_pmos delvto = $&shift
alter n.xdut.xbank.x128.nsg13_hv_pmos delvto = $&shift
let shift = offsets[5]
alter n.xdut.xbank.x5.nsg13_hv_pmos delvto = $&shift
alter n.xdut.xbank.x66.nsg13_hv_pmos delvto = $&shift
let shift = offsets[6]
alter n.xdut.xbank.x6.nsg13_hv_pmos delvto = $&shift
alter n.xdut.xbank.x78.nsg13_hv_pmos delvto = $&shift
let shift = offsets[7]
alter n.xdut.xbank.x162.nsg13_hv_pmos delvto = $&shift
alter n.xdut.xbank.x165.nsg13_hv_pmos delvto = $&shift
echo $&offsets > published_offsets.txt

save v(done) v(window)
+ v(sel_s0) v(sel_s1) v(sel_s2) v(sel_s3) v(sel_s4) v(sel_s5) v(sel_s6) v(sel_s7) v(sel_s8)
+ v(sel_a0) v(sel_a1) v(sel_a2) v(sel_a3) v(sel_a4) v(sel_a5) v(sel_a6) v(sel_a7)
+ v(sel_b0) v(sel_b1) v(sel_b2) v(sel_b3) v(sel_b4) v(sel_b5) v(sel_b6) v(sel_b7)
tran 10n $&tend_s 0 50n
rusage time
wrdata published_main.txt v(done) v(window)
+ v(sel_s0) v(sel_s1) v(sel_s2) v(sel_s3) v(sel_s4) v(sel_s5) v(sel_s6) v(sel_s7) v(sel_s8)
+ v(sel_a0) v(sel_a1) v(sel_a2) v(sel_a3) v(sel_a4) v(sel_a5) v(sel_a6) v(sel_a7)
+ v(sel_b0) v(sel_b1) v(sel_b2) v(sel_b3) v(sel_b4) v(sel_b5) v(sel_b6) v(sel_b7)
.endc
.end
