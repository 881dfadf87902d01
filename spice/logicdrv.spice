* logicdrv: hv buffer on VDDD ahead of each up-shifter input pair
.subckt logicdrv A VDDD VSS Y YB

* With VDDD off neither stage can drive high, so Y and YB sink toward VSS
* and the up-shifter keeper sets the reset state.
XMN1 YB A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP1 YB A VDDD VDDD sg13_hv_pmos w=1u l=0.4u

XMN2 Y YB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP2 Y YB VDDD VDDD sg13_hv_pmos w=1u l=0.4u

.ends logicdrv
