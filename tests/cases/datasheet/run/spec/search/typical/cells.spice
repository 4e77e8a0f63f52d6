* The cells of bench search
* core, extracted by the project
* core
.subckt core vdda vss
.ends
* bank, extracted by Magic
.subckt bank vdda vss
.ends
* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
.ends
* startup
.subckt startup vdda vss
.ends
* buffer
.subckt buffer vdda vss
.ends
