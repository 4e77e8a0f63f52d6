* ---------------------------------------------------------------------------
* level_up.spice  1.2 V to vdda level shifter
* ---------------------------------------------------------------------------

.subckt level_up vddd vdda vss in out outb

* input inverter on vddd
XMPI inb in vddd vddd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; 2:1 for a balanced trip
XMNI inb in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; minimum width

* pull-downs
XMN1 outb in vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; beats XMP1 at 1.08 V drive
XMN2 out inb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; beats XMP2 at 1.08 V drive

* cross-coupled loads
XMP1 outb out vdda vdda sg13_hv_pmos w=0.6u l=1.5u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u   ; twice XMP2, wins the power-up race
XMP2 out outb vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; weak, long channel

* Holds out low while vddd is absent. Both pull-downs are then off, and this
* device makes out the side that loses the power-up race.
XMN3 out outb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; keeper, stronger than XMP2

* Couples outb to vdda during a fast ramp. Below the PMOS threshold XMP1
* cannot follow vdda, and outb would lag by up to 0.8 V at ss, -40 C.
XCB outb vdda cap_cmim w=10u l=10u                                                            ; 150 fF, lag under 0.2 V

.ends level_up
