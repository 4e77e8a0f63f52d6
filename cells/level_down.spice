* ---------------------------------------------------------------------------
* level_down.spice  vdda-domain bit to 1.2 V logic
* ---------------------------------------------------------------------------

.subckt level_down vddd vss in out

* first inverter, gate takes vdda swing
XMP1 mid in vddd vddd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; 2:1 for a balanced trip
XMN1 mid in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; minimum width

* second inverter
XMP2 out mid vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; drives a logic input and wire
XMN2 out mid vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; drives a logic input and wire

.ends level_down
