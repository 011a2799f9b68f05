# Records too long for CI

These runs take too long for every CI run, so they are made by hand with the Makefile targets below and kept here with the run that made each figure. The behavioural model's own records (the nonlinearity over the whole input range at every corner, and the average current from one read per second to continuous operation) are in the datasheet, and they come from the model, not from the transistors.

## Offset over 100 samples

`make offset100` (offset testbench, gain 32, tt_3v3_27, 100 fixed-seed mismatch samples) on the cells of commit 2e52a79 gave an input-referred offset sigma of 1.068 mV, with samples from -3.54 to +2.72 mV. The specification allows 1.5 mV sigma. The 30-sample figure of the sign-off run is in `doc/results.md`.

## Gain spread over 100 samples

`make spread` (gain testbench, ss_3v0_m40, vcm 1.4, 100 fixed-seed mismatch samples) on the cells of commit 2e52a79:

| Range | Samples with a figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|
| gain 8 | 98 of 100 | 0.385 % | 0.582 % | -0.992 % | 1.634 % |
| gain 32 | 98 of 100 | 0.349 % | 0.634 % | -1.163 % | 1.808 % |

Every figure lies inside the specification's 3 %, and the mean plus three sigma is 2.13 % and 2.25 %. The spread is above the 0.5 % sigma that the plan budgets. Samples 29 and 83 found no operating point in that run, even with the testbench's transient fallback. Run again by hand with a slower fallback (the supplies ramped over 20 us in a 60 us transient), they gave 0.70 % and 0.61 % (sample 29) and 0.33 % and 0.28 % (sample 83). `doc/failures.md` has the details.

The cells of commit 2e52a79 differ from the present ones by the hold on the RUN ramp in fres_ctrl (commit 229b5ba), which acts during start-up alone (on the gain testbench at tt_3v3_27 the two agreed to 1e-5 %, signoff sim on both), and by the RT loop's diodes and sink at 6u/8u (commit 4df5b63), which moved the gain error at tt_3v3_27 by up to +0.10 % without mismatch (`doc/failures.md`). Neither record was made again on the present cells.

## Crossings

`make crossings` runs the gain testbench with 20 samples at both common-mode ends and the linearity, function and wake testbenches at three crossings of the specification's ranges outside the sign-off corners. Its figures are in `doc/crossings.md`.
