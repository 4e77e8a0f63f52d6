* The cells of bench startup
* core, extracted by the project
* core
.subckt core vdda vss
.ends
* bank, extracted by Magic
.subckt bank vdda vss
.ends
* startup
.subckt startup vdda vss
.ends
