# Crossings

The locked corners pair slow transistors with high passives and fast transistors with low ones.
The specification's ranges also allow the crossings below, so every bench of the whole amplifier
was run once at each of them with `make crossings` (bench/crossings.toml, which takes the corners
of signoff/lna.toml and adds these). Every row of signoff/lna.toml was met at all five. The
figures come from the run of 2026-12-23 with the core extracted from its layout and the other
blocks as their schematics, trim at 100, no mismatch.

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ff_hot_low_lowres | ff | 1.62 | 85 | low |
| ss_cold_lowres | ss | 1.62 | -40 | low |
| ss_hot_lowres | ss | 1.62 | 85 | low |
| ff_cold_highres | ff | 1.98 | -40 | high |
| ff_hot_highres | ff | 1.98 | 85 | high |

| Figure | ff_hot_low_lowres | ss_cold_lowres | ss_hot_lowres | ff_cold_highres | ff_hot_highres |
|---|---|---|---|---|---|
| gain, lowest over the band (dB) | 16.11 | 16.69 | 16.04 | 15.78 | 14.67 |
| noise figure, highest over the band (dB) | 3.32 | 2.27 | 3.50 | 2.18 | 3.54 |
| S11, highest over the band (dB) | -16.72 | -18.30 | -17.61 | -16.75 | -13.43 |
| Rollett K, lowest | 27.5 | 29.3 | 31.3 | 20.8 | 21.0 |
| start-up (us) | 0 | 0 | 0 | 0 | 0 |
| load drop (V) | 0.797 | 0.606 | 0.806 | 0.575 | 0.761 |
| pair current (mA) | 1.225 | 0.979 | 1.247 | 0.699 | 0.886 |
| pair ratio | 1.009 | 0.998 | 1.005 | 1.002 | 1.011 |
| follower current (mA) | 2.69 | 2.08 | 2.69 | 1.53 | 1.99 |
| supply power (mW) | 14.40 | 11.26 | 14.48 | 9.99 | 12.87 |
| tone gain at 1.2 GHz (dB) | 17.65 | 18.39 | 17.83 | 18.16 | 17.05 |
| replica loop, phase / gain margin | 83.9 deg / 23.7 dB | 84.7 / 22.7 | 85.0 / 26.5 | 76.6 / 20.3 | 79.2 / 21.5 |
| equalizer loop, phase / gain margin | 53.5 deg / 16.8 dB | 74.1 / 23.5 | 61.4 / 19.2 | 68.0 / 20.1 | 59.6 / 17.1 |
| trim, smallest step / range (mA) | 0.054 / 0.466 | 0.054 / 0.401 | 0.051 / 0.467 | 0.037 / 0.272 | 0.048 / 0.349 |

The first run of the crossings, on the bias before its start-up sense was widened, found the
start-up circuit still injecting at ff_cold_highres: every trim code gave the same pair current
and the equalizer loop read -4 degrees of phase margin. The mend is in the design failures. The
slow, hot, low-passive crossing gives the highest drop, so it stays a row in CI
(signoff/lna_crossings.toml). The highest power, 14.5 mW, is at the hot crossings with low
passives, where gm follows the low RB up. The specification sets the power at typical only.
