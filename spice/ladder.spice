* gridtrim-pga gain ladder: 40 kOhm rppd string, one tap to INN
.subckt ladder VOUT VCM INN SEL0 SEL1 SEL2 SEL3 SEL4 SELB0 SELB1 SELB2 SELB3 SELB4 VDDA VSS

* string from VCM up, sixteen units of about 2.5 kOhm
* each tap lies at exactly 1/G of the span (G = 1.9953, 3.9811, 7.9433, 15.849), so
* unit lengths differ slightly per segment; R = 12.7 Ohm + 32.4 Ohm/um at w = 8u
* (tt), about 0.5% above the figures below, which set only the ratios
* 8 um wide: the kit's 0.01 um width sigma gave 1 um units about 1% each, and
* 0.11 dB of gain error at 24 dB in the worst of 20 seeds
* 24 dB tap, 2523.8 Ohm
XR1 VCM T4 VSS rppd w=8u l=77.91u
* 18 dB tap, 2511.9 Ohm
XR2 T4 T3 VSS rppd w=8u l=77.54u
* 12 dB tap, 2 x 2505.9 Ohm
XR3A T3 S3 VSS rppd w=8u l=77.36u
XR3B S3 T2 VSS rppd w=8u l=77.36u
* 6 dB tap, 4 x 2500.0 Ohm
XR4A T2 S4A VSS rppd w=8u l=77.17u
XR4B S4A S4B VSS rppd w=8u l=77.17u
XR4C S4B S4C VSS rppd w=8u l=77.17u
XR4D S4C T1 VSS rppd w=8u l=77.17u
* 0 dB end, 8 x 2494.1 Ohm
XR5A T1 S5A VSS rppd w=8u l=76.99u
XR5B S5A S5B VSS rppd w=8u l=76.99u
XR5C S5B S5C VSS rppd w=8u l=76.99u
XR5D S5C S5D VSS rppd w=8u l=76.99u
XR5E S5D S5E VSS rppd w=8u l=76.99u
XR5F S5E S5F VSS rppd w=8u l=76.99u
XR5G S5F S5G VSS rppd w=8u l=76.99u
XR5H S5G VOUT VSS rppd w=8u l=76.99u

* tap switches, transmission gates of about 1 kOhm at slow_cold
* INN draws only base current, so no DC current flows through a switch
XN0 VOUT SEL0 INN VSS sg13_hv_nmos w=4u l=0.5u
XP0 VOUT SELB0 INN VDDA sg13_hv_pmos w=4u l=0.5u
XN1 T1 SEL1 INN VSS sg13_hv_nmos w=4u l=0.5u
XP1 T1 SELB1 INN VDDA sg13_hv_pmos w=4u l=0.5u
XN2 T2 SEL2 INN VSS sg13_hv_nmos w=4u l=0.5u
XP2 T2 SELB2 INN VDDA sg13_hv_pmos w=4u l=0.5u
XN3 T3 SEL3 INN VSS sg13_hv_nmos w=4u l=0.5u
XP3 T3 SELB3 INN VDDA sg13_hv_pmos w=4u l=0.5u
XN4 T4 SEL4 INN VSS sg13_hv_nmos w=4u l=0.5u
XP4 T4 SELB4 INN VDDA sg13_hv_pmos w=4u l=0.5u

* wire loads, INN runs to five switches and the op amp
XWINN INN VSS cparasitic c=30f
XWOUT VOUT VSS cparasitic c=20f
.ends ladder
