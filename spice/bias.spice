* bias: self-biased delta-VBE current reference with start-up and supply monitor

.subckt bias VDDA VSS NB PB NC PC BIAS_OK

* core pmos mirror, unit source and cascode per branch
XP1 a1 PB VDDA VDDA sg13_hv_pmos w=4u l=2u
XP1C A PC a1 VDDA sg13_hv_pmos w=4u l=1u
XP2 b1 PB VDDA VDDA sg13_hv_pmos w=4u l=2u
XP2C PB PC b1 VDDA sg13_hv_pmos w=4u l=1u

* npn cascodes
* Gates on A, which sits one follower drop above the bases. The follower is
* narrower than these, so both collectors sit near 1 V at every corner.
XN1C A A c1 VSS sg13_hv_nmos w=4u l=1u
XN2C PB A c2 VSS sg13_hv_nmos w=4u l=1u

* delta-VBE pair, one unit against eight
* self-heating off: a few uW rise a device by 0.02 K, and the model's
* thermal node returns NaN at -40 C
XQ1 c1 VB VSS VSS npn13G2 selft=0
XQ2A c2 VB e2 VSS npn13G2 selft=0
XQ2B c2 VB e2 VSS npn13G2 selft=0
XQ2C c2 VB e2 VSS npn13G2 selft=0
XQ2D c2 VB e2 VSS npn13G2 selft=0
XQ2E c2 VB e2 VSS npn13G2 selft=0
XQ2F c2 VB e2 VSS npn13G2 selft=0
XQ2G c2 VB e2 VSS npn13G2 selft=0
XQ2H c2 VB e2 VSS npn13G2 selft=0
* about 56 kohm, VT*ln8 across it for 1.0 uA at 27 C
XR e2 VSS VSS rppd w=1u l=215.5u b=0

* base follower
XF VDDA A VB VSS sg13_hv_nmos w=0.5u l=4u
* two units, the second one takes the reference branch current
XFS1 VB NB VSS VSS sg13_hv_nmos w=2u l=2u
XFS2 VB NB VSS VSS sg13_hv_nmos w=2u l=2u

* NB, a replica of the unit sink under its cascode
* drawn 6u by 6u for its flicker noise, which every NB-fed source copies
XPN vn1 PB VDDA VDDA sg13_hv_pmos w=4u l=2u
XPNC NB PC vn1 VDDA sg13_hv_pmos w=4u l=1u
XNNC NB NC vn2 VSS sg13_hv_nmos w=2u l=1u
XNN vn2 NB VSS VSS sg13_hv_nmos w=6u l=6u

* NC, cascode replica over a triode device
* The triode drop follows the unit sink's saturation voltage with about
* 0.15 to 0.25 V to spare from slow_cold to fast_hot.
XPC vc1 PB VDDA VDDA sg13_hv_pmos w=4u l=2u
XPCC NC PC vc1 VDDA sg13_hv_pmos w=4u l=1u
XNCT NC NC vc2 VSS sg13_hv_nmos w=2u l=1u
XNCB vc2 NC VSS VSS sg13_hv_nmos w=0.5u l=5.8u

* PC, the same for the pmos side
XPPT PC PC vp1 VDDA sg13_hv_pmos w=4u l=1u
XPPB vp1 PC VDDA VDDA sg13_hv_pmos w=1u l=5.15u
XNPC PC NC vp2 VSS sg13_hv_nmos w=2u l=1u
XNP vp2 NB VSS VSS sg13_hv_nmos w=2u l=2u

* start-up
* X is pulled up by 0.1 to 0.5 uA and pulled down by a unit sink, so it is
* low once the core runs above about a third of its current. The two diodes
* keep X from kicking before VDDA can hold the core on, which avoids a
* relaxation oscillation on slow ramps.
XSU1 su1 su1 VDDA VDDA sg13_hv_pmos w=2u l=1u
XSU2 su2 su2 su1 su1 sg13_hv_pmos w=2u l=1u
XSU X VSS su2 su2 sg13_hv_pmos w=0.5u l=40u
XSD X NB VSS VSS sg13_hv_nmos w=2u l=2u
* Kick devices, long enough to limit the overshoot of A (collectors 1.05 V
* at most), short enough to pull the several pF on PB and PC (the trim DAC's
* 128 sources) down in 3.4 us at slow_cold; 200 um took 20 us.
XSB PB X VSS VSS sg13_hv_nmos w=0.5u l=20u
XSC PC X VSS VSS sg13_hv_nmos w=0.5u l=20u

* monitor reference, VBE plus a PTAT drop (about 1.09 V, flat within 10 mV)
XPR vr1 PB VDDA VDDA sg13_hv_pmos w=4u l=2u
XPRC VREF PC vr1 VDDA sg13_hv_pmos w=4u l=1u
XRX VREF VB VSS rppd w=0.5u l=808u b=0

* supply divider, about 4 Mohm
* The bottom segment is shorted while BIAS_OK is low, which sets the rising
* threshold near 2.8 V and the falling one near 2.7 V.
XRD1 VDDA D VSS rppd w=0.5u l=230.8u b=19
XRD2 D E VSS rppd w=0.5u l=193.3u b=14
XRD3 E VSS VSS rppd w=0.5u l=182u b=0
XSW E OKB VSS VSS sg13_hv_nmos w=1u l=0.5u

* comparator, LOW is high while the supply is below threshold
XCT ct NB VSS VSS sg13_hv_nmos w=2u l=2u
XCM1 o1 VREF ct VSS sg13_hv_nmos w=4u l=2u
XCM2 LOW D ct VSS sg13_hv_nmos w=4u l=2u
XCL1 o1 o1 VDDA VDDA sg13_hv_pmos w=4u l=2u
XCL2 LOW o1 VDDA VDDA sg13_hv_pmos w=4u l=2u

* DL is high below about 1.8 V at fast_hot and 2.3 V at slow_cold, where
* neither X nor the comparator can be trusted
XDN DL D VSS VSS sg13_hv_nmos w=0.5u l=4u
* pull-up, about 3.5 Mohm, which conducts from 0 V of supply and so holds DL
* high while XDN is off; it costs 0.84 uA at 3.0 V and 1.0 uA at 3.6 V
XRDL VDDA DL VSS rppd w=0.5u l=336.5u b=19

* BIAS_OK = not (X or LOW or DL)
XGP1 g1 X VDDA VDDA sg13_hv_pmos w=1u l=1u
XGP2 g2 LOW g1 VDDA sg13_hv_pmos w=1u l=1u
XGP3 OK DL g2 VDDA sg13_hv_pmos w=1u l=1u
XGN1 OK X VSS VSS sg13_hv_nmos w=0.5u l=1u
XGN2 OK LOW VSS VSS sg13_hv_nmos w=0.5u l=1u
XGN3 OK DL VSS VSS sg13_hv_nmos w=0.5u l=1u
XIP1 OKB OK VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XIN1 OKB OK VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XIP2 BIAS_OK OKB VDDA VDDA sg13_hv_pmos w=2u l=0.5u
XIN2 BIAS_OK OKB VSS VSS sg13_hv_nmos w=1u l=0.5u

* wire loads inside the cell
XW1 VB VSS cparasitic c=20f
XW2 c2 VSS cparasitic c=20f
XW3 NB VSS cparasitic c=30f
XW4 PB VSS cparasitic c=30f
XW5 NC VSS cparasitic c=30f
XW6 PC VSS cparasitic c=30f

.ends bias
