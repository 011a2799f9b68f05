# Flovra design notes

Flovra is a three-op-amp instrumentation amplifier. A1 and A2 are non-inverting stages whose inverting inputs RA and RB are joined by the gain resistor Rg, with Rf (7 rppd units of 5 kOhm, 35 kOhm) from V1 to RA and from V2 to RB. The first stage has a differential gain of 1 + 2 Rf/Rg, so Rg is 10 kOhm at gain 8 and 2.258 kOhm at gain 32. A3 takes V1 - V2 through four 40 kOhm resistors and refers it to VREF.

What makes the design unusual is Rg. It is not a resistor but a floating MOS resistor (cells/fres_core.spice with the loops of cells/fres_nullator.spice), and fres_ctrl and servo_amp tune its gate voltages so that a replica of it equals an rppd reference. The gain is then a ratio of rppd units and does not move with MOS process, supply or temperature. Most of these notes are about that resistor.

## The floating resistor

### Half resistors

The resistor is built from unit pairs: an NMOS 1u/13u with its gate at VCN and its body at VSS, in parallel with a PMOS 4.55u/13u with its gate at VCP and its n-well at NW. The PMOS is sized for Kp = Kn(1 + eta_n). When the common mode rises, the NMOS loses conductance (faster than its gate drive alone, because of its body effect) at the rate at which the PMOS gains it, so the pair's conductance stays flat over the 1.1 to 1.4 V input range as long as both devices conduct.

Each side of the resistor is a half. Section A has 7 unit pairs a side, from RA to a far node XA and from RB to XB. Section B has 24 a side on the same nodes, with its gates on VCNB and VCPB. At gain 8 only section A conducts. At gain 32 section B is switched onto the same gate voltages, so each half holds 31 units and both ranges run at the same overdrive.

### Nullator loops

A half resistor alone would be driven from one end only. Instead, each far node is held at the opposite terminal: XA follows RB and XB follows RA. This is configuration II(a) of "VLSI Floating Resistors for Neural Type Cell Arrays" (Sellami et al., section 2), where matched mirror voltages act as a nullator. We close an explicit loop instead. On side A a PMOS pair (144u/1.5u) compares XA with RB, a folded cascode turns the difference into VGNA, and VGNA drives a shunt NMOS (12u/6u with a cascode) that sinks current out of XA. A 10 uA standing source feeds XA from VDD, so the shunt always carries 10 uA plus whatever half A delivers. Side B is the mirror image.

Because XA sits at RB, half A sees exactly the input voltage V(RA) - V(RB), centred on the common mode. A MOS channel is symmetric in source and drain, so its current is odd in a voltage applied symmetrically about a fixed midpoint. The square-law term of each device therefore cancels within the half, and what remains is odd-order (mobility reduction), which the lin testbench measures.

Each X is also tied to the opposite terminal by a 2 kOhm rppd. The section's channel capacitance makes X an RC line, and without this termination the nullator loop had no phase margin at gain 8. While the loop holds X, the termination carries almost no current.

The devices of one side, all in fres_core except the loop amplifier:

| Device | Size | Role |
|---|---|---|
| Unit pair | NMOS 1u/13u, PMOS 4.55u/13u | 7 (section A) or 24 (section B) a half |
| Shunt MNSA, copy MNYA | 12u/6u, cascodes 12u/1u | sink 10 uA + I_A from XA, copy it to the other side's mirror |
| Standing source MPBA | 24u/4u, cascode 12u/1u | 10 uA into XA |
| Mirror MPMA1, MPMA2 | 24u/4u, cascodes 12u/1u | PMOS 1:1 cascode mirror, output into RA |
| Sink MNTA | 12u/6u, cascode 12u/1u | 10 uA out of RA |
| Loop pair MPIA1, MPIA2 (fres_nullator) | 144u/1.5u, 23 uA tail | XA against RB, folded cascode to VGNA |
| Termination XRPA (fres_nullator) | rppd 1u/7.7u | 2 kOhm from XA to RB |

### Mirrors and the terminal current

The shunt on side A carries 10 uA + I_A, where I_A is the current of half A. A copy device with the shunt's gate (VGNA) pulls the same current out of the diode of side B's PMOS cascode mirror, and that mirror sources it into RB. A 10 uA cascode sink at RB takes out the standing part. Side B does the same into RA.

The current into the resistor at RA is then half A's current minus half B's copy, I_A - I_B. With X at the opposite terminal, I_B = -I_A, so

    I(RA) = -I(RB) = 2 g_half (V(RA) - V(RB))

and Rg = 1/(2 g_half). Taking the difference of the two half currents also removes whatever is even in the input and common to both halves, such as the effect of a small X offset on both sides. The mirrors are high-swing cascodes with their own cascode biases (VCASN, VCASP) because a terminal can sit at 1.05 V at ss_3v0_m40, where a stacked cascode would need 1.11 V below it.

### Replica, reference and servo

The replica is seven more unit pairs in the same common-centroid column, with gates on VCN and VCP and no nullator, between Q and PM. Two matched PMOS cascode sources in fres_ctrl drive about 5 uA into P and Q. P returns to PM through Rref (two 5 kOhm units to the centre tap RT and two more to PM, 20 kOhm), and Q returns through the replica. servo_amp compares Q with P and drives VC.

The sink at PM is set by the RT loop. Two PMOS pairs, RA against RT and RB against RT, each on its own 5 uA tail, sum their outputs into a diode whose 2x copy is the PM sink. That sum is linear in RA + RB - 2 RT, so the loop holds RT at the midpoint of the terminals and the replica works at the sections' common mode over the whole input range.

fres_ctrl turns VC into two levels. An NMOS pair compares VC with a fixed vc_mid near 1.75 V. Each level (n_level and p_level) is an rppd to VSS that takes twice one drain current, gives a copy of the whole 4 uA tail back and gets a reference current Iref, so n_level = R (Ic - Im + Iref) and p_level = R (Im - Ic + Iref). A PMOS follower lifts n_level to VCN, and an NMOS follower drops p_level to VCP. A higher VC therefore gives more overdrive to both unit devices, while VCN + VCP stays close to the levels' sum, 2 R Iref.

That sum decides how the gate drive is shared between the units' NMOS and PMOS, and it has to leave room for both followers at 3.0 V. Iref is the gate-source voltage of a long NMOS (XM210) over an rppd of the levels' own width, plus 0.83 uA of bias current, so R Iref does not depend on the rppd's sheet value. The Vgs falls with temperature and the bias share rises, and the sum stays between 2.61 and 2.97 V over the sign-off corners and the crossings:

| Corner | VC | VCN | VCP | n_level + p_level |
|---|---|---|---|---|
| tt_3v3_27 | 2.036 V | 2.457 V | 0.219 V | 2.653 V |
| ss_3v0_m40 | 1.881 V | 2.553 V | 0.223 V | 2.735 V |
| ss_3v0_105 | 2.335 V | 2.546 V | 0.208 V | 2.755 V |
| ff_3v6_105 | 2.359 V | 2.416 V | 0.220 V | 2.614 V |
| ss MOS, 3.0 V, 105 C, rppd low | 2.698 V | 2.764 V | 0.209 V | 2.967 V |
| ss MOS, 3.0 V, -40 C, rppd low | 2.060 V | 2.685 V | 0.239 V | 2.882 V |

These are operating points at vcm 1.1 V, gain 8, zero input, without mismatch (signoff sim of an operating-point deck, not kept, on the cells of commit 1300d5b). Before, the levels' sum was twice the tail times R, which follows the bias reference's 1/(beta R) and reached 3.80 V at the hot crossing, where VCN ran into the supply (Design failures, "Servo out of range at slow MOS, low rppd, 3.0 V and 105 C"). The review_vcn_room and review_vcp_floor rows of the gain testbench keep both followers' room with mismatch.

The reference is a small loop of its own (XM210, XM212 and XR6, with XM211 feeding XM210 half the reference current), compensated by a MIM capacitor on XM210's drain. A 0.125 uA trickle keeps it out of its zero-current state, and 1 uA more is injected until bias_ok. The review_pm_ref row reads its phase margin with a Tian probe at the gate of XM212.

At balance V(P) = V(Q), so the replica's conductance is 1/Rref = 1/20 kOhm. The replica has the same unit count as one half of section A, so g_half = 1/20 kOhm, Rg = 10 kOhm = 2 Rf/7, and the gain is 1 + 7 = 8, a ratio of rppd units. At gain 32 each half has 31/7 of that conductance and the gain is 1 + 31 = 32.

### NW

The unit PMOS wells (the sections and the replica, and nothing else) sit at NW. NW is driven by a diamond follower in fres_ctrl whose input nw_set is trimmed by a slow amplifier until NW equals the midpoint of RA and RB, the common mode that the sections see. Mirror, nullator and control PMOS have their wells at their sources or at VDD.

## Worked example

Here is the amplifier at gain 8 with +75 mV across the inputs (75 % of full scale), vcm 1.25 V, at tt_3v3_27. Every number comes from one run of benches/worked_example.sp on commit e9abccf, with the core extracted from its layout:

    signoff sim benches/worked_example.toml worked_example --corner tt_3v3_27 --samples 0 -j 1 --out build/worked

The testbench sweeps the input from zero to +75 mV so that the solver follows one operating point, and prints both ends. The terminal current is read in the last Rf unit on each side, which carries all the current that enters the resistor at that terminal.

| Node or quantity | Zero input | +75 mV |
|---|---|---|
| V(INP) - V(INN) | 0 mV | 75.000 mV |
| RA | 1.24997 V | 1.28747 V |
| RB | 1.24997 V | 1.21247 V |
| XA - RB | -26.3 uV | -24.6 uV |
| XB - RA | -26.3 uV | -28.6 uV |
| Current into RA | -0.033 uA | 7.473 uA |
| Current into RB | -0.033 uA | -7.541 uA |
| V1 | 1.24881 V | 1.54905 V |
| V2 | 1.24881 V | 0.94852 V |
| OUT | 1.20000 V | 1.80151 V |
| VREF at the pin | 1.20006 V | 1.20104 V |

At +75 mV the terminals follow the inputs, and X sits within 30 uV of the opposite terminal. The two terminal currents carry a common standing part of -33 nA (the imbalance between the 10 uA sources, sinks and mirrors, the same at zero input), and without it each terminal carries 7.507 uA, into RA and out of RB. V1 - V2 is 0.60054 V, a first-stage gain of 8.0071, and OUT - VREF is 0.60047 V.

| Servo and control | Zero input | +75 mV |
|---|---|---|
| VC | 2.02512 V | 2.02473 V |
| VCN | 2.43460 V | 2.43383 V |
| VCP | 0.23628 V | 0.23688 V |
| VCNB, VCPB (gain 8) | 0 V, 1.23996 V | 0 V, 1.23803 V |
| NW | 1.23996 V | 1.23803 V |
| P, Q | 1.29815 V, 1.29822 V | 1.29812 V, 1.29819 V |
| RT, PM | 1.24887 V, 1.19959 V | 1.24884 V, 1.19956 V |
| Bridge current into Q | 4.928 uA | 4.928 uA |
| Rref from its current | 20.001 kOhm | 20.001 kOhm |
| Replica conductance | 49.960 uS | 49.960 uS |

The servo holds P and Q within 0.074 mV, so the replica is at 1/20.016 kOhm. The bridge sources give 4.93 uA rather than 5, which does not matter because both sides carry the same current. RT is 1.1 mV below the terminals' midpoint, and the replica spans PM to Q, 1.200 to 1.299 V, centred on the sections' common mode. At gain 8 VCNB is held at VSS and VCPB is parked at NW, so section B is off. NW sits 10 mV below the terminals' midpoint, which is what the trim loop leaves (the review_nw_tracking rows allow 20 mV).

The sections' conductance per half follows from the terminal current. Over the step from zero to +75 mV it is (7.473 + 0.033) uA / (2 x 75 mV) = 50.044 uS, 0.17 % above the replica. Taken at +75 mV alone, with the standing -33 nA still in it, it reads 49.823 uS. The terminals therefore see Rg = 1/(2 x 50.044 uS) = 9.991 kOhm.

## Power-down

With EN low the bias reference is off and every block pulls its nodes to a rail or to a defined level, so no node floats and the supply draws only leakage. In the core the mirror gates and sources go to VDD and the shunt, copy and sink nodes to VSS, and each X is tied to its own terminal. In fres_ctrl VCN and VC go to VSS, and VCP and VCPB are parked at NW instead of VDD, so no gate swing couples into the wells. The start-up chain is reset, so PM, P and nw_set are parked at NW and NW itself is tied to RA and RB. In the CI run of commit 697d580 the settled power-down current was at most 0.030 uA (ff_3v6_105, limit 2 uA), and the supply testbench took at most 3.54 us to settle after EN fell and drew at most 15.1 pC on the way.

While EN is low a switch in fres_ctrl (XM167, XM168) also ties NW to VREF, and with it the group that the parks join to NW: RA, RB, Q, P and PM. The group is pulled down briefly when EN falls, because VCN and VCNB drop to VSS and their gate charge lands on the terminals. In the supply testbench at ff_3v6_105 RA and RB fell to 0.233 V 5 ns after EN fell and were back within 50 mV of VREF after 52 ns. At the other corners the group stayed above 0.383 V (signoff sim of supply at every corner on commits 52b02c2 and 7ace14a). The review_parked_low and review_parked_high rows keep the group within 0.3 V of the rails, so no well or substrate junction on it conducts.

## Wake-up

EN high starts the bias reference. The servo must not move until the plant it controls is running, because a servo that integrates while the gate drivers are still on their way winds up. Before the sequence existed that took wake-up to 8.8 us at ss_3v0_m40 (Design failures, "Servo wound up at wake-up"). fres_ctrl therefore runs a short sequence from its own bias:

| Step | Set by | What it releases |
|---|---|---|
| bias_low falls | bias_n up (1 uA against 0.1 uA) | the bridge cascode, so P and Q get their 5 uA, the NW follower's level shifts and the NW trim amplifier |
| bias_ok rises | 0.5 uA into a 6 x 6 um MIM capacitor | the VCP sink, the slew-boost guides and section B at gain 32 |
| RUN rises | 0.5 uA into a 13 x 13 um MIM capacitor, held at zero while VCN or the RT pairs are out of reach | Q from the Rref tap, NW from the terminals, P and PM from NW, the NW follower onto NW, and servo_amp from its preset to the bridge |

Until RUN, Q is held at RT and servo_amp is a follower of a preset level, so VC waits near its final level and the Miller capacitor already holds its running charge. Q is held at RT rather than at P so that the replica's p+ stays 100 mV lower while the replica is still on its way.

The preset must follow the corner, because the settled VC does (1.84 V at ss_3v0_m40, vcm 1.4, up to 2.36 V at ff_3v6_105, vcm 1.1, in the operating points above). It is 5 uA copied from the bias reference into an rppd. The reference is a beta multiplier on rppd, so its current goes as 1/(beta R^2) and the preset as 1/(beta R), which is how the overdrive goes that gives a unit pair a conductance fixed against rppd. Set to 0.83 V at tt_3v3_27, it brings VC close to its settled level at every sign-off corner. The model bench reads both at vcm 1.25 V, gain 8 (CI run of commit 7068b37):

| Corner | VC held until RUN | VC at the servo's balance | Difference |
|---|---|---|---|
| tt_3v3_27 | 2.013 V | 2.025 V | -12 mV |
| ss_3v0_m40 | 1.876 V | 1.871 V | +5 mV |
| ss_3v0_105 | 2.219 V | 2.321 V | -102 mV |
| ff_3v6_105 | 2.283 V | 2.348 V | -64 mV |

 An earlier preset, the second stage as a diode, sat near 2.1 V at every corner. At ff_3v6_105 it left the replica's PMOS off at RUN, and Q charged to 0.5 V over NW before the servo caught up (Design failures, "Well bias at wake-up").

NW stays tied to RA and RB until RUN. VCP, and at gain 32 section B's gates, leave their parks at NW at bias_ok, and while their channels are still off their charge couples into the wells. With NW held by the terminals, which A1 and A2 drive, that charge goes into the first stage instead. Until RUN the NW follower drives only a node of its own, nw_out, which the trim amplifier senses, and a transmission gate joins nw_out to NW at RUN. The trim amplifier runs from bias_low on and brings nw_out to the terminals' level, so the follower takes over at RUN without a step and never fights the park. P and PM also stay parked at NW until RUN, because on a slow supply ramp the bridge sources run from about 1.5 V while the PM sink needs about 2.3 V (Design failures, "Well bias on a slow supply ramp").

The sequence was run at tt_3v3_27 at gain 8 with +18.75 mV across the inputs, vcm 1.25 V, EN rising at 0.5 us and RANGE rising later (signoff sim of wake_sequence in benches/worked_example.toml on commit e9abccf, core extracted). Times are from the EN edge, and the output is called settled once it stays within 1 % of its final step OUT - VREF.

| Event | Time after EN | VC | VCN | VCP |
|---|---|---|---|---|
| bias_low falls | 0.771 us | | | |
| bias_ok rises | 1.037 us | | | |
| RUN rises | 1.774 us | 1.970 V | 2.414 V | 0.300 V |
| OUT settled | 2.124 us | | | |
| Settled, before the RANGE edge | | 2.025 V | 2.435 V | 0.236 V |

At RUN the preset leaves VC 55 mV below its final level, and the servo closes that gap while the first stage settles. The wake rows judge the same event at every corner with the wake testbench, which keeps its own definition of the settled output. The CI run of commit 7068b37 gave at most 3.35 us at gain 8 and 3.77 us at gain 32 (both at ss_3v0_m40, vcm 1.4) against the 5 us limit, and a forward bias of a unit p+ node over NW of at most 121 mV (review_well_bias8, ss_3v0_m40, vcm 1.1) against 200 mV. On the supply ramps the same run gave at most 3.60 us (review_wake_ramp32, ss_3v0_m40, vcm 1.4) and 181 mV (review_ramp_well_bias32, ss_3v0_105, vcm 1.1). Before the levels were referred to rppd, the CI run of commit 480f488 gave 4.08 and 4.36 us, 136 mV, 4.07 us and 176 mV.

### Supply ramp

With EN tied to VDD the sequence starts as soon as the bias reference does, while the supply is still rising. The wake_ramp testbench ramps VDD from 0 V to the corner's supply in 10 us and in 1 us and times the output from VDD at 90 % of its final value to 1 % of the final step.

A fixed delay alone releases RUN far too early on the slow ramp (1.53 V at ss_3v0_105 before the hold below existed). Where the settled VCN is close to VDD (ss_3v0_105, vcm 1.1, 2.89 V at 3.0 V), VCN then cannot reach its level while the supply rises, the servo takes VC up with the supply to 2.96 V and VCP down to 0 V, and VC needs about 3.5 us to come back once the ramp ends. That gave 5.17 us at gain 8 and 5.52 us at gain 32 against 5 us (Design failures, "Servo wound up on a slow supply ramp").

fres_ctrl therefore holds the RUN ramp at zero while VCN is out of reach. A small copy of the VCN follower runs from the same kind of source, its gate at reach_level (4.4 uA of bias current in an rppd, 1.3 V at ss_3v0_m40 and 2.0 V at ff_3v6_105), and when its current falls below a quarter of its nominal 0.2 uA the ramp is reset. A second hold does the same while a copy of an RT pair input, its gate at VREF, has no room under VDD, because until then the PM sink cannot hold the bridge. The holds act only while RUN is low. Once the servo runs, its own overshoot often takes VCN to the rail for a moment, and that must not stop the servo again. Note that reach_level does not follow the level that VCN will settle at, so at ss_3v0_m40 the copy comes into reach before VCN could (design review case L-1). The ramp rows below judge the result.

The figures below are from the wake_ramp testbench in the CI run of commit 7068b37, without mismatch (the CI run of commit c515a27, with ngspice's default solver, gave the same to the digits shown). Each time is the worse of the two ramps, and the last column is the supply at which RUN rose on the 10 us ramp (gain 8).

| Corner | vcm | Gain 8 | Gain 32 | RUN at |
|---|---|---|---|---|
| tt_3v3_27 | 1.1 | 2.70 us | 3.00 us | 2.44 V |
| tt_3v3_27 | 1.4 | 2.70 us | 2.97 us | 2.44 V |
| ss_3v0_m40 | 1.1 | 2.58 us | 3.54 us | 2.37 V |
| ss_3v0_m40 | 1.4 | 3.15 us | 3.60 us | 2.32 V |
| ss_3v0_105 | 1.1 | 2.45 us | 3.12 us | 2.66 V |
| ss_3v0_105 | 1.4 | 2.73 us | 3.41 us | 2.70 V |
| ff_3v6_105 | 1.1 | 1.33 us | 1.86 us | 2.66 V |
| ff_3v6_105 | 1.4 | 1.70 us | 1.99 us | 2.69 V |

At ss_3v0_m40 RUN now rises at 2.3 to 2.4 V, before VCN could reach its settled level, because reach_level sits lower than the level VCN needs there (design review case L-1). The servo then runs while the supply is still rising, and both rows are still met, with the largest forward bias of a unit p+ node over NW at 142 mV there. The review_ramp_well_bias rows judge the same two ramps, 1 and 10 us. On slower supply ramps (60 and 100 us failed) RUN can rise at a supply near 1 V, and the unit p+ nodes then forward-bias their wells by several hundred millivolts until the supply is near its range. In a copy of the wake_ramp testbench with 60 and 100 us ramps, EN and RANGE riding on VDD through 1 kOhm and zero input, run with signoff sim at tt_3v3_27, ss_3v0_m40 and ff_3v6_105 in both ranges on commit cf07c96 (the copy is not kept), RUN rose for good at 0.83 to 1.10 V where a ramp failed, and the largest forward bias of a unit p+ node over NW was 743 mV (tt_3v3_27), 559 mV (ff_3v6_105) and 90 mV (ss_3v0_m40, which held) on the 60 us ramp, and 731, 543 and 841 mV on the 100 us ramp, above 200 mV from a supply of 1.0 to 1.2 V until it reached 2.2 to 2.5 V. The same copy with a 10 us ramp read at most 165 mV. Those slower ramps were not run on the present cells (design review case P-1).

## Range change

RANGE high (gain 32) is gated with bias_ok. Transmission gates then connect VCNB to VCN and VCPB to VCP, and section B's 24 units a side join section A. At gain 8 VCNB is held at VSS and VCPB is parked at NW. A dummy gate load of the same area as section B's gates is then connected to VCN and VCP instead, so the servo loop sees the same capacitance and has one crossover in both ranges.

Because section B is a copy of the replica's units on the same gate voltages, the servo does not need to move VC when the range changes. In the sequence run VC, VCN and VCP read the same at 7.9 us (gain 8) and 15.9 us (gain 32), and VCNB and VCPB then equal VCN and VCP. OUT came within 1 % of its gain-32 step 2.41 us after RANGE rose, from 1.350 V to 1.801 V.

The range change while enabled is still an open case. At the change to gain 32, VCNB leaves VSS for VCN, VCPB leaves NW for VCP and the dummies leave VCN and VCP for VSS, and the charge of those gates lands on NW, VCN and VCP. Section B's PMOS gates swing by almost a volt over their own wells. In the sequence run NW fell from 1.240 V to 0.905 V after RANGE rose. The review_nw_range row (the largest NW excursion in the supply testbench, which toggles RANGE while enabled) read 702 mV at ff_3v6_105 in the CI run of commit 697d580 against 200 mV, and stands on the open list with design review case N1. A range sequence that moves section B's gate lines at a limited current met the range rows in block runs but failed the whole sign-off run, so it is not part of this design yet (Design failures, "NW at a range change", attempt 4).

## Common-mode and supply rejection

Flovra sits on a core rail, so what matters is how little of the rail's movement reaches OUT. The gain testbench reads six rejection figures at zero differential input in each of its mismatch runs, input-referred and with OUT read against the VREF pin:

| Row | Drive | Limit |
|---|---|---|
| cmrr8, cmrr32 | common-mode step from 1.1 to 1.4 V, DC | 80 dB at gain 8, 90 dB at gain 32 |
| cmrr_hf8, cmrr_hf32 | common mode at 1 MHz | 60 dB |
| psrr_hf8, psrr_hf32 | VDD at 1 MHz | 40 dB at gain 8, 50 dB at gain 32 |

Each row is the worst of the gain rows' 20 fixed-seed samples at the four sign-off corners and at vcm 1.1 and 1.4. At 1 MHz the output is divided by the differential gain at 1 MHz, which lies well under the DC gain because the amplifier rolls off (bw8 is 1.65 MHz and bw32 0.52 MHz at tt_3v3_27).

### Where each figure comes from

Two kinds of testbench in benches/rejection.toml (not part of sign-off) take the figures apart. rej_split is the gain testbench's netlist with another control section, so sample N draws the same mismatch as in the gain testbench and prints the same rejection figures (sample 1 at tt_3v3_27, vcm 1.1, read 86.64 dB for cmrr8 in both). It also splits each one: V1 - V2 is the first stage's share, carried to OUT by the difference stage's own gain, and the rest of OUT - VREF is the difference stage's share. The block testbenches run one block at a time on rnet: rej_rnet has the difference stage around an ideal amplifier, rej_a3 has it around A3, and rej_follower has A1 and A2 as followers with both inputs at the common mode and no floating resistor. Their figures are output-referred, except rej_rnet's and rej_a3's DC figures, which are also given as the whole amplifier's rejection at gains 8 and 32.

"Before" means the cells of commit d20f311, where each Rd is eight rppd units of 1u/19.19u, and "after" those of commit abbef9c, where the units have 16 times the area. The runs and their commits are listed at the end of this section. The worst of 20 samples in the gain testbench, with the sample's number, before and after:

| Row | tt_3v3_27, vcm 1.1 | tt_3v3_27, vcm 1.4 | ss_3v0_m40, vcm 1.4 | Set by |
|---|---|---|---|---|
| cmrr8 | 68.50 (8), 79.02 (8) dB | 68.53 (8), 79.04 (8) dB | 68.62 (8), 79.27 (8) dB | Rd matching and the first stage |
| cmrr32 | 78.02 (8), 84.13 (4) dB | 78.05 (8), 84.18 (4) dB | 78.34 (8), 82.49 (4) dB | the first stage |
| cmrr_hf8 | 49.18 (4), 49.11 (4) dB | 45.54 (4), 45.41 (4) dB | 35.91 (4), 35.89 (4) dB | the floating resistor's terminal currents |
| cmrr_hf32 | 50.51 (14), 50.38 (14) dB | 43.27 (4), 43.25 (4) dB | 33.06 (4), 33.10 (4) dB | the floating resistor's terminal currents |
| psrr_hf8 | 41.68 (4), 41.64 (4) dB | 41.25 (4), 41.23 (4) dB | 39.26 (4), 39.28 (4) dB | A3, and at ss_3v0_m40 the first stage as well |
| psrr_hf32 | 47.96 (17), 48.02 (17) dB | 47.58 (17), 47.64 (17) dB | 44.87 (17), 44.91 (17) dB | A3, and at ss_3v0_m40 the first stage as well |

The other corners and common-mode ends were run after the change only:

| Row | ss_3v0_m40, vcm 1.1 | ss_3v0_105, vcm 1.1 | ss_3v0_105, vcm 1.4 | ff_3v6_105, vcm 1.1 | ff_3v6_105, vcm 1.4 |
|---|---|---|---|---|---|
| cmrr8 | 79.23 (8) dB | 78.22 (8) dB | 78.26 (8) dB | 77.54 (8) dB | 77.60 (8) dB |
| cmrr32 | 82.44 (4) dB | 79.85 (4) dB | 79.94 (4) dB | 78.96 (4) dB | 79.04 (4) dB |
| cmrr_hf8 | 44.88 (4) dB | 51.89 (14) dB | 46.51 (4) dB | 45.82 (4) dB | 49.96 (4) dB |
| cmrr_hf32 | 44.24 (4) dB | 51.83 (7) dB | 43.26 (4) dB | 45.83 (4) dB | 50.14 (4) dB |
| psrr_hf8 | 39.65 (4) dB | 38.76 (4) dB | 38.71 (4) dB | 43.83 (17) dB | 43.68 (4) dB |
| psrr_hf32 | 45.72 (17) dB | 44.52 (3) dB | 44.23 (3) dB | 51.23 (5) dB | 50.53 (17) dB |

The CI run of commit 480f488, on the final cells, gave 76.65 dB for cmrr8 and 77.87 dB for cmrr32 (ff_3v6_105, vcm 1.1, sample 4), 35.72 and 32.69 dB for the 1 MHz common-mode rows (ss_3v0_m40, vcm 1.4, sample 4) and 38.64 and 44.06 dB for the 1 MHz supply rows (ss_3v0_105, vcm 1.4). All six rows are still missed after the change, psrr_hf8 only at the slow corners. The worst samples are 77.54 dB for cmrr8 and 78.96 dB for cmrr32 (ff_3v6_105, vcm 1.1), 35.89 and 33.10 dB for the 1 MHz common-mode rows (ss_3v0_m40, vcm 1.4), and 38.71 and 44.23 dB for the 1 MHz supply rows (ss_3v0_105, vcm 1.4). The runs were `signoff sim signoff/flovra.toml gain --corner tt_3v3_27 --at vcm=1.1 --samples 20 -j 2` and the same with the other corners and common modes. Without mismatch (the same runs, after the change) the DC rows read 114 to 146 dB, cmrr_hf8 64.7 to 70.9 dB, cmrr_hf32 71.6 to 106 dB, psrr_hf8 39.5 to 44.5 dB and psrr_hf32 45.2 to 52.0 dB. psrr_hf8 therefore misses at ss_3v0_105 and psrr_hf32 at both slow corners even without mismatch.

The CI run of commit 7068b37, with the servo levels referred to rppd and ngspice's KLU solver, gave cmrr8 at least 81.27 dB (ss_3v0_m40, vcm 1.1, sample 12), which meets its row, cmrr32 84.58 dB (ss_3v0_m40, vcm 1.1, sample 17), 39.35 and 36.50 dB for the 1 MHz common-mode rows (ss_3v0_m40, vcm 1.4, sample 4) and 38.76 and 44.08 dB for the 1 MHz supply rows (ss_3v0_105). The DC figures above, from ngspice's default solver, came from two operating points that Newton left anywhere within its tolerance of about 0.1 mV on OUT, against a step of 0.24 mV at 80 dB and gain 8, so part of their difference from the present ones is the solver's and not the circuit's (doc/failures.md, "DC operating points took most of CI's time").

Unless stated otherwise the block and split figures below are at tt_3v3_27, vcm 1.1.

### DC common-mode rejection

With both inputs at the common mode no current flows in the gain resistor, so V1 and V2 follow the common mode with a gain of one, and only the difference stage can turn it into an output. Its common-mode gain is (d2 + d3 - d1 - d4)/2, where d1 to d4 are the relative errors of RD1 to RD4. For example, a 0.3 V step that moves OUT by 0.3 mV (a common-mode gain of 0.1 %) reads as 20 log(8 x 0.3 / 0.0003) = 78 dB at gain 8, and 12 dB more at gain 32.

rej_rnet measures one Rd (RD1, eight units in series) in each sample. With the 1u/19.19u unit its spread was 0.19 % sigma (0.0774 kOhm on 40 kOhm over 20 samples), more than the 0.12 % that the sheet-resistance term alone gives, because the kit's mismatch model also draws a width and a length error of 0.01 um sigma for every unit, which weighs most on a narrow unit. Around an ideal amplifier that gave 67.9 dB at gain 8 for the worst of 20 samples.

The Rd units are now rppd 4u/76.89u, 16 times the area at the same 5.00 kOhm (rej_rnet without mismatch gives 5.0004 kOhm against 5.0002 kOhm for the 1u/19.19u unit, and RD1 40.004 kOhm), and the same eight units a resistor, so the DC start table still names the same nodes. RD1's spread fell to 0.042 % sigma (0.0169 kOhm), and rnet alone now gives at least 80.8 dB at gain 8 and 92.8 dB at gain 32 over 20 samples (81.4 and 93.5 dB in rej_a3, with A3 in place of the ideal amplifier).

The first stage is the other half. rej_split before the change (8 samples, commit 43249a6) put its share between 84.2 and 103.4 dB at gain 8 and between 84.0 and 106.5 dB at gain 32, the same in both ranges, which is how an error at the input behaves (an offset of A1, A2 or the nullator loops that moves with the common mode). A1 and A2 alone (rej_follower) give at least 91.4 dB over 20 samples, so most of the first stage's share comes from the floating resistor and its loops. In sample 4 the first stage gives 84.0 dB at gain 32, and cmrr32 stays at 84.1 dB after the change. Sample 8 has 87.7 dB from the first stage and 69.5 dB from the difference stage before the change, and cmrr8 there went from 68.5 to 79.0 dB. At the hot corners sample 4 is lower still at gain 32 (79.85 dB at ss_3v0_105 and 78.96 dB at ff_3v6_105, vcm 1.1), and those runs were not split.

### Common-mode rejection at 1 MHz

At 1 MHz the first stage sets the figure. In rej_split (commit 43249a6), V1 - V2 reached -32.0 dB of the common-mode drive in sample 4 at gain 8 (the first stage's share 48.7 dB against 74.6 dB for the difference stage), while RA - RB stayed at -57.0 dB. A1 and A2 hold their inverting inputs, so the V1 - V2 difference is current that RA and RB draw from the feedback resistors. The floating resistor's channel capacitance, its nullator loops and its mirrors answer the common mode at each terminal, and the two terminals do not draw the same current. A1 and A2 alone as followers move V1 - V2 by at most -63.4 dB over 20 samples. A terminal current imbalance dI puts dI Rf on V1 - V2, and the first stage's gain is close to 2 Rf/Rg, so input-referred it counts as dI Rg/2 whatever Rf and its lead capacitor are, and rnet cannot help. Without mismatch the figure is already 67.8 dB at gain 8, and the first stage's share 66.3 dB (rej_split on commit def2f94).

It gets worse at ss_3v0_m40, vcm 1.4. In rej_split after the change (8 samples, commit def2f94), sample 4 had V1 - V2 at -19.6 dB of the drive at gain 8 and RA - RB at -43.6 dB, the first stage's share 36.0 dB and the difference stage's 73.3 dB, while A1 and A2 alone still gave at most -63.5 dB (rej_follower, 20 samples at that corner). The gate and well levels of the sections do not stay put at 1 MHz. In rej_split on commit d0bfae3 (4 samples) VCN moved by -0.9 to -3.6 dB of the common-mode drive and VCP by -5.4 to -7.7 dB at tt_3v3_27, vcm 1.1, and at ss_3v0_m40, vcm 1.4, VCN moved by +3.4 to +4.9 dB, more than the drive itself, and VCP by -2.4 to +0.8 dB. NW moved by -13 to -17 dB at tt_3v3_27 and by -7 to -22 dB at ss_3v0_m40. The far nodes track well. The difference between the two nullator errors, (XA - RB) - (XB - RA), was at most -54.8 dB of the drive. Carried to V1 - V2 through the halves' conductance (2 Rf g_half, 3.5 at gain 8 and 15.5 at gain 32) it falls 20 dB or more short of V1 - V2, except at gain 32 in sample 4 at tt_3v3_27, where it comes within 4 dB. Which path, with the gates in motion, turns the mismatch between the two halves into the unequal terminal currents of sample 4 was not found.

The difference stage's share was 65.1 to 76.6 dB at gain 8 before the change. It is Rd mismatch at 1 MHz plus A3's own common-mode error. rej_a3 puts the latter near 57 to 61 dB output-referred once Rd matches (57.3 to 60.5 dB after the change against 49.8 to 61.6 dB before).

### Supply rejection at 1 MHz

A1 and A2 each pass about -22 dB of a VDD ripple at 1 MHz to V1 and V2 at gain 8 (-12 dB at gain 32), but they pass it together, so the first stage's share of psrr_hf8 is 62 dB or more (rej_split, 8 samples, commit 43249a6) and the difference stage rejects the common part. What reaches OUT is A3's own supply rejection. rej_a3, with A3 on rnet and an ideal bias current, gives -26.1 dB from VDD to OUT at 1 MHz in every sample. In the whole amplifier the difference stage's share of psrr_hf8 was 42.4 to 42.7 dB over 8 samples (before the change) and 42.6 dB without mismatch. The ac testbench's bw8 of 1.65 MHz puts the differential gain at 1 MHz near 6.8 (16.7 dB), and 26.1 + 16.7 = 42.8 dB, so the bias cell adds little to A3's own figure. At gain 32 the differential gain at 1 MHz is about 14.7 (bw32 0.517 MHz), which gives 49.4 dB against 49.3 dB without mismatch. Only the op-amp itself can move these figures (more loop gain at 1 MHz, or less supply coupling in its output stage). rnet cannot.

At ss_3v0_m40, vcm 1.4, A3 on rnet passes -26.6 dB (rej_a3, 20 samples), and in rej_split the difference stage's share is 40.8 to 41.3 dB at gain 8 and 46.8 to 47.4 dB at gain 32. There the first stage adds its own share in some samples (49.8 dB at gain 8 in sample 4, the sample with the worst common-mode figures), and psrr_hf8 falls to 39.3 dB. At ss_3v0_105 psrr_hf8 reads 39.5 dB even without mismatch, which was not split further.

### VREF

The VREF pin carries the difference stage's reference leg, (V1 - VREF)/80 kOhm. With VREF at 1.2 V and zero input that is -1.25 uA at vcm 1.1 and +2.5 uA at vcm 1.4 (out of the pin when positive), and over full scale -6.25 to +7.5 uA, plus the current of any load returned to VREF. The rows read OUT against the pin. Read against the reference at its source, the source impedance moves the pin with the common mode and adds to the common-mode error. rej_split reads it both ways. Through the testbench's 100 Ohm, cmrr8 reads 76.12 dB and cmrr32 88.15 dB without mismatch against 129.0 and 141.0 dB at the pin (tt_3v3_27, vcm 1.1, commit def2f94). A reference that is to cost no rejection must therefore be driven with at most 6 Ohm up to 1 MHz. Its own share is then 100 dB at gain 8 and 113 dB at gain 32, 20 dB under the DC rows.

### What the wider Rd costs

Each Rd now covers 16 times the area over the substrate, so N3, N4 and OUT carry more distributed capacitance and A3 loses phase margin. signoff sim of ac and loops without mismatch, before and after the change:

| Figure | tt_3v3_27 | ss_3v0_m40 | ss_3v0_105 | ff_3v6_105 |
|---|---|---|---|---|
| bw8 | 1.616, 1.652 MHz | 1.388, 1.417 MHz | 1.245, 1.268 MHz | 1.955, 2.005 MHz |
| bw32 | 0.516, 0.517 MHz | 0.452, 0.453 MHz | 0.399, 0.400 MHz | 0.617, 0.619 MHz |
| pm_a3 | 61.2, 57.3 deg | 64.1, 60.4 deg | 67.7 deg, not run after | 56.0, 51.9 deg |

Both bandwidth rows and pm_a3 (at least 45 deg) are still met, with 6.9 deg to spare at ff_3v6_105. The 1 MHz rejection rows moved by less than 0.2 dB in every worst sample.

### Runs

Every run was a `signoff sim` of the named testbench, through signoff/flovra.toml for gain, ac and loops and through benches/rejection.toml for the rest. Runs marked "d20f311 Rd" were made on the commit named with cells/rnet.spice as in commit d20f311. The gain testbench is unchanged over all of them.

| Figures | Testbench | Corner, vcm | Samples | Commit |
|---|---|---|---|---|
| gain rows before | gain | tt_3v3_27, 1.1 | 20 | 43249a6 |
| gain rows before | gain | tt_3v3_27 and ss_3v0_m40, 1.4 | 20 | def2f94, d20f311 Rd |
| gain rows after | gain | tt_3v3_27, 1.1 | 20 | abbef9c |
| gain rows after | gain | tt_3v3_27 and ss_3v0_m40, 1.4 | 20 | def2f94 |
| gain rows after | gain | ss_3v0_105 and ff_3v6_105, 1.1 | 20 | 6ad6046 |
| gain rows after | gain | ss_3v0_105 and ff_3v6_105, 1.4 | 20 | db09e1d |
| gain rows after | gain | ss_3v0_m40, 1.1 | 20 | 1772be3 |
| split before | rej_split | tt_3v3_27, 1.1 | 8 | 43249a6 |
| split after | rej_split | tt_3v3_27, 1.1 and 1.4 | none | def2f94 |
| split after | rej_split | ss_3v0_m40, 1.4 | 8 | def2f94 |
| gate and well levels | rej_split | tt_3v3_27, 1.1, and ss_3v0_m40, 1.4 | 4 | d0bfae3 |
| blocks before | rej_rnet, rej_a3, rej_follower | tt_3v3_27, 1.1 | 20 | 43249a6 |
| blocks after | rej_rnet, rej_a3 | tt_3v3_27, 1.1 | 20 | abbef9c |
| blocks after | rej_rnet, rej_a3, rej_follower | ss_3v0_m40, 1.4 | 20 | def2f94 |
| unit resistance | rej_rnet | tt_3v3_27, 1.1 | none | 43249a6 and abbef9c |
| bandwidth and margin before | ac, loops | all four | none | def2f94, d20f311 Rd |
| bandwidth and margin after | ac, loops | all four (loops not at ss_3v0_105) | none | def2f94 |

For example, the split and the blocks at tt_3v3_27 take under a minute each on two cores, and a gain run of 20 samples at one corner about 10 minutes:

    signoff sim benches/rejection.toml rej_split --corner tt_3v3_27 --at vcm=1.1 --samples 8 -j 2 --out build/split
    signoff sim benches/rejection.toml rej_rnet rej_a3 rej_follower --corner tt_3v3_27 --at vcm=1.1 --samples 20 -j 2 --out build/blocks

## Rerunning the numbers

The worked example and the sequence figures come from the configuration benches/worked_example.toml, which includes signoff/flovra.toml and is not part of sign-off:

    make gds
    signoff sim benches/worked_example.toml worked_example --corner tt_3v3_27 --samples 0 -j 1 --out build/worked
    signoff sim benches/worked_example.toml wake_sequence --corner tt_3v3_27 --samples 0 -j 1 --out build/sequence

Each takes under a minute on one core.
