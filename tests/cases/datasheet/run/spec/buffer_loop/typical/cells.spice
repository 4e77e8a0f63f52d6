* The cells of bench buffer_loop
* buffer
.subckt buffer vdda vss
.ends
