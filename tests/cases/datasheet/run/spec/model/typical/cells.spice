* The cells of bench model
* core, extracted by the project
* core
.subckt core vdda vss
.ends
* bank, extracted by Magic
.subckt bank vdda vss
* output
x1 a b c
.ends
* output
.subckt output vdda vss
.ends
