# rtl: the modulator swing -0.75..+1.0 is about K/4, not about N+alpha

**What failed.** A check that y/4 - (N+alpha) stays within -0.75..+1.0 at step 1/4 failed:
`make -f mk/rtl.mk test-rtl`, test (b), K = 37, f/MOD = 617/1000 gave y/4 - (N+alpha) from
-0.9042 to +0.8458; at step 1 (K = 9) y - (N+alpha) ran from -3.617 to +3.383.

**Cause.** The MASH 1-1-1 output c = y - K spans -3..+4, so y/4 - K/4 spans -0.75..+1.0; but
y/4 - (N+alpha) = (c - f/MOD)/4, which is shifted by the fraction f/(4 MOD).

**Fix.** Test (b) checks c in -3..+4 (y/4 - K/4 in -0.75..+1.0 at step 1/4, y - K in -3..+4 at
step 1) with both ends reached at 617/1000, and y/Q - (N+alpha) strictly within (-1, +1) at step
1/4 and (-4, +4) at step 1. The divider range follows from c: at N+alpha = 8.0..10.67 the ratio
is 7..11 at step 1/4 and 5..14 at step 1, as the specification says.
