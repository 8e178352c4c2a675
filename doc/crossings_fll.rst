4. Tail code's pull at 85 C with wcs passives
---------------------------------------------

The frequency calibration searches the bank at the tail code of the first
amplitude search and lets the fine search take up what the second one
moves. Bench ``model_fll`` was run at the crossing ss_hot_wcs (ss, 85 C,
wcs passives, 0.72 and 1.08 V) with ``signoff sim`` on a copy of
signoff/crossings.toml at revision ed04d71: at the model's bank code 6 and
calibrated tail code 23, the tank runs at tail codes 21 to 25 at 5 ps give
a pull of +0.653 MHz a tail code (0.043 %), against +0.84 to +0.93 MHz at
the three corners (datasheet, section 14). The plan's estimate of about
half a bank step (2.7 MHz) a code came from the tuning bench's picks at
tail code 14 and the calibrated code; the fine range of 17.7 MHz at
ss_cold holds twice the bank search's residual and this pull with room
for drift. The fine step there was 0.328 MHz and the prescaler's pull
0.024 %. ff_hot_wcs was not run.
