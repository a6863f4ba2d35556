* Linear chopped stand-in of chopamp_c for the chop and fft testbenches
*
* Ideal choppers around a gain of ten with one pole at 7 MHz. The chopping
* sign follows clk linearly through its edges, so every corner of the
* waveforms is a breakpoint of the sources. vos_ref adds an offset after the
* input chopper, which the output chopper turns into a square wave of
* +-11 x vos_ref, as the stage-1 offset is in the block.
.param vos_ref = 0
.subckt chopamp_c inp inn outp outn vcm ibias clk vdd vss
Bsign sign vss v = max(-1, min(1, 1 - 2 * v(clk) / v(vdd)))
Bmod mod vss v = 10 * v(sign) * (v(inp) - v(inn)) + 11 * vos_ref
R1 mod filt 1k
C1 filt vss 22.7p
Bdem dem vss v = v(sign) * v(filt)
Ep outp vcm dem vss 0.5
En outn vcm vss dem 0.5
Rbias ibias vss 100k
.ends
