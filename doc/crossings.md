# Crossings outside the sign-off corners

`make crossings` runs the gain, linearity, function, wake, wake_ramp and loops testbenches at five crossings of the specification's ranges that the sign-off corners do not cover (`crossings/crossings.toml`). The first two tables below cover three of them; the last section covers the two added since. The figures below come from `make crossings` on the cells of commit d619b9c (2026-12-25), with the floating-resistor core extracted from its layout (capacitance only). Gain ran with 20 fixed-seed mismatch samples at both common-mode ends, the other testbenches without mismatch at vcm 1.1 and 1.4.

| Crossing | err8 %, least / greatest (sigma) | err32 %, least / greatest (sigma) | nl8 %FS (vcm 1.1 / 1.4) | nl32 %FS (vcm 1.1 / 1.4) | func err %FS | wake t8 / t32 us, worst |
|---|---|---|---|---|---|---|
| ss MOS, 3.0 V, -40 C, rppd low (ss_3v0_m40_rlow) | -0.40 / 1.16 (0.45) | -0.64 / 1.22 (0.51) | 0.067 / 0.045 | 0.0052 / 0.0036 | 0.055 | 2.69 / 3.15 |
| ff MOS, 3.0 V, 105 C (ff_3v0_105) | -1.03 / 0.54 (0.35) | -1.56 / 0.46 (0.44) | 0.143 / 0.024 | 0.0097 / 0.0017 | 0.357 | 3.77 / 3.93 |
| ff MOS, 3.6 V, -40 C, rppd high (ff_3v6_m40_rhigh) | -0.67 / 1.11 (0.41) | -0.94 / 1.06 (0.46) | 0.070 / 0.039 | 0.0095 / 0.0061 | 0.216 | 3.43 / 4.03 |

Every figure is inside the specification's limits. The linearity testbench found no operating point at ss_3v0_m40_rlow, vcm 1.4, in that run, even with its transient fallback, as two gain samples did in `make spread` (`doc/failures.md`). Its deck, run again by hand in the same folder with the fallback's supply ramp slowed to 20 us over 60 us, gave the figures in the table (0.045 and 0.0036 %FS). The wake testbench at the crossings also reads the p+ to NW forward bias, which reaches 510 mV at ff_3v0_105 (gain 32, vcm 1.1), as at ff_3v6_105 in the sign-off run, and 291 mV and 250 mV at the two cold crossings.

The present cells differ from those of commit d619b9c by the hold on the RUN ramp (commit 229b5ba) and the RT loop's diodes and sink at 6u/8u (commit 4df5b63); the crossings were not run again on them.

After the wake-up change (the corner-following servo preset, NW, P and PM parked until RUN and the NW follower on its own node until RUN) the wake and wake_ramp testbenches were run again at the three crossings, without mismatch at vcm 1.1 and 1.4 (`signoff sim crossings/crossings.toml wake wake_ramp --samples 0` on commit 01adab6). The gain, linearity and function testbenches were not run again.

| Crossing | wake t8 / t32 us, worst | p+ over NW at wake-up, mV | wake_ramp t8 / t32 us, worst | p+ over NW on the ramps, mV |
|---|---|---|---|---|
| ss_3v0_m40_rlow | 2.35 / 2.69 | 114 | 2.35 / 2.49 | 143 |
| ff_3v0_105 | 2.22 / 2.41 | 117 | 1.86 / 2.09 | 157 |
| ff_3v6_m40_rhigh | 3.81 / 4.07 | 135 | 3.36 / 3.60 | 172 |


## Slow MOS with rppd and MIM low, hot and cold

Two crossings were added to `crossings/crossings.toml` and to `make crossings`: ss MOS, 3.0 V, 105 C and ss MOS, 3.0 V, -40 C, both with rppd and MIM at their low ends (ss_3v0_105_rlow and ss_3v0_m40_rclow). The sign-off corners pair slow MOS with high rppd, which asks the least of the servo, and the earlier crossing ss_3v0_m40_rlow took slow MOS with low rppd only when cold.

At the hot crossing the servo runs out of range. The figures below are from signoff sim of crossings/crossings.toml on commit cf07c96 (the present cells), without mismatch; the whole `make crossings` target has not been run on these two crossings.

| Crossing | Testbench | Figure | Limit |
|---|---|---|---|
| ss_3v0_105_rlow | gain, vcm 1.1 | err8 -9.61 %, err32 -10.93 %, Q - P 15.5 mV | 3 %, 0.3 mV |
| ss_3v0_105_rlow | gain, vcm 1.25 | err8 -9.93 %, err32 -11.18 % | 3 % |
| ss_3v0_105_rlow | gain, vcm 1.4 | err8 -6.97 %, err32 -7.88 %, Q - P 11.1 mV | 3 %, 0.3 mV |
| ss_3v0_105_rlow | wake, vcm 1.1 | t8 4.60 us, t32 4.87 us | 5 us |
| ss_3v0_105_rlow | wake, vcm 1.4 | t8 4.79 us, t32 5.11 us | 5 us |
| ss_3v0_m40_rclow | loops | pm_servo 44.19 deg (4 values up to 48.13), servo crossover 1.30 to 1.38 MHz | at least 45 deg |

An operating-point deck at the hot crossing, vcm 1.1, gain 32 (signoff sim, not kept) read VC at 3.000 V, VCN at 2.998 V and Q - P at 15.6 mV. The cause and one attempt at a fix are in `doc/failures.md` (Design failures, "Servo out of range at slow MOS, low rppd, 3.0 V and 105 C"). Both crossings stand on `signoff/pending`.
