* comparator: clocked sense comparator, PMOS-input preamplifier and latch
.subckt comparator OUT VCM CLKH Q QB VDDA VSS NB PB

* NB is not used, because the preamplifier loads are self-biased diodes.

* preamplifier tail, 3 uA from PB
XMT1 TAIL PB VDDA VDDA sg13_hv_pmos w=4u l=2u
XMT2 TAIL PB VDDA VDDA sg13_hv_pmos w=4u l=2u
XMT3 TAIL PB VDDA VDDA sg13_hv_pmos w=4u l=2u

* input pair, 16 um2 a device for offset
* Bulks go to the common source to keep VSG low at VDDA 3.0 V with VCM 1.6 V.
XMI1 PRE1 OUT TAIL TAIL sg13_hv_pmos w=8u l=2u
XMI2 PRE2 VCM TAIL TAIL sg13_hv_pmos w=8u l=2u

* diode loads, long so their gm and mismatch stay well below the pair's
XML1 PRE1 PRE1 VSS VSS sg13_hv_nmos w=1u l=10u
XML2 PRE2 PRE2 VSS VSS sg13_hv_nmos w=1u l=10u

* latch inputs mirror the loads 2:1
* The preamplifier stays on all the time. The latch draws current only between the
* CLKH edge and its decision, so its mirror ratio costs no static current.
XMA1 DRAIN1 PRE1 FOOT VSS sg13_hv_nmos w=2u l=10u
XMA2 DRAIN2 PRE2 FOOT VSS sg13_hv_nmos w=2u l=10u
XMF FOOT CLKH VSS VSS sg13_hv_nmos w=4u l=0.45u

* regenerative pair
XMN1 LATCH1 LATCH2 DRAIN1 VSS sg13_hv_nmos w=1u l=0.45u
XMN2 LATCH2 LATCH1 DRAIN2 VSS sg13_hv_nmos w=1u l=0.45u
XMP1 LATCH1 LATCH2 VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMP2 LATCH2 LATCH1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u

* precharge while CLKH is low
XMR1 LATCH1 CLKH VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u
XMR2 LATCH2 CLKH VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u
XMR3 DRAIN1 CLKH VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u
XMR4 DRAIN2 CLKH VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u

* output inverters, both outputs low in reset
* OUT above VCM starves PRE1, so LATCH1 stays high and LATCH2 falls.
XMQN Q LATCH2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMQP Q LATCH2 VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XMBN QB LATCH1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMBP QB LATCH1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u

.ends comparator
