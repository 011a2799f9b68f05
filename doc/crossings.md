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

The hot crossing is where the unit pairs need the most gate drive. With the servo's levels set by the Vgs/R reference (design notes, "Replica, reference and servo"), both crossings meet their rows. The gain testbench ran with 20 fixed-seed mismatch samples at both common-mode ends, and the wake and loops testbenches without mismatch (signoff sim of crossings/crossings.toml on commit 1300d5b with ngspice's default solver, and again on commit 1c7ed16 with KLU, as the sign-off options now have it; core extracted). The two runs gave the same figures to the digits below, except cmrr8 at the cold crossing (below).

| Crossing | Testbench | Figure | Limit |
|---|---|---|---|
| ss_3v0_105_rlow | gain | err8 -0.71 to 0.87 %, err32 -0.82 to 0.84 % | 3 % |
| ss_3v0_105_rlow | gain | VDD - VCN at least 0.208 V, VCP at least 0.196 V | 0.2 V, 0.15 V |
| ss_3v0_105_rlow | gain | cmrr8 at least 81.53 dB (vcm 1.1, sample 19) | at least 80 dB |
| ss_3v0_105_rlow | wake | t8 at most 2.65 us, t32 at most 2.82 us | 5 us |
| ss_3v0_105_rlow | loops | review_servo_crossover 0.530 MHz | at least 0.5 MHz |
| ss_3v0_m40_rclow | gain | err8 -0.89 to 1.24 %, err32 -1.17 to 1.21 % | 3 % |
| ss_3v0_m40_rclow | gain | cmrr8 at least 81.73 dB (vcm 1.1, sample 12) | at least 80 dB |
| ss_3v0_m40_rclow | loops | pm_servo 53.22 deg | at least 45 deg |

On commit 1300d5b, with the default solver, cmrr8 at the cold crossing read 79.61 dB at vcm 1.4, sample 19. That figure came from two operating points whose OUT was only as good as Newton's tolerance of about 0.1 mV, against a step of 0.24 mV at 80 dB. With KLU Newton converges well inside its tolerance (doc/failures.md, "DC operating points took most of CI's time"), and the same samples read at least 81.73 dB. The other rows of the gain testbench that miss at the crossings (cmrr32, cmrr_hf8, cmrr_hf32, and psrr_hf32 at the hot crossing) miss at the sign-off corners as well. Before the change the hot crossing read gain errors down to -11.18 % with VCN on the supply, and the cold crossing pm_servo 44.19 deg (doc/failures.md, "Servo out of range at slow MOS, low rppd, 3.0 V and 105 C"). The whole `make crossings` target has not been run on these cells.
