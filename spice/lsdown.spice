* lsdown: 3.3 V to 1.2 V level shifter
.subckt lsdown IN VDDD VSS OUT

* first inverter on VDDD takes the full VDDA swing on its gates
* With IN at VDDA the PMOS gate sits up to 2.5 V above its source and stays off.
XMN1 OUTB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP1 OUTB IN VDDD VDDD sg13_hv_pmos w=1u l=0.4u

XMN2 OUT OUTB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP2 OUT OUTB VDDD VDDD sg13_hv_pmos w=1u l=0.4u

.ends lsdown
