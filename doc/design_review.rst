Flovra design review
====================

This is the project's one review table. It holds the cases found by reading the plan before any circuit existed (R1 to R3),
a second reading of the plan and the specification (S2), the review of the first whole circuit (V1 to V9) and the
reading of the start-up sequence, the parked nodes, the NW trim loop, the isolated p-well and the two-pair RT sense
in a separate reading by review only, without simulation (N1 to N10). The cases of the review of the plan beyond the
specification that the wake-up, range and rejection work answers (B-1, B-2, B-5, B-6) follow, then a reading of the
new wake-up structure against the specification and the architecture, by review only, without simulation (W-1 to
W-15). Two cases from the crossings (X-1, P-1) follow, and last a reading of the servo's level reference against
the specification, by review only, without simulation (L-1 to L-13). Each row gives the failing case, its fix, the bench, row or run
that covers it, the figure with the run that made it, and whether it is closed.

"CI run" means the signoff run of signoff/flovra.toml in the CI run of commit 697d580 on a clean clone
(2026-12-25), all four sign-off corners, with the floating-resistor core extracted from its layout. Each figure is
the worst over corners, common-mode ends and mismatch samples unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 25 16 20 8

   * - Case
     - Severity
     - Failing case
     - Fix
     - Bench, row or run
     - Figure
     - State
   * - R1-1
     - high
     - Nothing held the far node X of each half resistor, so the half saw a fixed node and the mirror
       copy could cancel the terminal current instead of doubling it.
     - A nullator loop per side holds X at the opposite terminal; side A's NMOS mirror feeds side B's
       PMOS mirror, so the copy doubles the terminal current.
     - fres_core_dc: xerr_mv (row xerr of signoff/fres_core.toml) and ratio8
     - xerr 0.053 mV at ff_3v6_105, 0.030 mV at tt_3v3_27 and 0.017 mV at ss_3v0_m40 against 2 mV
       (signoff run of signoff/fres_core.toml on commit 4a514c3, extracted core, vcm 1.25 V, no
       mismatch); ratio8 1.0002 to 1.0004, printed without a row
     - closed
   * - R1-2
     - high
     - The output resistance r_x at X is in series with each half. The gain-32 section is 31/7 times
       more sensitive to it, and the replica has no X node at all.
     - r_x at most 15 Ohm from a loop with gain.
     - fres_core_dc: rx_ohm (row rx of signoff/fres_core.toml) and ratio32_8
     - rx 1.06 Ohm at ff_3v6_105, 0.62 Ohm at tt_3v3_27 and 0.45 Ohm at ss_3v0_m40 against 15 Ohm
       (signoff run of signoff/fres_core.toml on commit 4a514c3); the extraction is capacitance only, so
       the wire resistance of the X buses is not in it; ratio32_8 0.99986 to 0.99994 in the same run.
       With wire resistance, ratio32_8 0.99692 to 0.99721 on the strapped buses of commit cd5741c
       (signoff run of a copy of signoff/fres_core.toml with parasitics = "rc", ratio testbench only)
     - closed for the loop and the ratio; r_x with wire resistance not run on the strapped core
   * - R1-3
     - medium
     - A plain two-stage amplifier gives about 66 dB into the first stage's 16 kOhm load, a 1.6 % gain
       error at gain 32.
     - Cascoded first stage, at least 86 dB on the real load.
     - loops: a1_ol_db
     - review_a1_open_loop 104 dB at ff_3v6_105, CI run
     - closed
   * - R1-4
     - medium
     - Common-mode signals see no current in the gain resistor, so A1 and A2 run at unity feedback.
     - Compensate for unity feedback; probe common and differential mode.
     - loops: pm_a1_deg and pm_a2_deg, both modes
     - pm_a1 66.8 deg at ff_3v6_105; pm_a2 66.9 deg at ff_3v6_105, CI run
     - closed
   * - R1-5
     - low
     - Wells of mirror and nullator PMOS at VCM would forward-bias sources near VDD.
     - Only resistor and replica wells at NW.
     - wake: pfwd8_mv and pfwd32_mv; LVS of the drawn core
     - review_well_bias8 484 mV at ff_3v6_105; review_well_bias32 514 mV at ff_3v6_105, CI run
     - open, pending
   * - R2-1
     - high
     - The replica sat 50 mV above the sections' common mode; with one device type conducting the gain
       moved 15 %.
     - Rref split 2 + 2 with a centre tap RT held at the sections' common mode by the PM sink loop.
     - fres_ctrl_servo: rt_err_mv; fres_core_dc: rerr_vcm_pct
     - superseded by the two-pair RT sense (V4): nonlin8 0.144 %FS at ss_3v0_105 vcm=1.1, CI run;
       rerr_vcm_pct at most 0.054 % over vcm 1.05 to 1.45 V (signoff run of signoff/fres_core.toml on
       commit 4a514c3, printed without a row)
     - closed
   * - R2-2
     - medium
     - Gain 32 loads VCN and VCP with three times more gates, moving the servo crossover.
     - A dummy gate load at gain 8 keeps the capacitance equal in both ranges.
     - loops: pm_servo_deg in both ranges
     - pm_servo 53.9 deg at tt_3v3_27, CI run
     - closed
   * - R2-3
     - medium
     - VCP swinging at wake-up couples charge into NW, which hung on the 50 kOhm divider.
     - A class-AB buffer of VCM drives NW.
     - wake: pfwd8_mv, pfwd32_mv; fres_ctrl_servo: nw_dip_mv
     - review_nw_tracking8 12.1 mV at ss_3v0_m40; review_nw_range 702 mV at ff_3v6_105, CI run
     - open, pending
   * - R2-4
     - high
     - A stacked cascode needs 1.11 V below a terminal that can sit at 1.05 V.
     - High-swing cascodes with their own bias, about 0.4 V compliance.
     - fres_core_dc: headroom_mv (row headroom of signoff/fres_core.toml), both terminals at 1.05 V
     - least Vds - Vdsat 113 mV at ff_3v6_105 (mirror input cascode), 150 mV at ss_3v0_m40 (shunt) and
       158 mV at tt_3v3_27 against at least 0 (signoff run of signoff/fres_core.toml on commit 4a514c3);
       Vdsat is read on the matched reference devices of fres_nullator, which gave the device readings
       within 0.2 mV on the schematic core at ss_3v0_m40 (signoff sim of a copy of the testbench, not
       committed)
     - closed
   * - R2-5
     - medium
     - Q, X and VC float in power-down, so wake-up starts from leakage.
     - Power-down pulls Q to P, X to its terminal and VC to VSS. These nodes are parked on one group
       that only rnet returned to VREF, so a transmission gate now ties NW, and the group with it, to
       VREF while EN is low.
     - wake_ic: wake time from each rail
     - review_wake_from_rails 1.09 us at tt_3v3_27 in the CI run; 0.017 us at tt_3v3_27 with the gate
       (wake_ic with signoff sim on the cells of commit 351ba0b)
     - closed
   * - R2-U
     - low
     - VREF was unstated; at 1.5 V A3's inputs come near the PMOS-input limit.
     - Benches drive VREF at 1.2 V.
     - func and lin at ss_3v0_m40, vcm 1.4
     - function 0.433 %FS at ff_3v6_105; nonlin8 0.144 %FS at ss_3v0_105 vcm=1.1, CI run
     - closed
   * - R3-1
     - high
     - The op-amp cell as servo amplifier had 0.7 mV offset on a 100 mV bridge.
     - servo_amp is its own cell with 800 um2 devices.
     - gain: pq32_mv with mismatch
     - review_servo_balance -0.129 mV at ff_3v6_105, CI run
     - closed
   * - R3-2
     - high
     - Small nullator pairs gave 2.2 mV input offset alone.
     - Nullator pairs of at least 81 um2 (PMOS) or 196 um2 (NMOS).
     - offset; fres_core_dc: xerr_mv (row xerr)
     - offset32 1.16 mV at tt_3v3_27, sigma of 30 samples, CI run; xerr 0.053 mV at ff_3v6_105
       without mismatch (signoff run of signoff/fres_core.toml on commit 4a514c3)
     - closed
   * - R3-3
     - medium
     - The op-amp cell as servo amplifier crossed at 4 to 8 MHz against poles near 10 MHz.
     - servo_amp compensated for a loop crossover of 0.5 to 1.7 MHz.
     - loops: pm_servo_deg
     - pm_servo 53.9 deg at tt_3v3_27, CI run
     - closed
   * - R3-4
     - medium
     - A 12 MHz first stage needs about 2 us to settle at gain 32.
     - GBW at least 15 MHz; first stage and servo settle in parallel.
     - wake: t32_us at ss_3v0_105
     - wake32 4.79 us at ss_3v0_m40 vcm=1.4, CI run
     - closed
   * - R3-5
     - medium
     - Reading gain from transients would make one sign-off run take about 50 minutes.
     - gain and offset are DC benches; faults aim at short rows.
     - CI wall time printed by .ci/run; wall, user and system time of each signoff run printed by
       make signoff
     - CI wall time 1561 s on a clean clone, of which 1192 s for the signoff run of
       signoff/flovra.toml (CI run of commit ba28c9a); see C1
     - closed
   * - C1
     - high
     - CI took 67 to 81 minutes on 8 cores and over 6 hours of CPU, so it could not finish within its
       120 minutes on a 2-core machine. Each DC operating point failed Newton, gmin and source
       stepping before a 60 us transient found it; the gain testbench needs two a run over 164 runs,
       and the loops bench one for each of its 40 ac analyses, in one ngspice thread.
     - A table of starts (benches/start.inc, from benches/start.sp by scripts/gen_start.py) from which
       Newton converges directly at every sign-off corner; optran set again after each reset; the
       loops bench split into four benches that signoff runs side by side. No row, corner, common
       mode or sample dropped, and the transient benches keep their steps.
     - .ci/run on a clean clone with an empty HOME: CI wall time, and the wall, user and system time
       of the signoff runs (scripts/timed.py through make signoff); scripts/compare_values.py on the
       values.csv of the runs before and after
     - CI wall time 1561 s; signoff runs 8044 s of CPU (2.23 h: user 7976 s, system 68 s), of which
       7151 s for signoff/flovra.toml (CI run of commit ba28c9a, 8 cores). Before: 24407 s of CPU for
       .ci/run (CI run of commit b17bc25, which ended in SIGNOFF FAIL after the loops bench at
       ss_3v0_m40 ran into its 60-minute time-out on the shared machine). Every figure the same to the
       printed digit or within Newton's tolerance (gain rows by at most 0.0018 %); README, section CI
       time
     - closed
   * - R3-L
     - low
     - The noise budget was worked at 300 K.
     - Budget at 105 C.
     - noise at ss_3v0_105
     - noise32 30.45 nV/rtHz at ss_3v0_105 in the CI run of commit 2e0346f (stretch row); three
       attempts in Design failures, section Input noise at 105 C; the one that met it (24.51 nV/rtHz)
       lost operating points at ss_3v0_m40 in its CI run and was reverted
     - open, stretch
   * - S2-1
     - medium
     - VCM from the V1/V2 divider carries the first stage's standing-bias errors (8 mV sigma), so a
       replica centred on VCM misses the sections' common mode and gain shifts about 1.6 % sigma at
       ss_3v0_m40, vcm 1.1.
     - The PM sink loop compares RT with RA and RB directly through a split input pair; VCM only feeds
       the NW buffer.
     - fres_ctrl_servo: rt_err_mv; gain rows with mismatch
     - gain8 1.72 % at ss_3v0_m40 vcm=1.4 sample 1; gain32 1.85 % at ss_3v0_m40 vcm=1.4 sample 1, CI
       run, 20 samples
     - closed
   * - S2-2
     - medium
     - Units were sized for 1/140 kOhm, but with rppd 10 % low and slow, cold MOS at 3.0 V the servo
       asks for 1/126 kOhm and would rail, losing about 9 % of gain without any row failing.
     - Units sized for 1/126 kOhm at ss MOS, 3.0 V, -40 C with VCN at most VDD - 0.25 V and VCP at
       least 0.1 V, at both common-mode ends.
     - fres_core_dc at the crossing (ss MOS, rppd low); a project gain row at that crossing
     - settled gain-8 state at ss_3v0_m40_rlow: VCN 2.59 V and VCP 0.162 V at vcm 1.1, 2.51 V and 0.216
       V at vcm 1.4 (copy of the wake testbench that saves VCN and VCP, signoff sim on the cells of
       commit 5d39918)
     - closed
   * - S2-3
     - medium
     - A slow RT loop was missing from the wake-up budget and would need about 9 us at ss_3v0_m40.
     - The RT loop crosses above the servo's 1.7 MHz at every corner and is counted in wake-up.
     - fres_ctrl_servo: fc_rt_mhz, pm_rt_deg; wake rows
     - review_rt_crossover 2.24 MHz at ss_3v0_105; review_pm_rt 53.3 deg at ff_3v6_105, CI run
     - closed
   * - V1
     - high
     - Servo windup at wake-up: at ss_3v0_m40, vcm 1.1, the bridge sources came on before the PM sink
       and the VCN and VCP drivers, the servo saw Q - P = +445 mV, VC slewed past its final level with
       the plant saturated, and wake-up took 8.8 us. The servo crossed at 0.23 MHz there against 0.50
       MHz at tt, and no row saw it.
     - A start-up sequence in fres_ctrl (bridge cascode after bias_n, VCP sink and NW buffer at
       bias_ok, Q held at the Rref tap and the servo's second stage held as a diode until RUN). Units
       shortened to 1u/13u and 4.55u/13u so the servo keeps its gain at ss_3v0_105, Miller capacitor
       7.6 pF.
     - wake: wake8, wake32 at both common-mode ends; loops: review_servo_crossover
     - wake8 4.45 us at ss_3v0_105 vcm=1.1; wake32 4.79 us at ss_3v0_m40 vcm=1.4;
       review_servo_crossover 0.615 MHz at ss_3v0_105, CI run
     - closed
   * - V2
     - high
     - p+ to NW forward bias at enable (913 mV at ss_3v0_m40), VCP's fall pulling NW to 0.76 V, NW
       kicked to 3.66 V at power-down (ff_3v6_105), and NW 59 to 140 mV below VCM.
     - Bridge sequenced after the sink; VCP and VCPB parked at NW; NW buffer with a slow trim amplifier
       that holds NW at the terminals' midpoint.
     - wake: review_well_bias8/32, review_nw_tracking8/32; supply: review_nw_over_vdd, review_nw_range
     - review_well_bias32 514 mV at ff_3v6_105; review_nw_over_vdd 0 mV at tt_3v3_27;
       review_nw_tracking8 12.1 mV at ss_3v0_m40; review_nw_range 702 mV at ff_3v6_105, CI run
     - open, pending
   * - V3
     - high
     - idd_powerdown read a discharge tail: 2.13 uA in the 11 to 12 us window against 0.031 uA at the
       powered-down operating point (ff_3v6_105).
     - The supply testbench runs 31 us after EN falls and reads the settled current over the last 5 us,
       with the time to settle and the charge drawn after EN falls as figures of their own. Parking VCP
       at NW removed the kick.
     - supply: idd_powerdown, t_off_us, q_off_pc, review_nw_over_vdd
     - idd_powerdown 0.0301 uA at ff_3v6_105 temp=105, CI run; t_off_us 3.54 us and q_off_pc 15.1 pC at
       most (supply testbench, CI run)
     - closed
   * - V4
     - high
     - Gain and linearity at cold, high common mode: nl8 0.53 %FS at ss_3v0_m40, vcm 1.4, because the
       split pair of the RT loop answered to the square of RA - RB, and with the PMOS alone conducting
       the sections' conductance followed RT. Gain sigma 1.13 % (gain 8) and 1.24 % (gain 32) over 100
       samples there.
     - RT sensed by two pairs on their own tails, RA against RT and RB against RT, linear in the
       midpoint. Bridge sources and RT tails 32u/16u. The isolated p-well for the unit NMOS was tried
       and dropped (doc/failures.md).
     - lin: nonlin8; gain: gain8, gain32 with 20 samples; make spread (100 samples at ss_3v0_m40, vcm
       1.4); make crossings
     - nonlin8 0.144 %FS at ss_3v0_105 vcm=1.1; gain8 1.72 % at ss_3v0_m40 vcm=1.4 sample 1; gain32
       1.85 % at ss_3v0_m40 vcm=1.4 sample 1, CI run; gain sigma over 20 samples at ss_3v0_m40, vcm
       1.4, 0.73 % at gain 8 and 0.80 % at gain 32 (CI run); make spread on the cells of commit 2e52a79
       gave 0.58 % and 0.63 % sigma over 98 of 100 samples, worst 1.63 % and 1.81 %, with two samples
       that found no operating point in that run (doc/records.md)
     - rows closed; the spread stays above the 0.5 % sigma aimed, which is a budget of the plan and not a
       limit
   * - V5
     - medium
     - Offset margin: 1.38 mV sigma from 30 samples, with a 95 % upper bound near 1.77 mV.
     - Fold sinks and load mirror of the op-amp enlarged.
     - offset: offset32; make offset100
     - offset32 1.16 mV at tt_3v3_27, sigma of 30 samples, CI run; make offset100 gave 1.068 mV sigma
       over 100 samples on the cells of commit 2e52a79 (doc/records.md)
     - closed
   * - V6
     - medium
     - Loops without rows: the nullator loops, the PM/RT loop and the NW buffer had no phase-margin
       rows, the servo crossover was not judged, and the loop probes lived in a hand-kept copy of the
       top level.
     - flovra/loops.py cuts Tian probes into a run-time copy of cells/flovra.spice, and into fres_ctrl
       for the NW trim loop.
     - loops: review_pm_nullator, review_pm_rt, review_pm_nw_trim, review_servo_crossover,
       review_rt_crossover
     - review_pm_nullator 60.7 deg at ss_3v0_m40; review_pm_rt 53.3 deg at ff_3v6_105;
       review_pm_nw_trim 68.7 deg at ss_3v0_m40; review_servo_crossover 0.615 MHz at ss_3v0_105;
       review_rt_crossover 2.24 MHz at ss_3v0_105, CI run
     - closed
   * - V7
     - medium
     - Pending reasons that the runs contradicted (wake and idd_powerdown).
     - Every reason in signoff/pending restated from a named run.
     - signoff/pending
     - every reason in signoff/pending names its run
     - closed
   * - V8
     - low
     - One comment repeated on 124 unit lines of fres_core; fres_ctrl without its name on .ends.
     - fres_core typed by scripts/gen_fres_core.py with the sizing reason once; `$` comments and `.ends
       NAME` in every cell.
     - reading the cells
     - read in cells/: eight cells, each with `.ends NAME` and `$` comments
     - closed
   * - V9
     - medium
     - `make sim` and `make test` depended on Python packages that only .ci/run installed.
     - The Makefile makes build/venv on first use with numpy, pytest and gdstk and puts it first on
       PATH; .ci/run calls `make test`.
     - CI on a clean clone with an empty HOME
     - CI run on a clean clone with an empty HOME and a plain PATH: green, venv made by make
     - closed
   * - N1
     - high
     - A range change while enabled connects VCPB from VCP to NW and the dummies, parked at the rails,
       to VCN and VCP; NW, VCN and VCP take the charge while the servo integrates the step.
     - Not changed. VCPB parked on a copy of NW, and the dummies on copies of VCN and VCP, were
       tried (doc/failures.md, NW at a range change) and none brought NW within 200 mV. Re-arming the
       hold on a RANGE edge was not tried.
     - supply: review_nw_range; func: function (reads after each range change)
     - review_nw_range 702 mV at ff_3v6_105, CI run; best 373 mV with VCPB and the dummies on copies (copy of
       the supply testbench with signoff sim at ff_3v6_105 on the cells of commit 360e48f)
     - open, pending
   * - N2
     - high
     - The isolated p-well of the unit NMOS was typed at 60 x 70 um against the drawn 25 x 484 um, and
       its capacitance was missing from the simulated netlist.
     - The unit NMOS went back to VSS, so there is no isolated p-well in the design.
     - reading cells/fres_core.spice
     - no isolbox in cells/fres_core.spice
     - closed
   * - N3
     - high
     - The NW trim loop closes inside fres_ctrl and had no probe; a hand estimate put its margin near
       20 to 40 degrees.
     - A Tian probe cut at the trim amplifier's NW input; trim output capacitor 0.9 pF.
     - loops: review_pm_nw_trim
     - review_pm_nw_trim 68.7 deg at ss_3v0_m40, CI run
     - closed
   * - N4
     - medium
     - The forward-bias reading covers RA, RB, Q and PM against NW only, not XA and XB, and not NW
       above the n+ nodes.
     - The wake testbench now reads XA and XB too. Every NMOS in the cells has its body at VSS, and
       the only devices in a well at NW are the 69 resistor and replica PMOS of fres_core and the NW
       buffer's pull device (XM120) in fres_ctrl. A PMOS well holds n+ only as its own tie, so no n+
       node sits in a well at NW and NW above an n+ node is no junction. The one junction left on NW
       is its well to the substrate, which conducts only below VSS and is read by review_parked_low.
     - wake: review_well_bias8/32; reading cells/*.spice and the drawn core
     - review_well_bias32 514 mV at ff_3v6_105, CI run; XA and XB at most 193 mV at ff_3v6_105 vcm=1.1
       (copy of the wake testbench with signoff sim on the cells of commit 360e48f), below Q; in
       build/gds/fres_core.gds from make gds on commit 3511a2e, every n+ shape inside the two NWell
       shapes is a 0.5 um tie strip (72 pieces) and there is no nBuLay
     - closed for n+ by reading; the p+ forward bias stays pending under review_well_bias8/32
   * - N5
     - medium
     - Until bias_ok the NW park ties NW to both RA and RB through about 3 kOhm, across the 10 kOhm
       gain resistor, while A1 and A2 are already in loop.
     - Not changed. The shunt lasts only until bias_ok, 0.7 to 0.9 us before RUN, and wake-up is no
       slower for it. With the park legs held off NW floats until bias_ok, wake-up was 0.01 to 0.39 us
       slower in seven of the eight cases, and the p+ to NW forward bias rose from 261 to 512 mV
       (ss_3v0_m40 vcm=1.4, gain 32).
     - copies of the wake testbench at ss_3v0_m40 and ss_3v0_105, vcm 1.1 and 1.4, one with an
       ammeter in each park leg and one with the legs held off
     - shunt current from RA to RB at most 14.4 uA before bias_ok (ss_3v0_m40 vcm=1.4, gain 8), against
       7.5 uA of signal current in the gain resistor; wake8 4.34 us and wake32 4.79 us there with the
       ammeters, as without them, and 4.36 and 4.63 us with the legs held off (generated wake decks
       of commit 4f0b252 edited and run with ngspice, not committed)
     - closed
   * - N6
     - medium
     - RUN comes from a fixed delay and the preset VC is fixed, so nothing checks that VCN and VCP have
       reached their levels; a slow supply ramp with EN tied high may release RUN at 2 to 2.5 V.
     - fres_ctrl holds the RUN ramp at zero while a small copy of the VCN follower, on the same gate,
       cannot reach its level under VDD, and only while RUN is low. On the 10 us ramp at ss_3v0_105,
       vcm 1.1, RUN now rises at 2.58 V rather than 1.53 V, VC peaks at 2.72 V rather than 2.98 V and
       VCP stays above 0.15 V. VCP's own reach is not sensed, because it was not what limited any run.
     - wake_ramp: review_wake_ramp8/32, EN tied to VDD, 10 us and 1 us ramps from 0 V; wake, gain,
       supply, startup and loops at one corner each for the side effects
     - review_wake_ramp8 4.08 us and review_wake_ramp32 4.45 us at worst (ss_3v0_105 vcm=1.1 and
       ss_3v0_m40 vcm=1.4, both on the 1 us ramp), against 5.17 and 5.52 us before; signoff sim of
       wake_ramp on commit 229b5ba at the four sign-off corners and both common-mode ends. wake32 went
       from 4.79 to 4.93 us at ss_3v0_m40 vcm=1.4 and from 3.99 to 4.28 us at vcm=1.1 (signoff sim of
       wake on commits 38acbc3 and 229b5ba)
     - closed
   * - N7
     - medium
     - After EN falls the parked nodes form one group held only through rnet, and VCN and VCNB falling
       pull that group down.
     - The gate added for R2-5 (XM167 and XM168 in fres_ctrl) ties NW, and the group with it, to VREF
       while EN is low. The supply testbench now reads the lowest and highest voltage of NW, RA, RB,
       Q, P and PM after EN falls, against the junction limits of 0.3 V below VSS and above VDD.
     - supply: parked_low_v (review_parked_low), parked_over_vdd_mv (review_parked_high),
       parked_high_v printed without a row
     - parked_low_v 0.233 V at ff_3v6_105 (RA and RB, 5 ns after EN falls, back within 50 mV of VREF
       after 52 ns), 0.383 V at ss_3v0_105, 0.524 V at tt_3v3_27 and 0.791 V at ss_3v0_m40;
       parked_high_v at most 1.325 V (P, ff_3v6_105); parked_over_vdd_mv 0 at every corner. Signoff
       sim of supply at ff_3v6_105 and ss_3v0_m40 on commit 52b02c2, at tt_3v3_27 and ss_3v0_105 on
       commit 7ace14a
     - closed
   * - N8
     - low
     - The two-pair RT sense is linear, but its loop gain falls at full-scale input, where its
       crossover was read only at zero input.
     - Not changed. The loops testbench now repeats the servo and RT probes in each range with the
       input at full scale (+100 mV at gain 8, +25 mV at gain 32) and checks that the output sits at
       0.8 V there. It prints them under the same figure names, so each row takes the worse of zero
       and full-scale input.
     - loops: pm_rt_deg (review_pm_rt), fc_rt_mhz (review_rt_crossover), pm_servo_deg (pm_servo),
       fc_servo_mhz (review_servo_crossover)
     - At full scale the RT crossover at gain 8 falls from 2.28 to 2.11 MHz at ss_3v0_m40, from 2.27
       to 2.22 MHz at ss_3v0_105, from 2.38 to 2.30 MHz at tt_3v3_27 and from 2.98 to 2.92 MHz at
       ff_3v6_105, and by 1 % or less at gain 32. The RT margin moves by 0.6 deg or less
       (review_pm_rt 53.3 deg at ff_3v6_105, gain 32, zero input), and the servo crossover and margin
       by under 1 % (review_servo_crossover 0.615 MHz at ss_3v0_105). Signoff sim of loops at
       tt_3v3_27, ss_3v0_m40 and ff_3v6_105 on commit 52b02c2 and at ss_3v0_105 on commit 7ace14a
     - closed
   * - N9
     - low
     - The NW trim amplifier senses RA and RB with one split pair, which answers to the square of RA -
       RB.
     - Not changed. The lin testbench now reads NW against the midpoint of RA and RB over its sweep,
       which ends at full scale in both ranges. The square law adds at most 4.5 mV at full scale at
       gain 8 and 0.3 mV at gain 32 to the error at zero input.
     - lin: nwmid8_mv and nwmid32_mv, printed without a row, against the 20 mV of
       review_nw_tracking8/32
     - nwmid8 15.6 mV at ss_3v0_m40 vcm=1.4 (11.2 mV at zero input) and 12.2 mV at ff_3v6_105
       vcm=1.4; nwmid32 11.4 mV at ss_3v0_m40 vcm=1.4 and 9.8 mV at ff_3v6_105 vcm=1.4 (signoff sim of
       lin on commit 52b02c2, both common-mode ends)
     - closed
   * - N10
     - low
     - The dummy gate load did not match section B (PMOS 3360 against 4368 um2), and dummy_p sits at
       VSS with its channel at VDD at gain 32.
     - Dummy gate load matched to section B at 1u/13u and 4.55u/13u. The oxide stress is within the hv
       device's supply range and is left.
     - loops: pm_servo in both ranges
     - pm_servo 53.9 deg at tt_3v3_27, CI run
     - closed

   * - B-1
     - high
     - DC CMRR of 80 dB at gain 8 cannot hold with 8-unit Rd of 1u/19.19u units (about 70 dB for the
       worst of 20 samples).
     - Rd units of rppd 4u/76.89u, 16 times the area at the same 5.00 kOhm. rnet alone then gives at
       least 80.8 dB at gain 8; the first stage (floating resistor and its loops) sets the rest.
     - gain: cmrr8_db and cmrr32_db (rows cmrr8, cmrr32, 20 samples, four corners, both ends);
       benches/rejection.toml: rej_rnet, rej_a3, rej_split
     - cmrr8 from 68.50 to 77.54 dB at worst (ff_3v6_105, vcm 1.1, sample 8), cmrr32 78.96 dB (signoff
       sim of gain with 20 samples on commit abbef9c at the four sign-off corners and both ends);
       per-block figures in the design notes, section Common-mode and supply rejection
     - open, pending (cmrr8, cmrr32)
   * - B-2
     - medium
     - The bench's 100 Ohm VREF source reads as 76 dB at gain 8 against ground.
     - The rows read OUT against the VREF pin; the datasheet gives the pin current and the source
       impedance it needs.
     - gain: cmrr8_db; rej_split reads the same step against the source as well
     - against the source through the bench's 100 Ohm 76.12 dB (gain 8) and 88.15 dB (gain 32), against
       the pin 114 to 146 dB without mismatch (rej_split and gain on commit def2f94, tt_3v3_27)
     - closed
   * - B-5
     - high
     - Parked copies with a re-armed hold leave section B's PMOS gates swinging through their off region
       into NW at a range change.
     - Planned: VCNB and VCPB move at a limited current while Q is held on P, and section B joins or
       is parked once a timer has run out. A first cut met its rows at the four sign-off corners in
       block runs, but in a whole sign-off run with it the gain testbench lost its operating point in
       3 of 160 runs and fell back on the transient operating point in 46, the model's plant deck found
       no operating point at three corners, and the supply-ramp forward bias read 226 mV at ss_3v0_105,
       vcm 1.4, gain 32 (CI run of commit 1aa61fb on a branch that was not landed). It is not part of
       this design yet.
     - supply: review_nw_range
     - see N1
     - open, pending
   * - B-6
     - low
     - VCM, a port of fres_ctrl that nothing inside used, with the Rcm divider loading V1 and V2.
     - The divider and the port are removed; the wake testbench reads NW against the midpoint of INP
       and INN.
     - netlist reading of cells/rnet.spice, cells/fres_ctrl.spice and cells/flovra.spice; the gain
       and loops rows in the CI run
     - no VCM net is left in cells/ (grep on commit ecdc4b9); gain and loops rows in the CI run named
       in the README
     - closed
   * - W-1
     - medium
     - NW held at RA and RB until RUN puts the park (about 3 kOhm) across Rg for longer than N5
       allowed, so the first stage runs at a higher gain until RUN and may start from a rail at full
       scale.
     - Not changed. Run at full scale at the slow corners.
     - copy of the wake testbench with the drive at full scale (not committed), vcm 1.1, ss_3v0_m40
       and ss_3v0_105
     - wake8 3.68 us and wake32 4.11 us at ss_3v0_m40, 2.86 and 3.98 us at ss_3v0_105; forward bias at
       most 117 mV (signoff sim on the cells of commit d20f311)
     - closed
   * - W-2
     - medium
     - The NW trim amplifier runs under the park, so its offset and the follower's become an NW step
       at RUN under mismatch.
     - Not changed at first. On supply ramps the follower was later found to fight the park (see
       W-8); it now drives its own node nw_out until RUN, and the trim amplifier senses nw_out.
     - wake with 8 fixed-seed samples through a configuration that adds sampled copies of the
       well-bias rows (not committed), ss_3v0_105 and ff_3v6_105, vcm 1.4
     - at most 99.2 mV (gain 8) and 151.1 mV (gain 32, ss_3v0_105, sample 3) on the cells of commit
       d20f311; not run again with mismatch on the nw_out follower
     - open for mismatch on the final cells
   * - W-3
     - medium
     - The preset follows NMOS beta and rppd only, not the PMOS or vcm, and is not the diode copy of
       the unit pair that the architecture names.
     - The bias copy across an rppd is kept (the design notes, section Wake-up, give the reason).
       The mixed MOS corners (fs, sf) are not in the sign-off set and were not run.
     - wake at the sign-off corners and at the crossings, both ends
     - the crossings in W-4; the sign-off corners in the CI run named in the README
     - open for the mixed MOS corners
   * - W-4
     - medium
     - rppd against MOS: the preset moves by about 10 % with the sheet resistance.
     - Not changed.
     - wake and wake_ramp at ss_3v0_m40_rlow, ff_3v0_105 and ff_3v6_m40_rhigh (crossings/crossings.toml)
     - wake at most 4.07 us and 135 mV, wake_ramp at most 3.60 us and 172 mV (ff_3v6_m40_rhigh),
       both ends, no mismatch (signoff sim on commit 01adab6; table in the notes Crossings outside the sign-off corners)
     - closed
   * - W-5
     - low
     - The preset is stated only at tt_3v3_27.
     - model: vc_preset_v at each corner, beside the settled level; a table in the design notes,
       section Wake-up.
     - model bench: vc_preset_v and vc8_v
     - VC held until RUN lies 14 mV below the balance at tt_3v3_27, 32 mV above at ss_3v0_m40, 120 mV
       below at ss_3v0_105 and 86 mV below at ff_3v6_105 (vcm 1.25, gain 8, CI run of commit 480f488)
     - closed
   * - W-6
     - low
     - Charge at the RUN edge: the transmission gates overlap for one inverter delay and the pair gates
       jump by up to 0.75 V; RUN has no wire load.
     - Not changed, no wire load added.
     - wake: review_well_bias8/32 include the RUN edge
     - the worst forward bias of the wake testbench is at bias_ok, not at RUN (debug copy of the wake
       testbench on commit cb7573b)
     - open, low
   * - W-7
     - low
     - The follower connection of the servo amplifier in its preset phase has no stability row.
     - Not changed, not run.
     - none
     - none
     - open, low
   * - W-8
     - medium
     - On a slow supply ramp the preset and the hold may release with the supply still low; wake_ramp
       read no forward bias.
     - wake_ramp now reads it (rows review_ramp_well_bias8/32). It read up to 559 mV, because the
       bridge ran before the PM sink could; P and PM now stay parked until RUN. The follower then
       fought the park on the 1 us ramp (review_wake_ramp32 5.06 us); it now drives nw_out until RUN.
     - wake_ramp: review_ramp_well_bias8/32, review_wake_ramp8/32
     - at most 176 mV and 4.07 us at ss_3v0_m40 and ss_3v0_105, both ends (signoff sim of wake_ramp on
       commit f169917); all corners in the CI run named in the README; the design failures, section
       Well bias on a slow supply ramp
     - closed
   * - W-9
     - medium
     - A RANGE edge between bias_ok and RUN, or just after RUN.
     - Not changed. A range change while enabled is still an open case (N1, B-5); the datasheet asks
       for RANGE to be set while EN is low.
     - supply: review_nw_range
     - see N1
     - open, pending with N1
   * - W-10
     - low
     - Power-down of the new nodes.
     - Found sound by reading: every new node has a path to a rail and there is no DC path.
     - supply: idd_powerdown
     - in the CI run named in the README
     - closed by reading
   * - W-11
     - low
     - Leakage at 105 C on the preset node after RUN.
     - Found sound by reading: well under the servo balance row.
     - gain: review_servo_balance at ss_3v0_105 and ff_3v6_105
     - in the CI run named in the README
     - closed by reading
   * - W-12
     - low
     - A short EN pulse, or EN low during the preset phase.
     - Found sound by reading: EN low resets the whole sequence. No bench drives such pulses.
     - none
     - none
     - open, low
   * - W-13
     - low
     - The A1 and A2 common-mode loop with NW parked on RA and RB for longer.
     - Not probed; the loops testbench runs with RUN high.
     - none
     - none
     - open, low
   * - W-14
     - low
     - Stale comments and documents after the change.
     - The fres_ctrl and servo_amp comments were corrected, the start table regenerated and the
       pending list rewritten; the design notes' sequence table was run again.
     - reading
     - commits on the wake-up branch, and the final commit named in the README
     - closed
   * - W-15
     - medium
     - Only the wake testbench had run on the new cells.
     - The whole sign-off ran in CI.
     - signoff run of signoff/flovra.toml
     - the CI run named in the README
     - closed
   * - X-1
     - high
     - ss MOS, 3.0 V, 105 C, rppd low: VCN on the supply, gain -11 %.
     - The levels' sum is set by a Vgs/R reference instead of the tail (failures, attempt 2).
     - crossings/crossings.toml; gain, wake, loops
     - gain8 -0.71 to 0.87 %, gain32 -0.82 to 0.84 %, wake32 2.82 us, pm_servo 53.2 deg (doc/crossings.md)
     - closed
   * - P-1
     - medium
     - Supply ramps slower than 10 us: RUN rises near 1 V and unit p+ nodes forward-bias their wells.
     - Not changed; the documents limit the claim to ramps of 10 us or faster.
     - a wake_ramp copy with 60 and 100 us ramps
     - up to 841 mV (design notes, Supply ramp)
     - open
   * - L-1
     - high
     - The VCN reach hold senses a fixed level, not the level VCN must reach; at ss_3v0_m40 the copy comes into reach about 0.3 V of supply early on the 10 us ramp.
     - Not changed; the ramp rows judge the result.
     - wake_ramp: review_wake_ramp8/32, review_ramp_well_bias8/32
     - 3.60 us and 173 mV at most at tt_3v3_27 and ss_3v0_m40 (signoff sim of wake_ramp on commit 1300d5b); all corners in the CI run named in the README
     - closed for 1 and 10 us ramps; slower ramps are P-1
   * - L-2
     - high
     - The gate levels' room was not checked with mismatch; the sum rests on 0.5 um rppds and on tail copies that must cancel.
     - review_vcn_room and review_vcp_floor take the gain rows' 20 samples.
     - gain
     - VDD - VCN 0.208 V, VCP 0.196 V at the hot crossing (signoff sim of crossings/crossings.toml on commits 1300d5b and 1c7ed16); at least 0.418 V and 0.194 V at the four sign-off corners (CI run of commit 7068b37)
     - closed
   * - L-3
     - medium
     - The RT reach hold senses VREF, not the RT pairs' gates, so at vcm 1.4 it releases early, and its threshold follows an outside pin.
     - Not changed.
     - wake_ramp at vcm 1.4; VREF other than 1.2 V was not run
     - review_ramp_well_bias rows as in L-1
     - open, low
   * - L-4
     - medium
     - VCP now sits near 0.22 V at every corner, so the replica PMOS conduct more and load PM, and the units' split moves.
     - None needed where the rows hold.
     - loops_rt (review_rt_crossover, review_pm_rt), lin, gain
     - review_rt_crossover 1.88 MHz at ss_3v0_105 (signoff sim of loops_rt on commit 1300d5b); all rows in the CI run named in the README
     - closed
   * - L-5
     - medium
     - The level resistors are 10 % shorter, so the servo's plant gain and crossover fall.
     - None needed where the row holds.
     - loops (review_servo_crossover)
     - 0.530 MHz at the hot crossing against 0.5 (signoff sim on commit 1300d5b)
     - closed
   * - L-6
     - low
     - The preset and vc_mid moved together; the preset's distance from the settled VC at each corner must be read again.
     - Preset 0.5u/319u.
     - wake, model (preset table of the design notes)
     - the CI run named in the README
     - closed
   * - L-7
     - low
     - The DC start table must follow the cells, and Newton must converge from it with mismatch.
     - Table regenerated; the gain testbench's common-mode step became two operating points.
     - signoff run logs, CPU time
     - failures, DC operating points; the CI run named in the README
     - closed
   * - L-8
     - low
     - The level reference is a new loop with no row.
     - review_pm_ref, a Tian probe at XM212's gate.
     - loops_nw
     - at least 73.9 deg at ff_3v6_105 and ss_3v0_105 (signoff sim of loops_nw on commit 1300d5b)
     - closed
   * - L-9
     - low
     - The reference's start-up current ends at bias_ok whether or not it has started; on a slow ramp it comes up on the 0.125 uA trickle, and no hold waits for it.
     - Not changed.
     - wake, wake_ramp
     - rows met; a copy saving ref_d on slow ramps was not run
     - open, low
   * - L-10
     - low
     - rt_reach_source and rt_reach_sense are not pulled in power-down, as reach_source was not before.
     - Not changed; no path from VDD was found.
     - supply (idd_powerdown)
     - the CI run named in the README
     - open, low
   * - L-11
     - low
     - The reference, its copies, the tail diode and the holds add about 20 uA at tt.
     - Not changed.
     - supply (idd_active)
     - the CI run named in the README
     - closed
   * - L-12
     - low
     - The tail copies' drains sit at the levels while the tail sits lower, a systematic error; ref_d and tail_bias had no wire loads.
     - Wire loads of 5 fF added; the error is taken out by the servo.
     - gain
     - gain rows as in L-2
     - closed
   * - L-13
     - low
     - Stale comments and documents after the change.
     - fres_ctrl comments, design notes, failures, crossings and pending rewritten.
     - reading
     - the commits of this change
     - closed
