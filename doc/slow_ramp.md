# Power-up on a 1 ms supply ramp

BIAS_OK rises only when the bias core conducts and VDDA is above the monitor's rising threshold (about 2.8 V), so calibration waits for a slow supply instead of running on a starved amplifier. `make slow-ramp` shows it by running benches/slowramp.sp at slow_cold and fast_hot: VDDA ramps from 0 to its corner value over 1 ms, VCM rises with it to 1.5 V, VDDD is up in 10 us, and RST_N is tied high through 100 Ohm from the start. A 50 mV step at 24 dB follows at 1.3 ms. The run is kept outside CI because each corner is a 1.33 ms co-simulated transient (about 9 minutes of CPU), and no row judges its figures.

Results on revision 691df83 (`signoff sim benches/slowramp.toml slowramp`, no mismatch, the op amp extracted from its drawn core, the other blocks schematic):

| Corner | VDDA end | READY | VDDA at READY | Final code | Offset after READY | Step error |
|---|---|---|---|---|---|---|
| slow_cold | 3.0 V | 1056.5 us | 3.00 V | 64 | 32.8 uV | 0.37% |
| fast_hot | 3.6 V | 906.5 us | 3.26 V | 64 | 10.9 uV | 0.45% |

Both runs meet the offset limit of 400 uV, and both transients run to their end with every up-shifter and the bias cell's DL held from 0 V of supply. Both end on mid-code, as the systematic offset at mid-code is nulled (Design failures, "Op amp: 2 mV of offset at mid-code"). At both corners READY came about 130 us (the calibration time) after VDDA passed about 2.8 V: at fast_hot 906.5 us into the ramp, at slow_cold 1056.5 us, so there the search ran while VDDA rose from about 2.8 V to 3.0 V. The figures are those of the earlier record on revision bc05e68, where VCM was held at 1.5 V from time zero, to the last digit shown.
