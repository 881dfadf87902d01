* lsup: 1.2 V to 3.3 V level shifter with reset keeper
.subckt lsup IN INB VDDD VDDA VSS OUT OUTB

* pull-downs, wide so 1.08 V on the gate at -40 C beats the cross pair
XMN1 OUTB IN VSS VSS sg13_hv_nmos w=6u l=0.45u
XMN2 OUT INB VSS VSS sg13_hv_nmos w=6u l=0.45u

* cross-coupled loads, unequal so the pair powers up in its reset state
* While VDDA ramps with VDDD still below a threshold, neither pull-down
* conducts and both loads pull their outputs up together. XMP2 has eight
* times the W/L of XMP1, in weak inversion as well, so OUTB leads from 0 V of
* supply, XMP1 turns off and XMNK takes OUT low. A matched pair regenerated
* from its own mismatch near 0.8 V and stopped the power-up transient.
XMP1 OUT OUTB VDDA VDDA sg13_hv_pmos w=0.5u l=4u
XMP2 OUTB OUT VDDA VDDA sg13_hv_pmos w=1u l=1u

* keeper toward OUT low
* The pull-up on OUTB runs all the time and fights XMN1 while IN is high. The
* diode drop leaves the gated device near threshold, which keeps that current
* in the tens of nA without a bias line. It brings a shifter back to its
* reset state when VDDD goes away with VDDA up.
XMPD KEEP KEEP VDDA VDDA sg13_hv_pmos w=0.3u l=10u
XMPK OUTB IN KEEP VDDA sg13_hv_pmos w=0.3u l=10u

* OUTB high pulls OUT low. It carries no static current in either state.
XMNK OUT OUTB VSS VSS sg13_hv_nmos w=1u l=1u

* each output held toward its reset rail on fast supply ramps
* The PMOS switch gates on OUT sit over wells at VDDA and lift it with the
* ramp: on a 1 us ramp a 4u by 0.5u gate took OUT above OUTB before any
* device conducted. About 50 fF a side outweighs that gate.
XCD OUT VSS cap_cmim w=6u l=6u
XCU OUTB VDDA cap_cmim w=6u l=6u

.ends lsup
