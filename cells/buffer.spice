* ---------------------------------------------------------------------------
* buffer.spice  two-stage Miller follower into the ADC
* ---------------------------------------------------------------------------

.subckt buffer vdda vss sc en enb vin vfb vout

* ---------------------------------------------------------------------------
* Bias from sc, gated by en
* ---------------------------------------------------------------------------
XMS1  ts    enb  vdda vdda sg13_hv_pmos w=4u   l=0.5u ng=1  as=1.6p  ad=1.6p  ps=8.8u   pd=8.8u  ; switch, under 5 mV
XMT   tail  sc   ts   vdda sg13_hv_pmos w=20u  l=10u  ng=2  as=4.0p  ad=4.0p  ps=22.8u  pd=22.8u  ; W/L of Mr, 2I = 8 uA
XMS2  ls    enb  vdda vdda sg13_hv_pmos w=8u   l=0.5u ng=1  as=3.2p  ad=3.2p  ps=16.8u  pd=16.8u  ; switch, under 5 mV
XML   vout  sc   ls   vdda sg13_hv_pmos w=40u  l=10u  ng=4  as=8.0p  ad=8.0p  ps=44.8u  pd=44.8u  ; twice Mr's W/L, 16 uA

* ---------------------------------------------------------------------------
* Input pair, vfb is the minus input
* ---------------------------------------------------------------------------
XMP1  d1    vfb  tail tail sg13_hv_pmos w=100u l=10u  ng=10 as=20p   ad=20p   ps=120u   pd=120u  ; 1000 um2, 0.20 mV pair sigma
XMP2  d2    vin  tail tail sg13_hv_pmos w=100u l=10u  ng=10 as=20p   ad=20p   ps=120u   pd=120u  ; 1000 um2, 0.20 mV pair sigma

* ---------------------------------------------------------------------------
* Load mirror, three in series
* ---------------------------------------------------------------------------
* L of 30 um keeps the load's input-referred offset near 0.14 mV at 4 uA.
XMN1A n1a   d1   vss  vss  sg13_hv_nmos w=6u   l=10u  ng=1  as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u  ; 30 um stack
XMN1B n1b   d1   n1a  vss  sg13_hv_nmos w=6u   l=10u  ng=1  as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u
XMN1C d1    d1   n1b  vss  sg13_hv_nmos w=6u   l=10u  ng=1  as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u
XMN2A n2a   d1   vss  vss  sg13_hv_nmos w=6u   l=10u  ng=1  as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u  ; 30 um stack
XMN2B n2b   d1   n2a  vss  sg13_hv_nmos w=6u   l=10u  ng=1  as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u
XMN2C d2    d1   n2b  vss  sg13_hv_nmos w=6u   l=10u  ng=1  as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u

* ---------------------------------------------------------------------------
* Second stage and compensation
* ---------------------------------------------------------------------------
* Four copies of the load stack at four times its current, so the first
* stage sits at the load's own Vgs and has no systematic offset at any corner.
XMN5AA n50a  d2   vss  vss  sg13_hv_nmos w=6u   l=10u  ng=1  as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u  ; copy 1 of the load stack
XMN5AB n50b  d2   n50a vss  sg13_hv_nmos w=6u   l=10u  ng=1  as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u
XMN5AC vout  d2   n50b vss  sg13_hv_nmos w=6u   l=10u  ng=1  as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u
XMN5BA n51a  d2   vss  vss  sg13_hv_nmos w=6u   l=10u  ng=1  as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u  ; copy 2 of the load stack
XMN5BB n51b  d2   n51a vss  sg13_hv_nmos w=6u   l=10u  ng=1  as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u
XMN5BC vout  d2   n51b vss  sg13_hv_nmos w=6u   l=10u  ng=1  as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u
XMN5CA n52a  d2   vss  vss  sg13_hv_nmos w=6u   l=10u  ng=1  as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u  ; copy 3 of the load stack
XMN5CB n52b  d2   n52a vss  sg13_hv_nmos w=6u   l=10u  ng=1  as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u
XMN5CC vout  d2   n52b vss  sg13_hv_nmos w=6u   l=10u  ng=1  as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u
XMN5DA n53a  d2   vss  vss  sg13_hv_nmos w=6u   l=10u  ng=1  as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u  ; copy 4 of the load stack
XMN5DB n53b  d2   n53a vss  sg13_hv_nmos w=6u   l=10u  ng=1  as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u
XMN5DC vout  d2   n53b vss  sg13_hv_nmos w=6u   l=10u  ng=1  as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u
XRZ   d2    cz   vss  rppd w=2u l=320u b=0  ; 42 kOhm, zero placed on the second pole
XCC   cz    vout cap_cmim w=82u l=82u  ; 10 pF, unity gain near 0.5 MHz, below the mirror pole

* ---------------------------------------------------------------------------
* Off state
* ---------------------------------------------------------------------------
XMD1  d2    enb  vss  vss  sg13_hv_nmos w=1u   l=0.5u ng=1  as=0.5p  ad=0.5p  ps=3u     pd=3u  ; holds the second stage off
XMD2  vout  enb  vss  vss  sg13_hv_nmos w=1u   l=0.5u ng=1  as=0.5p  ad=0.5p  ps=3u     pd=3u  ; output to ground

* wire, est.
CW1   tail  vss  30f
CW2   d2    vss  30f
CW3   vout  vss  60f

.ends buffer
