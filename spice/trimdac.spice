* gridtrim-pga trim DAC, 7-bit PTAT current steering between the load nodes
* Typed out by spice/trimdac.py; edit the script, not this file.
.subckt trimdac TRIML TRIMR D0 D1 D2 D3 D4 D5 D6 D0B D1B D2B D3B D4B D5B D6B CAL CALB PB PC VDDA VSS

* unit source w=0.5u l=12u on PB, 1/48 of the bias unit, about 21 nA at tt
* 127 units give a half-range near 16 mV at 27 C, PTAT like the pair's gm
* a set bit sends its current into TRIMR, the mirror's diode side, which moves VOUT up

* bit 0, 1 units
XMS0 S0 PB VDDA VDDA sg13_hv_pmos w=0.5u l=12u ng=1
XMC0 C0 PC S0 VDDA sg13_hv_pmos w=0.5u l=1u ng=1
XML0 TRIML D0 C0 VDDA sg13_hv_pmos w=1u l=0.5u
XMR0 TRIMR D0B C0 VDDA sg13_hv_pmos w=1u l=0.5u

* bit 1, 2 units
XMS1 S1 PB VDDA VDDA sg13_hv_pmos w=1u l=12u ng=2
XMC1 C1 PC S1 VDDA sg13_hv_pmos w=1u l=1u ng=2
XML1 TRIML D1 C1 VDDA sg13_hv_pmos w=1u l=0.5u
XMR1 TRIMR D1B C1 VDDA sg13_hv_pmos w=1u l=0.5u

* bit 2, 4 units
XMS2 S2 PB VDDA VDDA sg13_hv_pmos w=2u l=12u ng=4
XMC2 C2 PC S2 VDDA sg13_hv_pmos w=2u l=1u ng=4
XML2 TRIML D2 C2 VDDA sg13_hv_pmos w=1u l=0.5u
XMR2 TRIMR D2B C2 VDDA sg13_hv_pmos w=1u l=0.5u

* bit 3, 8 units
XMS3 S3 PB VDDA VDDA sg13_hv_pmos w=4u l=12u ng=8
XMC3 C3 PC S3 VDDA sg13_hv_pmos w=4u l=1u ng=8
XML3 TRIML D3 C3 VDDA sg13_hv_pmos w=1u l=0.5u
XMR3 TRIMR D3B C3 VDDA sg13_hv_pmos w=1u l=0.5u

* bit 4, 16 units
XMS4 S4 PB VDDA VDDA sg13_hv_pmos w=8u l=12u ng=16
XMC4 C4 PC S4 VDDA sg13_hv_pmos w=8u l=1u ng=16
XML4 TRIML D4 C4 VDDA sg13_hv_pmos w=1u l=0.5u
XMR4 TRIMR D4B C4 VDDA sg13_hv_pmos w=1u l=0.5u

* bit 5, 32 units
XMS5 S5 PB VDDA VDDA sg13_hv_pmos w=16u l=12u ng=32
XMC5 C5 PC S5 VDDA sg13_hv_pmos w=16u l=1u ng=32
XML5 TRIML D5 C5 VDDA sg13_hv_pmos w=1u l=0.5u
XMR5 TRIMR D5B C5 VDDA sg13_hv_pmos w=1u l=0.5u

* bit 6, 64 units
XMS6 S6 PB VDDA VDDA sg13_hv_pmos w=32u l=12u ng=64
XMC6 C6 PC S6 VDDA sg13_hv_pmos w=32u l=1u ng=64
XML6 TRIML D6 C6 VDDA sg13_hv_pmos w=1u l=0.5u
XMR6 TRIMR D6B C6 VDDA sg13_hv_pmos w=1u l=0.5u

* centre cell: one unit into TRIML at all times, so the load currents balance
* at mid-code (64 units against 63 plus this one) in normal operation
XMSM SM PB VDDA VDDA sg13_hv_pmos w=0.5u l=12u ng=1
XMCM CM PC SM VDDA sg13_hv_pmos w=0.5u l=1u ng=1
XMLM TRIML VSS CM VDDA sg13_hv_pmos w=1u l=0.5u
XMRM VSS VDDA CM VDDA sg13_hv_pmos w=1u l=0.5u

* half-LSB cell: one unit into TRIML while CAL is high, into VSS after it,
* so the search ends centred on zero and the shift leaves with CAL
XMSH SH PB VDDA VDDA sg13_hv_pmos w=0.5u l=12u ng=1
XMCH CH PC SH VDDA sg13_hv_pmos w=0.5u l=1u ng=1
XMLH TRIML CALB CH VDDA sg13_hv_pmos w=1u l=0.5u
XMRH VSS CAL CH VDDA sg13_hv_pmos w=1u l=0.5u

.ends trimdac
