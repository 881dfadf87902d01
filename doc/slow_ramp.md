# Power-up on a 1 ms supply ramp

BIAS_OK rises only when the bias core conducts and VDDA is above about 2.8 V, so calibration waits for a slow supply instead of running on a starved amplifier. We check this with `make slow-ramp`, which runs benches/slowramp.sp at slow_cold and fast_hot. VDDA ramps from 0 to its corner value over 1 ms, VDDD is up in 10 us, and RST_N is tied high through 100 Ohm from the start. A 50 mV step at 24 dB follows at 1.3 ms. The run is kept outside CI because each corner is a 1.33 ms co-simulated transient, and no row judges its figures.

Results of the runs of this revision (`signoff sim benches/slowramp.toml slowramp`, schematic, no mismatch):

| Corner | VDDA end | READY | VDDA at READY | Final code | Offset after READY | Step error |
|---|---|---|---|---|---|---|
| slow_cold | 3.0 V | 1055.5 us | 3.00 V | 56 | 6.0 uV | 0.37% |
| fast_hot | 3.6 V | 906.5 us | 3.26 V | 58 | 110.3 uV | 0.45% |

Both runs meet the offset limit of 400 uV. At slow_cold the final code is the one the trim replay finds at the same corner (56, `signoff sim signoff/gridtrim.toml trim_search --corner slow_cold --samples 0`), so the search ran with the amplifier's full headroom. At fast_hot READY came 906.5 us into the ramp, about 130 us (the calibration time) after VDDA passed 2.8 V.
