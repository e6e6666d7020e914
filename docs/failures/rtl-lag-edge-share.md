# rtl: the lag edge is not shared equally among the channels

**What failed.** A check that every channel takes the lag edge (sel[i] = 1) equally often over a
full period failed. `make -f mk/rtl.mk test-rtl`, test (c), K = 37, f/MOD = 617/1000, step 1/4,
full period 4000 updates: lag-edge counts of channels 0..3 = 2991, 2000, 991, 0.

**Cause.** With DWA and the flags of "A Fractional-N PLL With Space–Time Averaging for
Quantization Noise Reduction", Section IV, equations (12) to (14), F_i[k] = 1 exactly when
(sum of the extra counts up to k) mod 4 > i: the lagging channels are always 0..r-1, and
channel 3, which the divider follows, is the lead and never lags. What DWA shares equally is the
extra count N_DWA,i, so every channel's mean division ratio is N+alpha.

**Fix.** Test (c) checks the extra count per channel (equal), each channel's summed ratio
(equal), the flags' return at the end of the period and the prefix form of sel; it prints the
lag-edge counts. The RTL is unchanged (sel = F_i as in the paper).
