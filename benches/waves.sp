* gridtrim-pga waveforms for the datasheet: the typical power-up with the op amp's inputs and the switch controls saved
.include spice/pga_analog.spice
.include spice/gridtrim.spice
.include benches/sequence.spice
.save v(xdut.xanalog.inn) v(xdut.xanalog.inp) v(xdut.fb) v(xdut.cmn) v(xdut.latch) v(clk)

.control
* extraction drops each npn13G2's selft=0, so the kit's default is set to the
* same; with self-heating on, the thermal node goes to NaN at -40 C and 100 C
alterparam npn13g2 selft=0
reset
wrdata waves.txt v(vout) v(vcm) v(ready) v(xdut.xanalog.inn) v(xdut.fb) v(xdut.cmn) v(sig)
+ v(xdut.t6) v(xdut.t5) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
.endc
.end
