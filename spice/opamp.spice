* gridtrim-pga op amp: npn13G2 pair, class-AB output, tracking Miller nulling
.subckt opamp INP INN OUT VDDA VSS NB PB NC PC TRIML TRIMR

* input pair, four unit npn13G2 a side in common centroid
* self-heating off: a few uW rise a device by 0.02 K, and the model's
* thermal node returns NaN at -40 C
* one unit a side would give 3.7 mV offset sigma from the 10% area spread, four give about 1.9 mV
XQP1 CP INP E VSS npn13G2 selft=0
XQN1 CN INN E VSS npn13G2 selft=0
XQN2 CN INN E VSS npn13G2 selft=0
XQP2 CP INP E VSS npn13G2 selft=0
XQN3 CN INN E VSS npn13G2 selft=0
XQP3 CP INP E VSS npn13G2 selft=0
XQP4 CP INP E VSS npn13G2 selft=0
XQN4 CN INN E VSS npn13G2 selft=0

* tail, 10 uA PTAT from the bias so gm = Ic/VT holds over temperature
* no cascode: E sits only 0.7 V above VSS at slow_cold
XMT E NB VSS VSS sg13_hv_nmos w=20u l=2u

* cascode gate follows E by two diode drops, so VCE is one VGS (0.5 to 0.7 V)
* XMGA is wide to keep that VGS low: the collector of a cut-off input lags E
* when INN jumps during a gain change, and VCE peaks 0.6 V above its rest value
XMGS VG PB VDDA VDDA sg13_hv_pmos w=4u l=2u
XMGB VG VG Y VSS sg13_hv_nmos w=2u l=1u
XMGA Y Y E VSS sg13_hv_nmos w=8u l=1u
* returns the 1 uA of the level shift so the pair keeps its 10 uA
XMGR E NB VSS VSS sg13_hv_nmos w=2u l=2u

* collector cascodes, 5 uA each at the density of XMGB
XMCP TRIML VG CP VSS sg13_hv_nmos w=10u l=1u
XMCN TRIMR VG CN VSS sg13_hv_nmos w=10u l=1u

* 0.3 uA bleeds keep each cascode on when its npn is cut off by overdrive
* long, because their flicker noise lands straight on the collectors
XMBP CP NB VSS VSS sg13_hv_nmos w=1.2u l=4u
XMBN CN NB VSS VSS sg13_hv_nmos w=1.2u l=4u

* degenerated mirror load, diode on the INN side so TRIML falls as INP rises
* 20 kOhm drops 0.1 V and makes the load offset PTAT like the pair's
XRLN VDDA SN VDDA rppd w=0.5u l=38u
XRLP VDDA SP VDDA rppd w=0.5u l=38u
XMLN TRIMR TRIMR SN VDDA sg13_hv_pmos w=20u l=4u
XMLP TRIML TRIMR SP VDDA sg13_hv_pmos w=20u l=4u

* class-AB control currents, 2.5 uA into the PMOS gate and out of the NMOS gate
* Their noise reaches the first-stage output unshared, so they are kept small
* and long, for their flicker noise.
XMSP TRIML PB VDDA VDDA sg13_hv_pmos w=20u l=4u
XMSN NG NB VSS VSS sg13_hv_nmos w=15u l=6u

* replica stacks at 2 uA, every device at the density of its output device
* VBP and VBN bias both the floating pair and the nulling devices
XMRS VBN PB VDDA VDDA sg13_hv_pmos w=8u l=2u
XMRN2 VBN VBN N1 VSS sg13_hv_nmos w=2u l=0.5u
XMRN1 N1 N1 VSS VSS sg13_hv_nmos w=2u l=0.5u
XMRK VBP NB VSS VSS sg13_hv_nmos w=4u l=2u
XMRP2 VBP VBP P1 VDDA sg13_hv_pmos w=4u l=0.5u
XMRP1 P1 P1 VDDA VDDA sg13_hv_pmos w=4u l=0.5u

* floating class-AB pair, 1.25 uA each at rest
XMA TRIML VBN NG VSS sg13_hv_nmos w=1.25u l=0.5u
XMB NG VBP TRIML VDDA sg13_hv_pmos w=2.5u l=0.5u

* output devices, 40 uA at rest (20 times the replicas)
XMPO OUT TRIML VDDA VDDA sg13_hv_pmos w=80u l=0.5u ng=8
XMNO OUT NG VSS VSS sg13_hv_nmos w=40u l=0.5u ng=4

* Miller capacitors, one per output device, each through its nulling device
* the nulling gate sits one replica VGS beyond the node it connects, so its
* overdrive is that of the output device and Rz follows 1/gm over corners
* 1.44 pF each sets GBW near 9 MHz at tt and 6 MHz at slow_cold
XMZP TRIML VBP ZP VDDA sg13_hv_pmos w=20u l=0.5u ng=2
XCCP ZP OUT cap_cmim w=31u l=31u
XMZN NG VBN ZN VSS sg13_hv_nmos w=10u l=0.5u
XCCN ZN OUT cap_cmim w=31u l=31u
.ends opamp
