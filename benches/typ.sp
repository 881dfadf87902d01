* gridtrim-pga whole circuit at 27 C: power-up, calibration and a 24 dB step
.include spice/pga_analog.spice
.include spice/gridtrim.spice
.include benches/sequence.spice
.end
