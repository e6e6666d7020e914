# model: no in-band quantization noise at alpha = 0.3

**What failed.** qn_inband_gain_db, the in-band phase noise at step 1 over step 1/4, came out -0.04 dB:
both records held about 6e-12 rad^2 below 2 MHz, far below a modulator's shaped noise.

**Cause.** With f/MOD = 300/1000 (step 1) and 200/1000 (step 1/4) the MASH sequence repeats every 10 and 5
reference cycles: its error is a few tones at multiples of 10 and 20 MHz, and there is no noise in band to
compare (what the records held was the model's numerical floor).

**Fix.** The quantization-noise runs use the prime modulus 4093 (f = 1228 and 819, alpha within 3e-5 of
0.3), which spreads the error into noise; the fractional-spur figure keeps alpha = 0.3 exactly. The ratio
then read 16.3 dB (model, typed-in tt test parameters).
