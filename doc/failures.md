# Design failures

Each entry is a failure met while the first-cut circuit was brought up, with its cause and the fix that went in.

## Trim DAC, 0.5 LSB step at the MSB

The first DAC drew each bit as one device of 2^k times the unit width. The 63 to 64 transition at tt moved the output by 124 uV against a 243 uV mean step, because the narrow LSB devices (0.5 um) carry more current per micron than the wide MSB device. Every bit is now drawn as 2^k fingers of the 0.5 um unit, and the same transition gives 288 uV against 288 uV (stand-alone DAC deck with the op amp in unity gain, tt).

## Trim search, open-loop operating points that do not converge

The replay first solved each decision as a DC operating point of the open window (INP and INN on VCM, loop open). With VOUT on a rail, ngspice stopped with "timestep too small" after gmin and source stepping, and optran's supply ramp only helped for some codes (seed 1 at tt failed on its sixth decision). Each decision is now the sign of VOUT - VCM in the unity reset that opens the decision, which converges at every code; the window only integrates that offset. For the same seeds at tt the replay and the power-up transient end on the same codes (57 and 77).

## Trim search, offsets quantised to 10 uV

ngspice's `echo` of a node voltage prints six digits, so VOUT and VCM near 1.5 V came back in 10 uV steps and the 0 dB offset read exactly -50.00 uV. The difference is now formed inside ngspice before it is printed.

## Input noise of 42 nV/rtHz at 24 dB

The first .noise run at tt gave 42 nV/rtHz at 10 kHz against the 20 nV stretch goal. Most of it was flicker noise of the bias cell's 2u by 2u NB reference diode, copied by the 5 uA class-AB control sink in the op amp, which is the one NB-fed source whose current no other device shares. An RC filter on the bias outputs (400 kOhm, 1 pF) was tried and removed: its pole sits at 400 kHz, so it filtered nothing at 10 kHz and its resistor added 9 nV/rtHz. The reference diode is now 6u by 6u, the class-AB control currents are 2.5 uA from longer devices, and the bleed sinks are 1.2u by 4u. The figure is 20.2 nV/rtHz (signoff sim noise, tt, schematic).

## ngspice control blocks

Two bench bugs cost runs. A `>` inside `let` is taken as an output redirect, so the code read back from the trim bits was empty until the comparisons were written with `gt`. `meas` does not work on a noise analysis, so the noise bench runs a single frequency point and reads `inoise_spectrum` directly.
