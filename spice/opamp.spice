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
* slows E, so that VG can follow it down through the diodes
* When the bias starts on a supply ramp, E rises and falls again within
* 0.1 us while VG stays near VDDA. Without it VCE reached 1.41 V at slow_cold,
* 3.6 V. It is a gate, because the 55 mOhm series resistor of a MIM capacitor
* stopped an operating point, and it goes to VSS, because to VG or to VDDA it
* dragged E up and raised the reverse VBE.
XCE VSS E VSS VSS sg13_hv_nmos w=6u l=10u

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

* class-AB control current, about 2.3 uA at tt, into the PMOS gate and out of the NMOS gate
* Any difference between the two flows into the first stage as offset. The sink
* mirrors XMSR, a copy of XMSP, so the two match at every corner and share the
* noise of PB. XMSC holds the drain of XMSR about 0.35 V below VDDA, close to
* that of XMSP. Its gate is on PC: on VBP it closed a loop through XMRK that
* rested at zero current in the gain bench's settling run at slow_cold.
* Long devices, for their flicker noise.
XMSP TRIML PB VDDA VDDA sg13_hv_pmos w=20u l=4u
XMSN NG NS VSS VSS sg13_hv_nmos w=15u l=6u
XMSR SR PB VDDA VDDA sg13_hv_pmos w=20u l=4u
XMSC NS PC SR VDDA sg13_hv_pmos w=8u l=1u
XMSD NS NS VSS VSS sg13_hv_nmos w=15u l=6u

* replica stacks, fed by copies of XMSP and XMSN
* Each output device and its replica have the same density, and so do each
* floating device and the replica beside it, so the floating pair takes
* half of the control current a side and the output devices 20 times it.
XMRS VBN PB VDDA VDDA sg13_hv_pmos w=20u l=4u
XMRN2 VBN VBN N1 VSS sg13_hv_nmos w=8u l=2u
XMRN1 N1 N1 VSS VSS sg13_hv_nmos w=4u l=1u
XMRK VBP NS VSS VSS sg13_hv_nmos w=15u l=6u
XMRP2 VBP VBP P1 VDDA sg13_hv_pmos w=8u l=1u
XMRP1 P1 P1 VDDA VDDA sg13_hv_pmos w=4u l=0.5u

* floating class-AB pair
* XMA is 2 um long: at 0.5 um its DIBL over a drain voltage that follows
* VDDA (1.4 to 2.4 V) moved its VGS, and with it the NMOS nulling
* resistance, by a factor of three over the corners.
XMA TRIML VBN NG VSS sg13_hv_nmos w=4u l=2u
XMB NG VBP TRIML VDDA sg13_hv_pmos w=4u l=1u

* output devices, 20 times the replicas, about 50 uA at rest at tt
* XMNO is 1 um long, so its DIBL at 1.5 V against XMRN1 at one VGS stays small.
XMPO OUT TRIML VDDA VDDA sg13_hv_pmos w=80u l=0.5u ng=8
XMNO OUT NG VSS VSS sg13_hv_nmos w=80u l=1u ng=8

* Miller capacitors, one per output device, each through its nulling device
* A nulling device shares gate and source with its floating device, so it is
* biased at the density of the replicas and its Rz follows 1/gm of its output
* device. Each has the length of its floating device, because their threshold
* voltages must agree. Rz is about 5 and 7.5 times 1/gm, which puts the
* zero above the unity-gain frequency.
XMZP TRIML VBP ZP VDDA sg13_hv_pmos w=24u l=1u ng=3
XCCP ZP OUT cap_cmim w=31u l=31u
XMZN NG VBN ZN VSS sg13_hv_nmos w=20u l=2u ng=2
XCCN ZN OUT cap_cmim w=31u l=31u

.ends opamp
