# Flovra

Flovra is a duty-cycled instrumentation amplifier for per-core current telemetry on IHP SG13G2. It reads the drop across an on-die sense strap whose common mode sits between 1.1 and 1.4 V, with gains of 8 and 32 V/V, and it wakes from power-down to a settled output within 5 us. It runs from 3.0 to 3.6 V over -40 to 105 C and uses sg13_hv MOS throughout.

It is a three-op-amp instrumentation amplifier whose gain resistor is a floating MOS resistor. Each half of that resistor is a row of complementary NMOS/PMOS unit pairs, and a nullator loop holds its far node at the opposite terminal, so each half is driven symmetrically about the common mode. Four 1:1 cascode mirrors copy each half's current into the other terminal. The unit NMOS sit in the substrate and the unit PMOS in n-wells at NW, which a buffer with a slow trim loop holds at the midpoint of the two terminals. A replica of seven unit pairs is servoed against a 20 kOhm rppd reference, so the gain is a ratio of rppd units and holds over process, supply and temperature, at the sign-off corners and at the crossings of `doc/crossings.md`. The servo's two gate levels sum to a reference of their own (an NMOS Vgs over rppd), so the NMOS and PMOS gate drives keep room under the supply even at slow MOS, low rppd, 3.0 V and 105 C. Two matched pairs, RA against RT and RB against RT, hold the reference's centre tap RT at the midpoint of RA and RB, so the replica works at the sections' common mode over the whole input range. Section B switches in at gain 32 by releasing its gates onto the same control voltages, so both ranges run at the same overdrive.

At enable, fres_ctrl runs a short start-up sequence before the servo may move: the bias comes up, then the bridge sources, then the VCP sink, and only then (RUN) are Q released from the reference tap, NW, P and PM from their parks, the NW buffer joined to NW and the servo amplifier released from a preset that follows the corner. This keeps the servo from winding up while the gate drivers are still on their way and, on supply ramps of 10 us or faster, keeps every unit p+ node within 200 mV of its well. On slower supply ramps (60 and 100 us failed on the cells before the servo's level reference, and were not run since) RUN can rise at a supply near 1 V, and the unit p+ nodes then forward-bias their wells by several hundred millivolts until the supply is near its range.

```
 INP ─► A1+ ┐
            A1 ──────┬──────────────── V1 ──── Rd ── A3+ ── Rd ── VREF
 RA ──► A1- ┘        │
  │  └───── Rf ──────┘
 fres_core ◄─ VCN VCP VCNB VCPB NW
  │  ┌───── Rf ──────┐
 RB ──► A2- ┐        │
            A2 ──────┴──────────────── V2 ──── Rd ── A3- ── Rd ── OUT ◄─ A3

 Is ─► P ── Rref/2 ── RT ── Rref/2 ──┐
 Is ─► Q ── replica ─────────────────┴─ PM ─► sink, loop holds RT at (RA + RB)/2
 servo_amp (Q, P) ─► VC ─► fres_ctrl ─► VCN, VCP; VCNB, VCPB by RANGE
 (RA + RB)/2 ─► NW buffer ─► NW (unit n-wells)
```

| Pin | Function |
|---|---|
| INP, INN | Sense inputs, common mode 1.1 to 1.4 V |
| OUT | Output, VREF + G (INP - INN) |
| VREF | Output reference, 1.2 V from the bench |
| EN | High is on; low powers down to leakage |
| RANGE | High is gain 32, low is gain 8 |
| VDD, VSS | 3.0 to 3.6 V supply |

## Results

The figures below come from the CI run of commit 7068b37 on a clean clone with an empty HOME (2026-12-27, CI wall time 1377 s; signoff run of signoff/flovra.toml 1143 s). Each is the worst value over the corners tt_3v3_27, ss_3v0_m40, ss_3v0_105 and ff_3v6_105, both common-mode ends where the row asks, and 20 or 30 fixed-seed mismatch samples for gain, rejection and offset. The floating-resistor core is simulated from its extracted layout, the other blocks from their schematics. That run ended in SIGNOFF OPEN: every missed row is on `signoff/pending`, so nothing here is signed off. The missed rows are the range change while enabled (review_nw_range), five rejection rows (cmrr32 and the four 1 MHz rows) and the stretch row noise32. `doc/results.md` holds the same table with where each worst value occurred, and signoff/fres_core.toml, the drawn core on its own, ended in SIGNOFF PASS in the same run.

| Row | Worst value | Limit | State |
|---|---|---|---|
| function_tt | 0.08412 %FS | at most 3 %FS | met |
| function | 0.1091 %FS | at most 3 %FS | met |
| gain8 | 1.456 % | at least -3 and at most 3 % | met |
| gain32 | 1.352 % | at least -3 and at most 3 % | met |
| nonlin8 | 0.1627 %FS | at most 0.5 %FS | met |
| nonlin32 | 0.01278 %FS | at most 0.5 %FS | met |
| nonlin8_stretch | 0.1627 %FS | at most 0.2 %FS | met |
| bw8 | 1.271 MHz | at least 1 MHz | met |
| bw32 | 0.3998 MHz | at least 0.25 MHz | met |
| wake8 | 3.352 us | at most 5 us | met |
| wake32 | 3.774 us | at most 5 us | met |
| offset32 | 1.163 mV | at most 1.5 mV | met |
| idd_active | 0.8817 mA | at most 1.7 mA | met |
| idd_powerdown | 0.03278 uA | at most 2 uA | met |
| noise32 | 30.45 nV/rtHz | at most 25 nV/rtHz | missed (stretch) |
| pm_a1 | 65.95 deg | at least 45 deg | met |
| pm_a2 | 66.09 deg | at least 45 deg | met |
| pm_a3 | 51.86 deg | at least 45 deg | met |
| pm_servo | 61.76 deg | at least 45 deg | met |
| bias_startup | 0.1051 us | at most 1 us | met |
| model_gain32 | -0.1734 % | at least -1 and at most 1 % | met |
| review_a1_open_loop | 104.4 dB | at least 86 dB | met |
| review_servo_balance | -0.1286 mV | at least -0.3 and at most 0.3 mV | met |
| review_vcn_room | 0.418 V | at least 0.2 V | met |
| review_vcp_floor | 0.1945 V | at least 0.15 V | met |
| review_well_bias8 | 120.8 mV | at most 200 mV | met |
| review_well_bias32 | 110.9 mV | at most 200 mV | met |
| review_pm_nullator | 60.28 deg | at least 45 deg | met |
| review_pm_rt | 65.16 deg | at least 45 deg | met |
| review_pm_ref | 73.86 deg | at least 45 deg | met |
| review_pm_nw_trim | 68.63 deg | at least 45 deg | met |
| review_nw_tracking8 | 13.27 mV | at most 20 mV | met |
| review_nw_tracking32 | 10.92 mV | at most 20 mV | met |
| review_nw_over_vdd | 0 mV | at most 200 mV | met |
| review_nw_range | 446.7 mV | at most 200 mV | missed |
| review_parked_low | 0.4486 V | at least -0.3 V | met |
| review_parked_high | 0 mV | at most 300 mV | met |
| review_servo_crossover | 0.5607 MHz | at least 0.5 MHz | met |
| review_rt_crossover | 1.884 MHz | at least 1.7 MHz | met |
| cmrr8 | 81.27 dB | at least 80 dB | met |
| cmrr32 | 84.58 dB | at least 90 dB | missed |
| cmrr_hf8 | 39.35 dB | at least 60 dB | missed |
| cmrr_hf32 | 36.5 dB | at least 60 dB | missed |
| psrr_hf8 | 38.76 dB | at least 40 dB | missed |
| psrr_hf32 | 44.08 dB | at least 50 dB | missed |
| review_wake_from_rails | 0.09959 us | at most 0.2 us | met |
| review_wake_ramp8 | 3.147 us | at most 5 us | met |
| review_wake_ramp32 | 3.602 us | at most 5 us | met |
| review_ramp_well_bias8 | 177.1 mV | at most 200 mV | met |
| review_ramp_well_bias32 | 181.4 mV | at most 200 mV | met |

The rows named review_ are the project's own checks of the design review's cases (`doc/design_review.rst`).

### CI time

| Run | CI wall time | Signoff runs: wall | user | system | CPU |
|---|---|---|---|---|---|
| CI run of commit 7068b37 (servo levels referred to rppd, KLU solver) | 1377 s | 1344 s | 7935 s | 116 s | 8051 s (2.24 h) |
| of which signoff/flovra.toml | | 1143 s | 7393 s | 112 s | 7505 s (2.08 h) |
| of which signoff/fres_core.toml | | 201 s | 542 s | 4 s | 546 s (0.15 h) |
| CI run of commit 480f488 (wake-up change, rejection rows, wider Rd) | 1597 s | 1571 s | 8887 s | 128 s | 9015 s (2.50 h) |
| of which signoff/flovra.toml | | 1377 s | 8346 s | 125 s | 8470 s (2.35 h) |
| of which signoff/fres_core.toml | | 194 s | 541 s | 4 s | 545 s (0.15 h) |
| CI run of commit ba28c9a (DC start table, loop benches split) | 1561 s | 1518 s | 7976 s | 68 s | 8044 s (2.23 h) |
| of which signoff/flovra.toml | | 1192 s | 7087 s | 63 s | 7151 s (1.99 h) |
| of which signoff/fres_core.toml | | 326 s | 888 s | 5 s | 893 s (0.25 h) |
| CI run of commit b17bc25 (before) | 6331 s, then SIGNOFF FAIL | | 24302 s | 105 s | 24407 s (6.78 h), .ci/run as a whole |

`make test` prints these figures for each signoff run and for all of them (`scripts/timed.py`: wall time, and the user and system time of signoff and every simulation it waited for), and .ci/run prints the CI wall time. Each run was on this 8-core machine, on a clean clone with an empty HOME. The run of commit ba28c9a shared the machine for its first 20 minutes with the last ngspice run of the one before it. The run of commit b17bc25 shared it throughout with the bench runs of this work, and its loops bench at ss_3v0_m40 (one ngspice thread) had not finished after its 60-minute time-out, so that run ended in SIGNOFF FAIL before signoff/fres_core.toml; its user and system time are those of .ci/run as a whole, read with /usr/bin/time. The 2.24 hours of CPU of the signoff runs of commit 7068b37 are about 67 minutes on 2 cores, against CI's 120. Three CI runs before it did not pass: that of commit c515a27 (2886 s and 5.20 h of CPU for signoff/flovra.toml, a gain run cut off by its time-out and the model bench stopped at ss_3v0_105) that of commit 42ef3df (stopped after 25 minutes, its loop benches going through the transient operating point with KLU) and that of commit 65c33e1 (1562 s, SIGNOFF FAIL: the model bench's plant deck found no operating point with KLU at ss_3v0_m40); doc/failures.md, DC operating points took most of CI's time, gives both.

Where the time went, from the run folders (first file to last, per bench, summed; on a shared machine these are wall times): in the run of commit b17bc25 gain 16,577 s over 164 runs, loops 6,276 s over 4 (one cut off by its time-out), wake_ramp 2,407, model 2,382, wake 1,260, supply 1,138, lin 1,133, the rest under 560 each; in the run of commit ba28c9a model 1,852, wake_ramp 1,845, wake 1,107, supply 1,043, gain 874, func 409, the four loop benches 223 together and the rest under 120 each. Almost all of the saving is the DC operating point: Newton now converges directly from the table in `benches/start.inc` (doc/failures.md, DC operating points took most of CI's time) instead of failing through gmin and source stepping to a 60 us transient, and ngspice's ac finds its operating point afresh for each of the loop benches' 40 analyses. The transient benches (wake_ramp, wake, supply, func) now take most of the time; their 5 ns step was left as it is, so that their figures do not move.

### Figures before and after

`scripts/compare_values.py` compared spec/values.csv of the two runs above, row by row at every corner, common mode and sample. Every row that the run of commit b17bc25 judged gave the same value to the printed digit, except these, which moved by less than the benches' own tolerance: each DC operating point is now reached by Newton from another start and stops within reltol (1e-4) of the solution, about 0.1 mV on OUT.

| Row | Largest change | Where | Before | After |
|---|---|---|---|---|
| gain8 | 0.0015 % | ff_3v6_105 vcm=1.1 sample 18 | -0.1951 % | -0.1966 % |
| gain32 | 0.0018 % | ff_3v6_105 vcm=1.1 sample 11 | -0.3414 % | -0.3432 % |
| model_gain32 | 0.0012 % | ss_3v0_105 | -0.1574 % | -0.1562 % |
| nonlin8 | 0.0010 %FS | tt_3v3_27 vcm=1.1 | 0.0935 %FS | 0.0924 %FS |
| nonlin32 | 0.0009 %FS | tt_3v3_27 vcm=1.1 | 0.00947 %FS | 0.00854 %FS |
| review_servo_balance | 0.0004 mV | ss_3v0_105 | -0.1040 mV | -0.1044 mV |
| bw32 | 1e-6 MHz | ss_3v0_m40 | 0.448783 MHz | 0.448782 MHz |
| noise32 | 0.0001 nV/rtHz | ss_3v0_105 | 30.4494 | 30.4495 |

nonlin32 at tt_3v3_27 moved by 10 % of itself because the figure there, about 70 uV of output, is below Newton's tolerance on OUT. The worst values of the table above moved in the fourth digit at most (gain32 -1.504 to -1.505 %, nonlin32 0.01097 to 0.01088 %FS, review_pm_nw_trim 68.63 to 68.62 deg). The loop rows are missing from that run's values.csv because its loops bench at ss_3v0_m40 gave no value; at the other three corners every loop figure printed in its command.log equals the new one to the printed digit (pm_a3 at tt_3v3_27 61.2354 against 61.2355). At ss_3v0_m40 the new review_pm_nullator (60.30 deg), review_pm_rt (63.52 deg), review_pm_nw_trim (68.62 deg) and review_rt_crossover (1.943 MHz) are the worst values that the CI run of commit 2e0346f, on the same cells and benches, gave there (60.3, 63.52, 68.63 and 1.943).

### Release

`signoff run signoff/flovra.toml --release` was not run on commit 480f488, because the rejection rows and review_nw_range are missed there and a release run needs every row met or out of reach. The last release run, on commit 2e0346f on a clean clone with an empty HOME (2026-12-25, 4245 s), ended in SIGNOFF FAIL on review_well_bias8, review_well_bias32 and review_nw_range; the two well-bias rows are now met.

## Cells and benches

Each leaf block is a SPICE subcircuit in `cells/`, with the reason for each device's size beside it. `cells/flovra.spice` only wires them and carries the wire loads between blocks.

| Cell | Contents |
|---|---|
| opamp | A1, A2, A3: PMOS-input folded-cascode first stage, class-AB output, split Miller compensation |
| servo_amp | Two-stage Miller amplifier with 800 um2 input and load devices; until RUN a follower of a preset that follows the corner |
| fres_core | Sections A and B, the replica, the shunt and copy devices and the four cascode mirrors; drawn |
| fres_nullator | Both nullator amplifiers, the cascode and sink biases, the X terminations |
| fres_ctrl | Start-up sequence with its reach holds, VCN and VCP from VC with the levels' Vgs/R reference, range switches and dummy gate load, bridge sources, PM sink with its RT loop, NW buffer with its trim loop |
| rnet | Every matched rppd unit (Rf, Rd, Rref) and the phase-lead capacitors |
| bias | Beta-multiplier reference with start-up and power-down, seven 10 uA sinks |

`cells/rnet.spice` and `cells/fres_core.spice` are typed out by `scripts/gen_rnet.py` and `scripts/gen_fres_core.py`. fres_core is the only drawn block: `scripts/draw_fres_core.py` draws it with gdstk from the generator's lists, and every bench of `signoff/flovra.toml` simulates its extracted layout (doc/layout.md).

The benches in `benches/` are plain ngspice decks, one for each figure prefix of the limits (func, gain, lin, ac, wake, offset, supply, noise, startup) plus the review benches (among them wake_ramp, wake-up on a supply ramp). The gain bench also reads the common-mode and supply rejection in its mismatch runs, and `benches/rejection.toml` (not part of sign-off) splits those figures between the stages and runs rnet, A3 and the first-stage amplifiers on their own. The four loop benches are one command, `flovra/loops.py`, which cuts Tian probes into a run-time copy of the top level and of fres_ctrl; its argument picks the group of loops, so that signoff runs them side by side: loops (A1 and A2 in both modes, A3 and the servo, the locked margins), loops_null (both nullator loops), loops_rt (the PM sink loop) and loops_nw (the NW trim loop and the servo levels' reference loop), each in both ranges.

The DC testbenches (gain, lin, ac, offset, noise), the loop benches and the model's gain run start ngspice's Newton iteration from `benches/start.inc`: every named node's settled voltage at each sign-off corner, common-mode end and range, as nodesets that follow the corner through vdd and the temperature (the deck reads ngspice's `$temp`), the common mode and the range. `scripts/gen_start.py` (`make start`) types it out from `benches/start.sp`. Where that start is off, as after a change to the cells until `make start` is run again, Newton fails and the decks go on to gmin and source stepping and a 60 us transient operating point, which end in the same place and only cost time. The benches run with ngspice's KLU solver (`klu` in the sign-off options of `signoff/flovra.toml`): with its default sparse solver Newton on the whole amplifier could circle within about 0.2 mV of the solution at OUT without meeting its tolerance, in some mismatch samples and from some starts. The noise decks (ngspice has no noise analysis with KLU) and the loop benches (where Newton failed with KLU on the probed netlist) set the sparse solver again (doc/failures.md, DC operating points took most of CI's time). Benches drive INP and INN through 50 Ohm, EN and RANGE with 2 ns edges and VREF through 100 Ohm, and load OUT with 10 pF and 100 kOhm to VREF. The wake_ramp testbench instead ties EN to the supply and ramps both from 0 V. Waveforms are reduced by `flovra/post.py`, whose measurement code in `flovra/measure.py` and `flovra/raw.py` has its own tests in `tests/`.

## Setting up and running

The project needs the sign-off command `signoff`, which is installed on the machine and is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means every failure is on the open list `signoff/pending`. It also needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, KLayout and Magic. The Makefile makes a venv under `build/` with NumPy, pytest, gdstk and Matplotlib on first use.

```
make help                               # the targets below, and the benches
make test                               # pytest, then signoff run on each configuration in signoff/, timed
make bench BENCH=wake CORNER=ss_3v0_m40 # one bench at one corner through signoff sim
make model CORNER=ss_3v0_105            # the behavioural model at one corner, beside the transistors
make datasheet                          # doc/datasheet.md from the last signoff run
```

| Target | What it does |
|---|---|
| `make sim` | every bench at one corner (`CORNER=...`) through signoff sim |
| `make model` | the model bench at one corner; prints the model's parameters, its figures and the transistors' figures at that corner from the last signoff run (`build/signoff/flovra`), so run `make test` first |
| `make datasheet` | `doc/datasheet.md` and its plots in `doc/datasheet/` from the last signoff run; `DATASHEET_DIR=build/datasheet` writes them into build/ instead, and `RUN` names the run |
| `make start` | the DC start table `benches/start.inc` from `benches/start.sp` at the sign-off corners; after a change to the cells |
| `make gds` | types out fres_core and draws it into `build/gds/fres_core.gds` |
| `make layout` | the drawing, the kit's KLayout DRC and LVS decks, `signoff extract`, our own LU.b and wide-line spacing check, and the picture `doc/fres_core_layout.png` |
| `make crossings` | gain with 20 samples, lin, func, wake and wake_ramp at the range crossings outside the sign-off corners (`crossings/crossings.toml`, results in `doc/crossings.md`) |
| `make spread` | gain over 100 mismatch samples at ss_3v0_m40, vcm 1.4 |
| `make offset100` | offset over 100 mismatch samples at tt_3v3_27 |
| `make tables` | sg13_hv gm/ID tables in `build/tables/` |

## Behavioural model

`flovra/model.py` gives the amplifier's gain, nonlinearity, offset, noise, wake-up time and duty-cycled average current from the parameters of its blocks, one function a quantity. The command bench `model` (`flovra/model_bench.py`) finds those parameters at each corner from block runs only: the bias cell's output current, rnet's resistors, the op-amp's open-loop gain, noise, offset spread and wake-up, the servo amplifier's offset and unity-gain frequency, and the resistor plant (fres_ctrl, fres_core, fres_nullator and rnet with VC swept in place of the servo) for the floating resistor's conductance where the servo balances, its noise, its offset spread and the start-up sequence. It then runs the gain testbench on the whole amplifier and prints model.gain32_err_pct, the row model_gain32. The datasheet's records that are too long for CI come from the model and say so: the nonlinearity over the whole input range at every corner and the average current from one read per second to continuous.

The datasheet is `doc/datasheet.md`, made by `make datasheet` from a signoff run. Records too long for CI (offset and gain spread over 100 samples, the crossings) are in `doc/records.md` and `doc/crossings.md`, and `doc/design.md` explains the circuit with a worked example. Design failures met on the way are in `doc/failures.md`. `doc/design_review.rst` is the review table: every case found by reading the plan and the circuit, its fix, the run or row that covers it and where it stands.
