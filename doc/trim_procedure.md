# Kiestep trim procedure

Production trim of one die. It is carried out at the die's own 1.2 V and 27 C; its results (six trim
bits on the pins TRIM5..TRIM0 and an offset word) are then held at every supply and temperature.
The arithmetic is `kiestep/trim.py`; the bench that runs it on transistors is `kiestep/adc_bench.py`.

Inputs are fractions x of full scale (2 uA over the 1 us window). The ideal code of x is 512 x.
Codes are the raw 10-bit CODE (32 Nc + Nf, unsaturated).

1. Set TRIM = 32. Convert at x = 0.10, 0.10 + 1/1024, 0.90 and 0.90 + 1/1024 (four conversions; the
   half-LSB pairs dither the integer codes). The gain is
   g = (mean(c90, c90') - mean(c10, c10')) / 409.6.
2. The trim code is t = round(32 (32 g - 31)). A t outside 0..63 is a trim failure: the die is
   reported as failing trim and the code is never clamped.
3. Set TRIM = t and repeat the four conversions. If |g(t) - 1| > 0.17 % (the read resolution plus half
   a trim step), step once toward 1 (t + 1 when g(t) > 1, t - 1 when g(t) < 1; leaving 0..63 is a
   trim failure), repeat the four conversions, and keep whichever of the two trims has its gain
   nearer 1.
4. The offset word is the mean of (code - ideal) over the four conversions at the kept trim, in
   quarter LSB. The host subtracts it from every raw code, rounds, and only then saturates to nine
   bits: a corrected count above 511 is over range.

The coarse current is 31 + TRIM/32 units of the fine current, so TRIM moves the coarse-to-fine ratio
in steps of 1/32 unit (about 0.1 %) over 31 to 32.97 units.
