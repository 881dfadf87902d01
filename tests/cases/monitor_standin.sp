* stand-ins for the monitor bench: a supply monitor with known edges
* BOKH is VDDA above 2.8 V on the rising sweep and above 2.7 V on the falling
* one (the bench sets high=1 for the falling sweep), and the core sinks 1 uA.
.param rise=2.8 fall=2.7 core=1
.subckt bias VDDA VSS NB PB NC PC BIAS_OK
BOK BIAS_OK VSS V = v(VDDA) * (0.5 + 0.5 * tanh((v(VDDA) - (high * fall + (1 - high) * rise)) / 1m))
RNB NB VSS 1k
RPB PB VSS 1k
RNC NC VSS 1k
RPC PC VSS 1k
* the nodes the bench guesses
RA a VSS 1meg
RVB vb VSS 1meg
RC1 c1 VSS 1meg
RC2 c2 VSS 1meg
RE2 e2 VSS 1meg
RX x VSS 1meg
RDL dl VSS 1meg
RVREF vref VSS 1meg
RD d VSS 1meg
RE e VSS 1meg
RLOW low VSS 1meg
ROK ok VSS 1meg
ROKB okb VSS 1meg
.ends bias
.subckt lsdown IN VDDD VSS OUT
BOUT OUT VSS V = v(VDDD) * (0.5 + 0.5 * tanh((v(IN) - 1) / 1m))
.ends lsdown
.subckt sg13_hv_nmos d g s b w=1u l=1u
ISINK d s {core * 1u}
R1 d s 1g
.ends sg13_hv_nmos
.subckt sg13_hv_pmos d g s b w=1u l=1u
R1 d s 1meg
.ends sg13_hv_pmos
.subckt npn13g2 c b e bn selft=1
R1 c e 1g
.ends npn13g2
.param vddd=1.2
