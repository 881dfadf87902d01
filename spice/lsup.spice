* lsup: 1.2 V to 3.3 V level shifter with reset keeper
.subckt lsup IN INB VDDD VDDA VSS OUT OUTB

* pull-downs, wide so 1.08 V on the gate at -40 C beats the cross pair
XMN1 OUTB IN VSS VSS sg13_hv_nmos w=6u l=0.45u
XMN2 OUT INB VSS VSS sg13_hv_nmos w=6u l=0.45u

* cross-coupled loads, long and narrow to lose the fight
XMP1 OUT OUTB VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XMP2 OUTB OUT VDDA VDDA sg13_hv_pmos w=0.5u l=2u

* keeper toward OUT low
* The pull-up on OUTB runs all the time and fights XMN1 while IN is high. The
* diode drop leaves the gated device near threshold, which keeps that current
* in the tens of nA without a bias line.
XMPD KEEP KEEP VDDA VDDA sg13_hv_pmos w=0.3u l=10u
XMPK OUTB IN KEEP VDDA sg13_hv_pmos w=0.3u l=10u

* OUTB high pulls OUT low, so the pair falls toward its reset state while VDDA
* ramps with both inputs low. It carries no static current in either state.
XMNK OUT OUTB VSS VSS sg13_hv_nmos w=0.5u l=1u

.ends lsup
