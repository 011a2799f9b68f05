# Crossings outside the sign-off corners

`make crossings` runs the gain, linearity, function and wake testbenches at three crossings of the specification's ranges that the sign-off corners do not cover (`crossings/crossings.toml`). The figures below come from the same benches run one by one with `signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0` on the cells of commit 697d580 (2026-12-25), with the floating-resistor core extracted from its layout. Note that the target runs gain with 20 mismatch samples at both common-mode ends, and that part was not run for these cells: the gain figures here are without mismatch, at the testbench's default common mode of 1.25 V. Linearity and wake-up ran at vcm 1.1 and 1.4.

| Crossing | err8 % | err32 % | nl8 %FS (vcm 1.1 / 1.4) | nl32 %FS (vcm 1.1 / 1.4) | func err %FS | wake t8 / t32 us, worst |
|---|---|---|---|---|---|---|
| ss MOS, 3.0 V, -40 C, rppd low (ss_3v0_m40_rlow) | 0.164 | 0.106 | 0.067 / 0.045 | 0.0052 / 0.0036 | 0.055 | 2.76 / 2.32 |
| ff MOS, 3.0 V, 105 C (ff_3v0_105) | -0.074 | -0.270 | 0.143 / 0.024 | 0.0097 / 0.0017 | 0.357 | 3.75 / 3.91 |
| ff MOS, 3.6 V, -40 C, rppd high (ff_3v6_m40_rhigh) | 0.377 | 0.125 | 0.070 / 0.038 | 0.0095 / 0.0061 | 0.216 | 3.43 / 4.03 |

Every figure is inside the specification's limits. The two cases that were open at ff_3v6_m40_rhigh on earlier cells (0.61 %FS gain-8 nonlinearity at vcm 1.4, and a function testbench that stopped at the range change) are gone. At the slow, cold crossing with rppd low, which asks most of the unit pairs, the settled gain-8 state has VCN at 2.59 V and VCP at 0.162 V at vcm 1.1 (2.51 V and 0.216 V at vcm 1.4), inside the 0.1 V floor and VDD - 0.25 V ceiling. That reading comes from a copy of the wake testbench that also saves VCN and VCP, run on the cells of commit 5d39918, which differ from these only in the servo's Miller capacitor; the copy is not committed. The wake testbench at the crossings also reads the p+ to NW forward bias, which reaches 510 mV at ff_3v0_105 (gain 32, vcm 1.1), as at ff_3v6_105 in the sign-off run.
