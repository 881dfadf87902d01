* gridtrim-pga analog level: every analog block and the level shifters
.subckt pga_analog VIN VCM VOUT VDDA VDDD VSS
+ T0 T1 T2 T3 T4 T5 T6 TAP0 TAP1 TAP2 TAP3 TAP4 CAL FB CMN LATCH CMP BIAS_OK

Xbias VDDA VSS NB PB NC PC BOKH bias
Xopamp INP INN VOUT VDDA VSS NB PB NC PC TRIML TRIMR opamp
Xladder VOUT VCM INN SEL0 SEL1 SEL2 SEL3 SEL4 SELB0 SELB1 SELB2 SELB3 SELB4 VDDA VSS ladder
Xcalsw VIN VCM INP INN VOUT CALH CALHB FBH FBHB CMNH CMNHB VDDA VSS calsw
Xtrimdac TRIML TRIMR D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6
+ CALH CALHB PB PC VDDA VSS trimdac
Xcomparator VOUT VCM CLKH Q QB VDDA VSS NB PB comparator

* decision and BIAS_OK down to the logic
Xdowncmp Q VDDD VSS CMP lsdown
Xdownbias BOKH VDDD VSS BIAS_OK lsdown

* control up to VDDA, one driver and shifter a signal
* the shifter's keeper pulls OUT low with VDDD absent; CAL, FB and T6 reset
* high, so their shifters are wired inverted and the keeper gives the reset state
Xdrvcal CAL VDDD VSS CALY CALYB logicdrv
Xupcal CALYB CALY VDDD VDDA VSS CALHB CALH lsup
Xdrvfb FB VDDD VSS FBY FBYB logicdrv
Xupfb FBYB FBY VDDD VDDA VSS FBHB FBH lsup
Xdrvcmn CMN VDDD VSS CMNY CMNYB logicdrv
Xupcmn CMNY CMNYB VDDD VDDA VSS CMNH CMNHB lsup
Xdrvlatch LATCH VDDD VSS LATCHY LATCHYB logicdrv
Xuplatch LATCHY LATCHYB VDDD VDDA VSS CLKH CLKHB lsup

Xdrvt0 T0 VDDD VSS T0Y T0YB logicdrv
Xupt0 T0Y T0YB VDDD VDDA VSS D0 DB0 lsup
Xdrvt1 T1 VDDD VSS T1Y T1YB logicdrv
Xupt1 T1Y T1YB VDDD VDDA VSS D1 DB1 lsup
Xdrvt2 T2 VDDD VSS T2Y T2YB logicdrv
Xupt2 T2Y T2YB VDDD VDDA VSS D2 DB2 lsup
Xdrvt3 T3 VDDD VSS T3Y T3YB logicdrv
Xupt3 T3Y T3YB VDDD VDDA VSS D3 DB3 lsup
Xdrvt4 T4 VDDD VSS T4Y T4YB logicdrv
Xupt4 T4Y T4YB VDDD VDDA VSS D4 DB4 lsup
Xdrvt5 T5 VDDD VSS T5Y T5YB logicdrv
Xupt5 T5Y T5YB VDDD VDDA VSS D5 DB5 lsup
Xdrvt6 T6 VDDD VSS T6Y T6YB logicdrv
Xupt6 T6YB T6Y VDDD VDDA VSS DB6 D6 lsup

Xdrvtap0 TAP0 VDDD VSS TAP0Y TAP0YB logicdrv
Xuptap0 TAP0Y TAP0YB VDDD VDDA VSS SEL0 SELB0 lsup
Xdrvtap1 TAP1 VDDD VSS TAP1Y TAP1YB logicdrv
Xuptap1 TAP1Y TAP1YB VDDD VDDA VSS SEL1 SELB1 lsup
Xdrvtap2 TAP2 VDDD VSS TAP2Y TAP2YB logicdrv
Xuptap2 TAP2Y TAP2YB VDDD VDDA VSS SEL2 SELB2 lsup
Xdrvtap3 TAP3 VDDD VSS TAP3Y TAP3YB logicdrv
Xuptap3 TAP3Y TAP3YB VDDD VDDA VSS SEL3 SELB3 lsup
Xdrvtap4 TAP4 VDDD VSS TAP4Y TAP4YB logicdrv
Xuptap4 TAP4Y TAP4YB VDDD VDDA VSS SEL4 SELB4 lsup

* wire loads on the nets that cross the block
XWNB NB VSS cparasitic c=100f
XWPB PB VSS cparasitic c=100f
XWNC NC VSS cparasitic c=60f
XWPC PC VSS cparasitic c=60f
XWOUT VOUT VSS cparasitic c=80f
XWCM VCM VSS cparasitic c=80f
XWTL TRIML VSS cparasitic c=30f
XWTR TRIMR VSS cparasitic c=30f
.ends pga_analog
