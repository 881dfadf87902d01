* gridtrim-pga power-up with calibration at every corner, with mismatch
.include spice/pga_analog.spice
.include spice/gridtrim.spice
.include benches/sequence.spice
.end
