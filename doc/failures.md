# Design failures

Each entry is a failure met while designing Flovra, with its cause and the fix or its state.

## fres_ctrl draws 164 uA in power-down

Found in the fres_ctrl servo testbench at tt_3v3_27. The tails of the RT loop's split pair and of the NW error amplifier were pulled to VDD in power-down while their drains were pulled to VSS. Their gates sit at outside voltages (RT, VCM), so the pairs conducted from VDD to VSS. Both tails are now pulled to VSS, and the block draws 59 pA powered down at tt_3v3_27.

## NW amplifier preset clamps at 0.87 V

Presetting the NW error amplifier's output to VCM in power-down, with its tail pulled to VSS, forward-biased the drain-to-well diode of the NW-side input device and clamped the node at 0.87 V. The preset was taken out.

## NW pulled down at enable

The NW buffer was an error amplifier with a compensation capacitor driving a class-AB output. At enable the compensated node started at VSS, so the output stage pulled NW about 0.4 V below VCM before VCP moved (fres_ctrl servo testbench, tt_3v3_27: 781 mV largest dip at wake-up). The error amplifier was removed and the class-AB diamond follower is now driven by VCM directly. The dip at wake-up fell to 560 mV and the follower leaves a static offset of -110 mV (same testbench and corner). The remaining dip comes from the resistor gates coupling into the wells and is still open.

## VCP driver pole below the servo's need

VCP carries about 20 pF of unit gates. With a 14 uA class-A follower its pole sits at 2.1 MHz at tt_3v3_27, against the 5.1 MHz wanted for a servo crossover of 1.7 MHz. Doubling the sink reached only 2.8 MHz, because the follower's gate node (350 kOhm with about 70 fF) adds a pole near 6.5 MHz. Still open. A super source follower with lower-value level resistors is the planned fix; smaller unit PMOS (same W/L, shorter L) would also cut the load.

## Range toggle disturbs NW by over a volt

Switching section B's gates from the rails onto VCN and VCP couples charge into NW through the PMOS gate-to-well capacitance, and the VCP line is charge-shared up to about 2.6 V (fres_ctrl servo testbench at tt_3v3_27: 1.35 V largest NW excursion). Still open. Parking section B's gates nearer their on levels, or a larger NW drive, are the candidate fixes.

## Servo loop oscillated

The first whole-amplifier transient at tt_3v3_27 (func testbench) oscillated near 0.7 MHz: VC swung between 1.7 and 3.3 V and the reads were off by up to 86 %. The servo amplifier had been compensated for a plant gain of 0.1 to 0.3 V/V, but the path from VC through fres_ctrl and the replica to V(Q) - V(P) has a gain near 1.3 and poles between 1 and 3 MHz (VCP driver, the Q node with the servo amplifier's 800 um2 input gates). The loops testbench read the loop crossing at 2.5 MHz with negative margin. The Miller capacitor was raised and the tail halved, which put the crossover at 0.44 MHz with 50 degrees. It was later retuned (see the wake-up entry).

## Common-mode loop of A1 and A2, and A3, short of margin in the circuit

On their own the amplifiers had 69 degrees at unity feedback, but the loops testbench gave 31 degrees for the A1/A2 common-mode loop and 40 degrees for A3 at tt_3v3_27. Each feedback resistor drives a large capacitance (RA and RB carry the resistor sections and the 200 um2 nullator pairs; N3 and N4 carry A3's input pair), which adds a pole inside the loop. Phase-lead capacitors across RF1/RF2 (1 pF) and RD2/RD4 (0.5 pF) in rnet restored 70 and 67 degrees.

## Loops testbench read the input drive

The first Tian readings of A1 and A2 were near -0.75, because the harness' differential source carries an AC magnitude for the ac testbench and the loop runs picked it up. The loops testbench now zeroes that source after each reset. A2's probe is driven in antiphase for the differential mode, so its readings are referred to its own drive in the post-processing.

## Powered-down operating point did not converge

Transients that start with EN low (wake, supply) failed with "timestep too small" at the first time point, after gmin and source stepping both failed. Many nodes are held only by off devices and power-down pulls. The option rshunt=1e12 (1 TOhm from every node to ground) was added to the sign-off configuration; it adds far less than a nanoampere to the powered-down current.

## Unit pairs too strong: moderate inversion at typical

With units sized so that one half alone reaches 1/126 kOhm at ss_3v0_m40, both halves ran within about 0.15 V of threshold at tt_3v3_27 (VCN 2.26 V, VCP 0.47 V at vcm 1.25). Nonlinearity at gain 8 was 1.27 %FS at tt_3v3_27 vcm 1.4 and 2.16 %FS at ss_3v0_m40, purely cubic, and the gain spread with mismatch reached +6.4 % at tt vcm 1.4 (the first whole sign-off run, 2026-12-24, on the work tree just after commit cbcd6e9). The unit W/L was cut to a quarter (NMOS 1u/20u, PMOS 4.55u/20u, same gate area), which gave 0.18 %FS at tt and 0.53 %FS at ss_3v0_m40 (signoff run of commit 8d3361d) and a gain sigma near 0.8 % (gain testbench, 8 samples at tt_3v3_27 vcm 1.4). The crossing ss MOS, 3.0 V, -40 C, rppd low then gave +0.51 % gain error at gain 8 (`make crossings`), though only with VCP below its floor, as the entry on unit reach below says.

## Servo wake-up slow

With a 25 pF Miller capacitor the servo amplifier slewed VC at 0.6 V/us from VSS and wake-up took 4.9 to 6.4 us at tt_3v3_27. Most of that slew was spent charging the Miller capacitor through a range where fres_ctrl's VC input does not conduct. The output stage was moved behind a PMOS follower that lifts it about 1.2 V, so the Miller node starts near its final level; the slew-boost guides in fres_ctrl were given more current and the boosts now stay on closer to their targets. After the unit change the Miller capacitor was set to 8 pF with 19 kOhm. Wake-up at tt_3v3_27 is now 4.0 to 4.4 us, with 60 to 63 degrees on the servo loop. At the slow corners the final VC lies below the Miller node's starting level and the approach from above is slow (8.5 us at ss_3v0_m40), which is still open.

## Amplifier margin into 10 pF

A class-A PMOS output with plain Miller compensation gave 40 to 50 degrees into 10 pF, because the output pole sat below the crossover. A class-AB output with split Miller compensation and a larger zero resistor reached 55 degrees at 22 MHz at tt_3v3_27 (opamp testbench). An indirect compensation into the fold node was unstable, because the fold node's impedance put a pole near 18 MHz. The first class-AB cut had 81.5 dB at ff_3v6_105 with its cascodes in triode; higher output overdrive, wider cascodes and a lower fold node brought it to 98 dB. Raising the cascode current lowered the class-AB current until the floating pair was scaled to the stack's current density.

## Servo amplifier offset

Input loads with W/L 100/8 gave 0.69 mV offset sigma in the servo amplifier testbench (10 samples, tt_3v3_27). Loads at W/L 28/28.6 (same area, lower gm) gave 0.39 mV, against 0.3 mV allotted; it is not closed at block level, though the servo balance with mismatch stays inside the gain rows.

## Unit reach lost with the 1/20 unit (closed with 1/13)

The quarter-size unit pairs reach the conductance the servo asks at the crossing ss MOS, 3.0 V, -40 C, rppd low (gain error +0.40 % at vcm 1.1 and +0.63 % at vcm 1.4, gain testbench with signoff sim on 2026-12-25), but only because fres_ctrl drives VCP to 0.018 V and 0.065 V there, below the 0.1 V that the plan leaves the PMOS. Within VCN at most VDD - 0.25 V and VCP at least 0.1 V, the fres_core reach testbench finds 0.89 (vcm 1.1) and 0.97 (vcm 1.4) of the needed 1/126 kOhm at ss_3v0_m40 with both halves, and 0.72 and 0.77 at ss_3v0_105. Still open. A unit between the two sizes, or a lower VCN ceiling loss in fres_ctrl, must trade this reach against the nonlinearity that forced the change. With the 1u/13u units (entry on the servo at slow and hot below) the settled gain-8 state at that crossing has VCN at 2.59 V and VCP at 0.162 V at vcm 1.1, and 2.51 V and 0.216 V at vcm 1.4, inside both limits, with P and Q balanced (a copy of the wake testbench that also saves VC, VCN and VCP, run with signoff sim at ss_3v0_m40_rlow on the cells of commit 5d39918; the copy is not committed).

## Nullator loop unstable without a termination

Without it the nullator loop had -12 degrees at gain 8 and 36 degrees at gain 32 (fres_core loop testbench). The section's channel capacitance makes X an RC line with about 1 pF on it. An rppd termination from each X to the opposite terminal, which carries no current while X is held, gave 55 degrees or more (2 kOhm, the committed value; 1.6 kOhm gave 61.5 degrees at ss_3v0_m40 in a later trial that is not committed).

## Servo wound up at wake-up

At ss_3v0_m40, vcm 1.1, the bridge sources came on before the PM sink and the VCN and VCP drivers, so Q sat near 2.1 V and the servo saw Q - P = +445 mV. VC slewed to 2.98 V against a final 2.035 V, VCN was pinned at VDD and VCP at 0 V from 2.5 to 6.25 us, and the error that the saturated plant could return was only -31 mV, so VC came back at 0.23 V/us and wake-up took 8.84 us (wake testbench on the cells of commit f05eecf). A clamp on VC or on the Miller output gave 9.15 and 8.48 us, because the state was wound up on the Miller capacitor. fres_ctrl now runs a start-up sequence: the bridge cascode opens only once bias_n is up, the VCP sink and the NW buffer follow at bias_ok, and until RUN the servo amplifier's second stage is a diode, so its Miller capacitor holds no charge, while Q is held at the Rref tap. The wake-up times of the last signoff run are in doc/results.md.

## RT answered to the square of the signal

The PM sink loop sensed RA and RB with one split pair against RT. Such a pair balances on the mean of its two gate currents, not of its gate voltages, so RT moved 5.5 mV below (RA + RB)/2 over a full-scale sweep at ss_3v0_m40, vcm 1.4, and the servo pulled VCP down with it. With the PMOS carrying the section alone at that corner, the sections' conductance rose about 1.6 %, and gain-8 nonlinearity was 0.534 %FS (signoff run of commit 8d3361d). The sense is now two pairs on their own tails, RA against RT and RB against RT. The sum of their outputs is odd in each pair's input, so it balances exactly when RT is the midpoint. With it, the lin testbench gives nl8 0.079 %FS at ss_3v0_m40, vcm 1.4, on the schematic core (lin testbench with signoff sim, cells of commit 18cc35d).

## Unit NMOS in an isolated p-well at NW

To let both devices of each unit conduct at cold and high common mode, the unit NMOS were put into one isolated p-well (nBuLay with an NWell ring) tied to NW, so their bodies followed the common mode as the PMOS wells do. Together with the start-up sequence and the trimmed NW buffer this failed at tt_3v3_27 with the extracted core: gain-8 error 35 % (gain testbench), a wake-up that never settled with VCM swinging between 0 and 2.1 V (wake testbench), 11.8 degrees on the servo loop and the PM sink loop crossing at 0.18 MHz (loops testbench), and the gain testbench on the schematic core did not find its operating point. The same cells with the NMOS bodies back at VSS gave 0.16 % and 0.14 % gain error at tt_3v3_27 and 0.18 % and 0.15 % at ss_3v0_m40. We did not analyse the failing loop further. NW sets the back gate of every NMOS there, so the NW buffer and its trim amplifier sit inside the first stage's and the servo's loops, which is where we would look first. The bodies are back at VSS. The linear RT sense (entry above) closed the cold linearity case without the well. The drawing script keeps the isolated p-well as an option (it needed its two tie buses joined on a track, because the p-well and the PMOS NWell are apart). signoff's LVS, for its part, refused the schematic's isolbox as "neither a defined subcircuit nor a device of the kit" while extracting the layout with the kit's KLayout deck for that isolbox (signoff run of signoff/fres_core.toml on commit a688e8a with the ring at NW), which would have needed a 'tool:' row.

## Layout: contacts too close to the gates

The first drawing had 1412 Cnt.f violations in the kit's DRC, all source and drain contacts too close to the gate poly. Contacts now keep 0.11 um from the gate.

## Layout: the kit's LVS reader

The kit's KLayout LVS deck read no transistors from the schematic: its netlist reader takes MOS devices only as M lines, and it stops at inline `$` comments. `make layout` gives it a converted copy. The kit's `run_lvs.py` exits 0 on a mismatch, so the Makefile reads its log for the match line.

## Layout: RA and RB not alike

In the first floorplan RA and RB, and XA and XB, had different neighbours, so their extracted loads differed. The replica's buses now sit between side A's and side B's, and the far buses keep one order on both sides, so RA and RB (100.7 and 100.6 fF) and XA and XB (149.9 and 150.4 fF) match (doc/layout.md).

## Servo loop out of reach at slow and hot

At ss_3v0_105, vcm 1.1, the 1u/20u and 4.55u/20u units needed VCN at VDD (2.998 V) and VCP at 0.146 V once settled. After RUN the servo slewed VC from its 2.17 V preset to 2.97 V, past the 2.66 V it settles to, VCP ran to 0 V and the plant gave almost no error back, so VC returned at about 0.06 V/us and wake-up took 9.6 us (wake testbench and a debug copy of it that saves VC, VCN and VCP, on the cells of commit ff7ba6a). The servo crossed at 0.23 MHz there against 0.80 MHz at tt_3v3_27 (loops testbench). The units are now 1u/13u and 4.55u/13u, 1.5 times the conductance at the same overdrive. With the linear RT sense this cost no linearity (nl8 0.033 %FS at tt_3v3_27 and 0.028 %FS at ss_3v0_m40, vcm 1.4, lin testbench on the candidate cells), and wake-up at ss_3v0_105, vcm 1.1, fell to 4.65 us at gain 8 and 4.70 us at gain 32. The dummy gate load was scaled to the shorter section B. With 5.6 pF of Miller capacitance the servo had only 42.8 degrees at 1.2 MHz at tt_3v3_27 (loops testbench on the candidate cells). 7.6 pF gave 60.8 degrees there but left wake32 at 5.06 us at ss_3v0_m40, vcm 1.4 (signoff run of commit 5d39918). 6.5 pF gave 53.9 degrees at 1.1 MHz at tt_3v3_27 and wake-up of 4.34 and 4.79 us at ss_3v0_m40, vcm 1.4 (loops and wake testbenches on a copy of commit 5d39918 with that capacitor), and is the value kept.

## Operating point lost in the DC testbenches

With the start-up sequence in fres_ctrl, 8 of 160 mismatch samples of the gain testbench found no operating point (signoff run on commit ff7ba6a): gmin and source stepping failed at the first point of the sweep, which started at full scale, and the transient operating point that ngspice tries last stopped with "timestep too small". With the 1u/13u units the lin testbench failed the same way at ss_3v0_m40, vcm 1.4, without mismatch, and 4 of 16 gain samples there failed even at zero input. A warm-up sweep before the measured one did not help, because each DC analysis solves its first point afresh. Three changes together made every run converge (16 gain samples at ss_3v0_m40 and the lin testbench there, signoff sim on the cells of commit 13f7b3c): one sweep per range that starts at zero input and follows the operating point out to each end (a B source reads the sweep), a transient operating point that ramps the supplies over 10 us and runs 30 us (`optran 1 1 1 50n 30u 10u`, as at power-up with EN high, where the default 10 us without a ramp failed), and gmin of 10 pS with 1 fF on every node in the gain and lin testbenches. The DC testbenches also carry node hints for the settled sequence (benches/nodeset.inc). With `optran 1 1 1 10n 20u 5u` ngspice reported the operating point found but returned zeros for every later point of the sweep, which we found by reading the saved vectors; that setting is not used.

## NW trim loop short of margin

The first NW trim amplifier, with 0.22 pF on its output, crossed at 1.24 MHz with 42.7 degrees at gain 8 (loops testbench with the probe cut at the trim amplifier's NW input, tt_3v3_27). Its output capacitor is now 0.9 pF.

## Well bias at wake-up

review_well_bias8 and review_well_bias32 were 484 and 514 mV at ff_3v6_105 in the CI run of commit 697d580. We read the waveforms in a copy of the wake testbench that also saves RUN, bias_ok, P, RT, VC, VCN, VCP, VCPB, XA and XB (signoff sim on the cells of commit 360e48f at tt_3v3_27, ss_3v0_m40 and ff_3v6_105). Two events set the figure:

- At bias_ok the VCP sink and its slew boost switch on, and VCP (with VCPB at gain 32) falls from its park at NW. While the unit PMOS are off, their gates couple almost fully into the wells, so NW followed VCP down by 140 mV within 20 ns at tt_3v3_27 (1.23 to 1.09 V) and the NW buffer took about 300 ns to recover. This is the worst point at tt_3v3_27 (268 mV, Q over NW at 1.50 us) and at ss_3v0_m40 (231 mV at 1.75 us).
- At RUN the servo's preset VC is 2.07 V at ff_3v6_105 against 2.49 V settled, so VCP sits at 1.38 V, above NW, and the replica PMOS is off. Once Q is released the bridge current charges it to 1.60 V before the servo catches up, while VCP's fall pulls NW to 1.08 V. This is the worst point at ff_3v6_105 (514 mV at 1.95 us). At ss_3v0_m40 the preset lies about 0.2 V above the settled VC, so Q falls at RUN and does no harm.

XA and XB were read as well. Their worst forward bias was 193 mV at ff_3v6_105, vcm 1.1, below Q's.

Three attempts, each on the wake testbench copy with signoff sim:

1. Push and pull devices of the NW buffer 64u/1u, with 1 pF on each level-shift node to hold the push device's gate against the dip. The 1 uA shifters could not charge the new capacitors, so NW fell to 0.77 V and stayed there for 1.5 us. At tt_3v3_27 the figures were 475 and 562 mV, and wake32 took 5.42 us.
2. Push and pull devices 64u/1u and level shifters at 4 uA, without capacitors. The dip at bias_ok halved: 149 and 190 mV at tt_3v3_27 (233 mV at vcm 1.4), but 462 and 464 mV at ff_3v6_105, where Q at RUN still sets the figure.
3. Attempt 2 with the servo amplifier's output follower at 1u/8u, which lifts the preset VC by about 0.3 V. At ff_3v6_105 the figures fell to 224 and 239 mV (275 mV at vcm 1.4), and at ss_3v0_m40 to 128 and 176 mV. Wake-up at ss_3v0_m40, vcm 1.4, went to 5.32 us (gain 8) and 5.91 us (gain 32), because VC now starts further above its settled level there, so this breaks the wake rows.

None is kept. The preset VC would have to follow the corner (settled VC runs from 1.86 V at ss_3v0_m40 to 2.49 V at ff_3v6_105, while the preset stays near 2.1 V), and VCP would have to leave NW more slowly than the NW buffer can answer.

The fix is a change of structure, made in three steps on a copy of the wake testbench that also saves VC, VCN, VCP, VCPB, P, RT, RUN, bias_ok and servo_amp's internal nodes, run with signoff sim at all four sign-off corners and both common-mode ends (not committed; the first run was on commit 100cbca, where the worst forward bias was 522 mV at ff_3v6_105, vcm 1.1, gain 32, Q at 1.96 us).

4. The preset follows the corner. Until RUN, servo_amp is a follower: switches take its input pair off the bridge and onto a preset level and onto its own second-stage output (node core). The preset is 5 uA copied from the bias reference into an rppd of 0.5u/357u. The bias reference is a beta multiplier on rppd, so the preset goes as 1/(beta R), which is how the overdrive that gives a unit its rppd-referred conductance goes. The settled core level (from the DC start table) is 0.75 and 0.67 V at ss_3v0_m40 (vcm 1.1 and 1.4), 0.94 V at tt_3v3_27, 1.20 V at ss_3v0_105 and 1.24 and 1.26 V at ff_3v6_105; the old diode preset sat at 0.85 to 0.90 V at every corner. With the new preset the RUN event went away at every corner (commit cb7573b's servo_amp, with fres_ctrl as before): at ff_3v6_105 Q now peaked 160 to 260 mV over NW at bias_ok instead of 460 to 520 mV after RUN, and wake-up got faster (3.15 to 2.34 us at ff_3v6_105, vcm 1.1, gain 32). What remained was the dip of NW at bias_ok, up to 283 mV at ss_3v0_105, vcm 1.4, gain 32, where VCP and section B's gates leave their parks.
5. The slew boost of the VCP driver held off until RUN, then limited to 20 uA. Neither was kept. Held off, VCP had not arrived at RUN at ss_3v0_m40 and wake-up at gain 8, vcm 1.4, went to 4.85 us. Limited, NW still fell by up to 196 mV at gain 8 (ss_3v0_m40, vcm 1.4), and the 200 um2 limit device on bias_n delayed bias_ok by 0.1 us.
6. NW stays tied to RA and RB until RUN instead of bias_ok, and nw_set is tied to NW only until bias_low falls, so the trim amplifier brings the follower to the terminals' level while the park still holds NW. VCP and section B's gates then leave their parks while NW is held by the terminals, and the follower takes over at RUN with no offset to recover. Kept (commit cb7573b). The worst forward bias over the 16 runs fell to 149 mV (Q at bias_ok, ss_3v0_105, vcm 1.4, gain 32), and the slowest wake-up to 4.39 us (ss_3v0_m40, vcm 1.4, gain 32).

## Well bias on a slow supply ramp

The wake_ramp testbench now reads the same forward bias as the wake testbench, over the whole of each ramp. On the cells of commit 4a156cb it read 554 mV at gain 8 and 559 mV at gain 32 (ss_3v0_105, vcm 1.1) and 538 and 548 mV at ff_3v6_105, vcm 1.1, all on the 10 us ramp (signoff sim of wake_ramp on that commit). The waveforms show Q and PM rising to 1.69 V with NW at 1.14 V while VDD passes 1.5 to 2.1 V. bias_ok, a fixed delay, had released the parks of P and PM at 1.5 V. The bridge sources already run there, but the PM sink's RT pairs need about 2.3 V, so the bridge current charged P, RT, PM and Q above NW until the supply got there. The 1 us ramp gave at most 104 mV.

P and PM now stay parked at NW until RUN, which the VCN reach hold keeps low until the supply is up. The figures fell to 176 and 177 mV at ss_3v0_105, vcm 1.1 (signoff sim of wake_ramp on the cells of commit 127fe79). Run at the four sign-off corners and both common-mode ends, the same cells still gave 261 mV (ss_3v0_105, vcm 1.4, gain 8) and 254 mV (ff_3v6_105, vcm 1.4, gain 32) on the 1 us ramp, and review_wake_ramp32 went to 5.06 us at ss_3v0_m40, vcm 1.4 (4.98 us on commit 4a156cb, 4.45 us before the wake-up change). A copy of the testbench that saves the NW buffer's nodes (ss_3v0_m40, vcm 1.4, gain 32, 1 us ramp) showed why. nw_set is tied to NW until bias_low, and on the fast ramp bias_low falls while the first stage still sits near 2.1 V with the supply overshoot. The follower then drives NW against the park with nw_set at 2.15 V, the trim amplifier pulls nw_set down at only 0.25 V/us, and A1 and A2 sit at the low rail (V1 and V2 at 6 mV) for 0.8 us until RUN.

Tying nw_set to NW until bias_ok instead took review_wake_ramp32 to 3.80 us, but the wake testbench's forward bias rose to 161 mV (ss_3v0_105, vcm 1.4, gain 8) and one supply-ramp run (ss_3v0_m40, vcm 1.1) stopped with a time step too small, again with V2 near 0.3 V before RUN. Not kept.

The fix is structural. The follower now drives a node of its own, nw_out, which a transmission gate joins to NW at RUN, and the trim amplifier senses nw_out. While NW is parked the follower drives only the trim amplifier's gate, so nothing fights the park, and the trim loop settles nw_out at the terminals' level with its full gain. A 100 kOhm rppd holds nw_out at NW in power-down. In signoff sim of wake_ramp at ss_3v0_m40 and ss_3v0_105, both common-mode ends, the forward bias was at most 176 mV (ss_3v0_105, vcm 1.1, gain 32) and review_wake_ramp32 at most 4.07 us (ss_3v0_m40, vcm 1.4), and the wake testbench at ss_3v0_105, ff_3v6_105 and ss_3v0_m40, vcm 1.4, gave at most 112 mV and 4.36 us.

## NW at a range change

review_nw_range was 702 mV at ff_3v6_105 in the CI run of commit 697d580. A copy of the supply testbench that saves VCN, VCP, VCNB, VCPB, the dummy gates and the terminals (signoff sim at ff_3v6_105, cells of commit 360e48f) shows the cause at the step from gain 32 to gain 8. VCPB, at VCP (0.65 V), is switched onto NW and takes its charge from the wells, so NW fell to 0.58 V. At the same moment the dummies, parked at VSS, are connected to VCN and VCP and pull them to 1.33 V and 0.09 V, and VCNB falling from 2.99 V pulls both terminals down to 0.70 V. At the step back to gain 32 NW fell to 0.97 V.

Three attempts, each on the supply testbench copy with signoff sim at ff_3v6_105:

1. VCPB parked on its own copy of NW, a second diamond follower of nw_set that is tied to NW until bias_ok. 511 mV: the wells no longer supply VCPB, but VCNB and the dummies still pull the terminals, and NW with them, to 0.73 V.
2. Attempt 1, with the dummies parked on quarter-size copies of the VCN and VCP drivers and VCNB parked on the NW copy instead of VSS. VCN, VCP and the terminals now stay within 0.1 V at the step to gain 8, but VCNB's charge lifts the NW copy, VCPB follows it to 1.49 V, and its gates push NW up to 1.71 V. 543 mV.
3. Attempt 1 with the dummies on the VCN and VCP copies and VCNB back at VSS. 373 mV. At the step to gain 8 the terminals stay within 0.27 V, but VCPB's gates, rising to the NW copy, lift NW to 1.48 V. At the step back VCNB, coming up from VSS, pulls VCN to 1.83 V, and VCPB, leaving the NW copy, pulls NW to 0.98 V. The charge drawn after EN falls grew from 15.2 to 24.2 pC.

None is kept: none meets the row, and the best (attempt 3) has not been through the other testbenches. What remains is the swing of section B's own gates, which any off level imposes at a range change. The next step is to re-arm the hold on Q at a RANGE edge and to bring VCNB and VCPB onto the copies before they meet VCN and VCP.

4. Section B's lines moved at a limited current. At each RANGE edge a timer of about 2.3 us (0.5 uA into 0.73 pF) ran, VCNB rose on 12 uA until a copy of the VCN follower stopped it and fell on 12 uA, VCPB fell on 6 uA until a copy of the VCP follower stopped it and rose on a follower of NW, Q was held on P, and section B joined or was parked when the timer ran out. In the range testbench at the four sign-off corners and both common-mode ends it met every row (range change at most 3.40 us up and 2.70 us down at ss_3v0_m40, vcm 1.4, NW at most 89 mV and forward bias at most 125 mV at ff_3v6_105, vcm 1.1, and review_nw_range 81 mV in the supply testbench). Re-arming the start-up hold at the edge instead took 5.71 us up and 5.24 us down at ss_3v0_m40, vcm 1.4. In the whole sign-off run of the CI run of commit 1aa61fb (a branch that was not landed) the cells with this sequence failed elsewhere: 46 of 164 gain runs fell back on the transient operating point and 3 lost it (ss_3v0_m40, vcm 1.1), the model's plant deck found no operating point at three corners (trouble with node ibc at VC = 0.6 V; the cause was not read further), review_ramp_well_bias32 read 226 mV at ss_3v0_105, vcm 1.4 (XB over NW at VDD 1.40 V on the 10 us ramp, before bias_ok, the point that read 176 mV without the sequence; why the sequence adds 50 mV there was not read), and the run took 16641 s of CPU against the 3 hours that CI allows. It is not landed. The range change while enabled stays open under review_nw_range until those are solved.

## Wake-up from the rails

review_wake_from_rails was 1.09 us at tt_3v3_27 in the CI run of commit 697d580 (3.06 us from VSS, 4.15 us from 3.3 V). A copy of the wake_ic testbench that saves the parked nodes (signoff sim at tt_3v3_27, cells of commit 360e48f) shows why. In power-down Q is tied to RT, XA and XB to their terminals, P, PM and VCP to NW, and NW to RA and RB, so these nodes form one group with the first stage's divider, and only rnet returns that group to VREF, over several microseconds. The initial conditions on Q, XA and XB moved the whole group, which still sat at 2.47 V (start at 3.3 V) or 0.59 V (start at VSS) when EN rose 0.5 us later. From 2.47 V the bridge and the terminals started about 1.2 V high, P fell to 0.99 V after RUN and the servo took a second swing.

The attempt was a transmission gate (10u/0.5u each side) from NW to VREF while EN is low, in fres_ctrl, which now has a VREF port. The group then sits at VREF before every enable. The spread fell to 0.017 us (3.061 and 3.078 us, the same copy and corner), and the change is kept (commit 351ba0b). On the same cells the other testbenches stayed as in the CI run (signoff sim): gain errors 0.16 and 0.094 % at tt_3v3_27 without mismatch, wake8 and wake32 4.34 and 4.79 us at ss_3v0_m40 vcm 1.4, function 0.203 %FS at ss_3v0_105, and at ff_3v6_105 idd_powerdown 0.0301 uA, pm_a3 56.0 deg, review_pm_rt 53.3 deg and review_pm_nw_trim 76.3 deg. The time to settle after EN falls went from 3.03 to 0.36 us there. The same gate also holds the group that design review case N7 describes after EN falls. The supply testbench now reads that group's lowest voltage (review_parked_low), at least 0.233 V at ff_3v6_105 on commit 52b02c2.

## Model gain off at slow and cold

The first version of the model bench fed every block with ideal 10 uA bias currents. At ss_3v0_m40 its gain at 32 came out 0.58 % below the whole amplifier's (signoff sim of the model bench at ss_3v0_m40, commit 3511a2e), while at the other corners the two agreed within 0.32 %. The bias block's own output at that corner is 7.66 uA (10.0 uA at tt_3v3_27, 14.1 uA at ff_3v6_105), so in the amplifier the bridge carries less current and the replica works at a 77 mV drop rather than 100 mV; its conductance then differs from the sections' by a different share of the unit's cubic term. The bench now reads the bias block's output current first and gives it to every other block run, as the bias cell does in the amplifier. The same run then gave -0.15 %.

## Two of 100 gain samples without an operating point

`make spread` (gain over 100 mismatch samples at ss_3v0_m40, vcm 1.4, on the cells of commit 2e52a79) gave no figure for samples 29 and 83. In both the usual operating-point steps failed and so did ngspice's transient fallback (`optran 1 1 1 50n 30u 10u`, the supplies ramped over 10 us), with "timestep too small". The same deck of sample 29 with the fallback's ramp slowed to 20 us over 60 us and a 20 ns step (run by hand in that run's folder) found its operating point and gave 0.70 % (gain 8) and 0.61 % (gain 32), inside the spread of the other 98 samples, so the sample itself is sound. On the cells with the RT loop at 6u/8u the same happened to two sign-off samples (gain at tt_3v3_27 vcm 1.1 sample 3 and ss_3v0_m40 vcm 1.4 sample 20, in the CI run of commit 2b5f93e), and in that run's folders the slower fallback gave 0.45 and 0.38 % and 0.85 and 0.82 %. The DC testbenches (gain, lin, ac, noise, offset) and the loops bench now use the slower fallback, which costs its time only in the runs that need it. The same CI run also stopped the loops bench at ss_3v0_m40 after its 30-minute time-out, with the machine shared; that bench then got 60 minutes and was listed first; it is now four loop benches of 20 minutes each, which take about a minute at a corner from the DC start table (entry DC operating points took most of CI's time).

## Servo wound up on a slow supply ramp

review_wake_ramp8 and review_wake_ramp32 were 5.17 and 5.52 us at ss_3v0_105, vcm 1.1, on the 10 us ramp (signoff sim of wake_ramp on commit 4f0b252, and the same figures on commit 38acbc3). RUN comes from a fixed delay after bias_ok, so on that ramp it rose at VDD = 1.53 V. The settled VCN there is 2.89 V on a 3.0 V supply, so VCN could not reach its level while VDD was still rising. The servo took VC up with the supply to 2.96 V and VCP down to 0 V, where the plant returns almost no error, and once the ramp ended VC needed about 3.5 us to come back to 2.45 V.

The attempt was a hold on RUN for as long as VCN is out of reach. A small copy of the VCN follower (1u/1u at 0.2 uA, fed from drive_p and gated by n_level) sits beside the real one, and its current is compared with a quarter of its nominal value. While the copy has lost its current, the RUN ramp is held reset. A second device in series with the reset, gated by run_b, stops the hold from acting once RUN is high, so the servo's own overshoot after RUN cannot pull RUN down again. On the 10 us ramp at ss_3v0_105, vcm 1.1, RUN now rises at 2.58 V, VC peaks at 2.72 V (gain 8) and 2.59 V (gain 32) with VCP no lower than 0.15 V, and the slow ramp gives 2.99 and 2.92 us. The 1 us ramp, unchanged at 4.08 and 4.12 us, now sets both rows (signoff sim of wake_ramp on commit 229b5ba).

The change is kept. The other runs on commit 229b5ba, each with signoff sim at one corner and no mismatch, are compared below with the same runs on the cells of commit 38acbc3:

| Testbench | Corner | Figure | Before |
|---|---|---|---|
| wake_ramp | ss_3v0_m40, vcm 1.4 | 3.92 and 4.45 us | 4.36 us at most (commit 4f0b252) |
| wake_ramp | tt_3v3_27, vcm 1.1 | 2.59 and 2.34 us | |
| wake | ss_3v0_m40, vcm 1.4 | 4.38 and 4.93 us | 4.34 and 4.79 us |
| wake | ss_3v0_m40, vcm 1.1 | 3.67 and 4.28 us | 3.67 and 3.99 us |
| wake | ss_3v0_105, vcm 1.1 | 4.46 and 4.56 us | 4.45 and 4.54 us |
| wake | ff_3v6_105, vcm 1.1 | 2.83 and 3.14 us, well bias 486 and 526 mV | 2.83 and 3.13 us, 486 and 526 mV |
| gain | tt_3v3_27, vcm 1.1 and 1.4 | err8 0.063 and 0.200 %, err32 -0.098 and 0.142 % | the same to 1e-5 % |
| supply | ff_3v6_105, vcm 1.1 | idd_powerdown 0.0304 uA, t_off 0.44 us | 0.0302 uA, 0.44 us |
| startup | ss_3v0_105 | 0.105 us (bias cell only) | |
| loops | ff_3v6_105, vcm 1.1 | servo 67.1 deg, A3 56.0 deg, RT loop 40.7 deg | the same within 0.02 deg |

Wake-up at ss_3v0_m40 lost 0.14 us at gain 32 at vcm 1.4, where it keeps only 0.07 us against 5 us, and 0.29 us at vcm 1.1. A copy of the wake testbench that also saves RUN, the RUN ramp and the hold flag (the generated deck edited and run with ngspice, not committed) shows why. At that corner the preset VC lies above its settled level, and the copy of the follower comes into reach only about 0.2 us after bias_ok, so the RUN ramp starts that much later.

The RT loop's 40.7 deg is below the 45 deg of review_pm_rt on both commits, so it does not come from this change. The CI run of commit 697d580 gave 53.3 deg at the loops testbench's default vcm of 1.25 V. The cause is in the entry RT loop margin at low common mode.

## Layout: wire resistance of the section buses

The rows of the drawn core are judged on a capacitance-only extraction, in signoff/fres_core.toml and in every bench of signoff/flovra.toml. To read r_x with the wiring, signoff/fres_core.toml was run once by hand with `parasitics = "rc"` (signoff run on the cells of commit 7c8d5f6, 1549 s for its spec check). r_x at the ports stayed small (0.64 Ohm at tt_3v3_27, 0.46 Ohm at ss_3v0_m40, 1.09 Ohm at ff_3v6_105) and the X error and headroom rows held, but the gain-32 to gain-8 conductance ratio fell to 0.9887 to 0.9893 of 31/7 at the three corners, against 0.9999 on the capacitance-only extraction and a row of 0.995 to 1.005. With the wiring, section B, which lies further along the buses than section A, delivers about 1.1 % less than its unit count, so the gain at 32 would read about 1 % lower than the sign-off runs show. The resistance extraction also makes the spec check of that configuration about five times slower, which is why CI keeps the capacitance-only one.

The ratio was read with wiring from a copy of signoff/fres_core.toml under build/ with `parasitics = "rc"` and only the ratio testbench and its row. On the unchanged core, `signoff sim` of that copy at ff_3v6_105 gave 0.98868, as in the hand run above.

| Attempt | Change | ratio32_8 with wiring (tt_3v3_27, ss_3v0_m40, ff_3v6_105) | Kept |
|---|---|---|---|
| 1 | Metal3 and Metal4 straps, 1 um wide, over every RA, RB, XA, XB, RPQ and RPM bus, joined to the Metal2 by two Via2 and two Via3 in every row | 0.99713, 0.99721, 0.99692 | yes |

Attempt 1 is commit cd5741c. `make layout` ran clean on it (kit DRC 0 violations, kit LVS match, signoff extract, layout_rules 0 violations), and `signoff run` of the copy passed in 891 s with -j 2 (890 s for its spec check, against 139 s for the one corner run on the unstrapped core). The extracted netlist holds 3842 resistors against 2005 without the straps, and other jobs shared the machine during both runs. The straps run the full column, so each bus has five times the width of its Metal2 alone, and the loss of section B falls from about 1.1 % to about 0.3 %. The margin to the row's floor of 0.995 is about 0.002 at ff_3v6_105. On the same commit `signoff run signoff/fres_core.toml -j 2`, the capacitance-only configuration of CI, passed in 281 s, with ratio32_8 0.99986 to 0.99994 and the planted fault caught by lvs.

The straps also raise the capacitance-only loads of the resistor's nets, RA from 100.6 to 229.5 fF, XA from 149.4 to 403.2 fF and RPM from 122.5 to 501.7 fF (doc/layout.md). Of signoff/flovra.toml only the ac testbench at tt_3v3_27 and the loops testbench at ff_3v6_105 were run on the strapped core, and every row held (doc/layout.md, The core back in Flovra). The X error, r_x and headroom rows were not run with wiring on it. Attempt 1 met the row at all three corners, so no second layout was drawn. We tried no narrower strap or single level, which would carry less capacitance and leave less margin.

On the whole amplifier with the strapped core, wake-up at ss_3v0_m40, vcm 1.4 was 4.37 and 4.92 us against 4.38 and 4.93 us unstrapped (signoff sim of wake, one corner). The straps are on main from the merge of branch buses. The CI run of commit 2e0346f on a clean clone, the first whole sign-off run on the strapped core, ended in SIGNOFF OPEN for signoff/flovra.toml with only the three rows of the open list missed (wake8 4.474 us and wake32 4.919 us at worst, review_pm_rt 63.52 deg, review_rt_crossover 1.943 MHz), and in SIGNOFF PASS for signoff/fres_core.toml.

## RT loop margin at low common mode

review_pm_rt was 40.7 deg at ff_3v6_105, vcm 1.1 (gain 32, crossover 3.88 MHz), against 53.3 deg at 2.93 MHz at the loops testbench's default vcm of 1.25 V (signoff sim of loops at each common mode on commit b197e7e). The sign-off rows run that testbench at 1.25 V only, so the low end of the common-mode range had not been judged.

The RT loop integrates at PM, where the sink meets the two bridge sources, so its crossover is the sink's transconductance over the capacitance of the group P, RT, PM and Q. We read the loop gain against frequency and the operating points in a copy of the loops deck that keeps only the RT runs and prints the devices' operating points (run with ngspice on the same models, not committed). The pairs, tails, load diodes and sink sit at the same point at both common modes (pair gm 28.9 uS, diodes and sink 13.0 uS each, all within 0.1 %). What moves is the replica. At vcm 1.1 VCP sits at 0.69 V and PM at 1.04 V, so the replica PMOS have 0.35 V of gate drive and are nearly off, and their channel capacitance leaves the PM group. The mid-band loop gain rises by 3 dB and the crossover walks up a phase curve that hardly changes with common mode (-120 deg at 2.5 MHz and -150 deg at 5 MHz at both). That curve is set by the pole at the minus node, where two 4u/12u diodes (26 uS together) drive six 48 um2 gates (about 0.9 pF), which puts it near 4.4 MHz, right at the crossover.

Both attempts raise that pole and leave the mid-band gain where it was. The load diodes and the sink (XM95 to XM100, XM102, XM103) keep their 48 um2 of gate area, and so their threshold matching, at a higher W/L, and the sink-to-diode ratio that sets the mid-band gain is unchanged. The figures, the worse of the two ranges:

| Corner, vcm | Run | 4u/12u | 8u/6u | 6u/8u |
|---|---|---|---|---|
| ff_3v6_105, 1.1 | signoff sim of loops | 40.7 deg, 3.81 MHz | 54.4 deg, 4.39 MHz | 48.9 deg, 4.19 MHz |
| ff_3v6_105, 1.1 | RT-only copy | 40.7 deg, 3.88 MHz | 54.4 deg, 4.44 MHz | 48.9 deg, 4.25 MHz |
| ff_3v6_105, 1.25 | signoff sim of loops (4u/12u), RT-only copy | 53.3 deg, 2.92 MHz | 66.5 deg, 3.30 MHz | 61.8 deg, 3.19 MHz |
| ff_3v6_105, 1.4 | RT-only copy | not run | 69.5 deg, 2.82 MHz | 64.6 deg, 2.71 MHz |
| ss_3v0_m40, 1.1 | RT-only copy | 58.2 deg, 2.40 MHz | 69.1 deg, 2.70 MHz | 65.1 deg, 2.59 MHz |
| ss_3v0_m40, 1.4 | RT-only copy | not run | 66.5 deg, 2.63 MHz | 62.4 deg, 2.51 MHz |
| tt_3v3_27, 1.1, gain | signoff sim of gain | err8 0.063 %, err32 -0.098 % | 0.129 %, -0.027 % | 0.092 %, -0.067 % |
| tt_3v3_27, 1.4, gain | signoff sim of gain | err8 0.200 %, err32 0.142 % | 0.414 %, 0.372 % | 0.296 %, 0.245 % |
| ss_3v0_m40, 1.4, wake | signoff sim of wake | 4.38 and 4.93 us | 4.38 and 4.92 us | 4.38 and 4.93 us |

The 4u/12u gain and wake figures are those of the previous entry (commit 229b5ba, the same cells). The RT-only copy has no full-scale runs. Its figures at ff_3v6_105 were within 0.1 deg of the signoff runs' at both common modes.

1. 8u/6u (commit 945b819). The diodes' gm went from 13.0 to 23.2 uS, the margin rose by 11 to 14 deg everywhere it was run, and the crossover rose a little, because the loop gain no longer falls early at the minus pole. The cost is in gain. The sink works at VDS = PM, about 1.0 to 1.35 V, and the diodes at their own VGS of 0.71 V, and the shorter sink has more channel-length modulation, so the loop settles with RT 1.7 mV below the midpoint at ff_3v6_105, vcm 1.1 (0.6 mV with 4u/12u), and 2.4 mV at vcm 1.4. That moved the gain error by up to +0.23 % at tt_3v3_27, vcm 1.4.
2. 6u/8u (commit 4df5b63). RT sits 1.1 mV below the midpoint at ff_3v6_105, vcm 1.1, and the gain error moves by at most +0.10 %, for 48.9 deg there.

The 6u/8u sizing is kept. It meets review_pm_rt with 3.9 deg to spare at ff_3v6_105, vcm 1.1, and costs half the gain shift of 8u/6u. On the kept cells the other loops at ff_3v6_105, vcm 1.1, stayed within 0.9 deg (A1 67.0 deg against 67.8 deg, servo 67.1 deg, nullator 66.4 deg, NW trim 77.4 deg), and review_well_bias32 was 256 mV at ss_3v0_m40, vcm 1.4 (wake run above, no run before the change). ss_3v0_105, where review_rt_crossover was lowest in the CI run of commit 697d580 (2.24 MHz), was not run for either attempt. The crossover rose at every point that was run. A signoff sim of loops at ss_3v0_m40, vcm 1.4, on 8u/6u was stopped before it finished, to free its core.

Note that the mirror's current mismatch grows with its gm/ID (3.7 per volt at 4u/12u, 6.7 at 8u/6u) at the same threshold spread, which moves RT further from the midpoint in a mismatch sample. No mismatch samples were run for either attempt.

## Input noise at 105 C

noise32 (input noise at 100 kHz and gain 32, a stretch row of at most 25 nV/rtHz) read 30.45 nV/rtHz at ss_3v0_105 and 27.19 at ff_3v6_105 in the CI run of commit 2e0346f, against 24.77 at tt_3v3_27 and 21.94 at ss_3v0_m40. The stretch row gates nothing, so that run still ended in SIGNOFF OPEN.

Where it came from, from a copy of that run's noise deck at ss_3v0_105 with ngspice's per-device noise summary (`noise ... 1`, run by hand, not committed), referred to the input: the input pairs of A1 and A2 (XM1, XM2) 359 nV^2/Hz of the 927, their fold sinks (XM3, XM4) 177, their PMOS mirrors (XM7, XM8) 101, the nullator loops' input pairs 133 and their fold sinks 63, and the floating-resistor core about 70. The op-amps' 20 uA a device leaves the 200u/1u pair above weak inversion at 105 C, so its gm is low, and the loads' noise is referred through that same gm.

Each attempt below was run on a copy of the project with `signoff sim` at one corner and common mode at a time (noise at ss_3v0_105; wake at ss_3v0_m40, vcm 1.4, where wake32 had 0.08 us to spare in the CI run; loops at ff_3v6_105), on the cells of commit 2e0346f.

| Attempt | Change | noise32 at ss_3v0_105 | wake32 at ss_3v0_m40, vcm 1.4 | Other runs |
|---|---|---|---|---|
| 1 | op-amp tail 40 to 80 uA (XM0 160u/2u), fold sinks 35 to 55 uA (XM3, XM4 88u/10u), Miller capacitors 29u to 39u a side | 26.37 nV/rtHz | 5.022 us, missed | loops at ff_3v6_105: pm_a1 74.5, pm_a3 68.0, pm_nullator 62.7 deg |
| 2 | 1, and the op-amp input pair 200u/1u to 400u/1u | 25.48 nV/rtHz | 4.859 us | |
| 3 | 2, and the nullator loops' tails 23 to 35 uA (XMPTA, XMPTB 44u/2u) with their fold sinks 15.6 to 21.6 uA (50u/12u) | 24.51 nV/rtHz | 4.841 us | noise at ff_3v6_105 22.37 and at tt_3v3_27 20.30 nV/rtHz; wake at ss_3v0_105, vcm 1.1, 4.610 and 4.649 us; loops at ff_3v6_105: pm_a1 73.8, pm_a3 55.5, pm_nullator 54.3, pm_servo 59.8 deg |

In attempt 1 the input pair moved further into strong inversion, so its gm rose by only about 1.4 for twice the current (per-device summary of that copy: the pairs fell from 359 to 263 nV^2/Hz), and wake32 at ss_3v0_m40 missed its row by 0.02 us. The wider pair of attempt 2 brought the pair back towards weak inversion, and in that copy wake32 came back to 4.86 us, but the noise still missed. Attempt 3 adds gm to the nullator loops' pairs, the next largest term, and met the stretch row at the three corners that were run. It costs about 120 uA in the three op-amps and 24 uA in the nullator loops, and the nullator loop's margin at ff_3v6_105 falls from 62.7 deg (attempt 1, nullator loops unchanged) to 54.3 deg.

Attempt 3 was committed (a3f2767) and its CI run on a clean clone (commit 5453d3f) ended in SIGNOFF FAIL. noise32 was met at every corner (24.51 nV/rtHz at ss_3v0_105, 22.37 at ff_3v6_105, 20.30 at tt_3v3_27, 18.02 at ss_3v0_m40), but three gain runs at ss_3v0_m40, vcm 1.1 (sample 4 and two more) found no operating point, not even with the transient fallback ("Transient op failed, timestep too small"), and the loops bench at ss_3v0_m40 stopped on its own check: the gain-32 full-scale operating point had OUT at 0 V against VREF instead of 0.80 V. That run also carried a second change, the loops bench's two ranges as two decks side by side, so the gain-32 deck started from no earlier solution; which of the two changes lost that operating point was not found. Both were reverted, and the cells are those of commit 2e0346f again. The stretch row is not met, and three attempts are recorded here.

## Servo out of range at slow MOS, low rppd, 3.0 V and 105 C

At the crossing ss MOS, 3.0 V, 105 C with rppd and MIM at their low ends (ss_3v0_105_rlow in crossings/crossings.toml), the present cells give a gain error of -9.61 % at gain 8 and -10.93 % at gain 32 at vcm 1.1, -9.93 and -11.18 % at vcm 1.25 and -6.97 and -7.88 % at vcm 1.4 (gain testbench without mismatch) and wake-up of 4.87 and 5.11 us at gain 32, vcm 1.1 and 1.4 (wake testbench), against 3 % and 5 us, with signoff sim of crossings/crossings.toml on commit cf07c96. An operating-point deck at the same crossing, vcm 1.1, gain 32 (signoff sim, not kept) read VC at 3.000 V, VCN at 2.998 V, VCP at 0.480 V and Q - P at 15.6 mV: the servo is at the rail and its loop open. At ss MOS, 3.0 V, -40 C with rppd and MIM low (ss_3v0_m40_rclow) the loops testbench gave pm_servo 44.19 deg against 45. Both crossings stood on the open list until attempt 2 below.

Cause. fres_ctrl's two levels are loaded to VSS, so their sum is twice the 4 uA tail times an rppd. The tail comes from the beta multiplier, whose current goes as 1/(beta R^2), so the sum goes as 1/(beta R): n_level + p_level is 2.38 V at ss_3v0_m40, 2.90 V at tt_3v3_27, 3.43 V at ss_3v0_105 and 3.75 V at ff_3v6_105 (the DC start table of commit cf07c96) and 3.80 V at the crossing. VCN + VCP follows, from 2.46 V at ss_3v0_m40, where VCP sits at 0.095 V on its sink's floor, to 3.48 V at the crossing. A sweep of seven unit pairs against four rppd units of the reference with VCN + VCP held (signoff sim of a debug deck at each corner, not kept) showed that the 1u/13u units need VCN - VCP of 2.02 to 2.55 V over the sign-off corners and crossings, the most at this crossing. With the sum at 3.48 V that asks for VCN near 3.05 V. The servo also runs out of VC there: vc_mid, a diode level, is at 2.55 V, and with VC at the supply the pair has steered only two thirds of its tail.

Attempt 1, a change of structure, not landed (branch i21, CI run of commit 31bb535 on a clean clone, signoff run of signoff/flovra.toml). Each level got twice one pair current and gave the whole tail current up to a tail copy, so only Ic - Im flowed in its rppd, which returned to a tap of a string across the supply; VCN + VCP became a fixed share of the supply. The units were 1.25 times wider (1.25u/13u and 5.69u/13u, redrawn), the level resistors 0.8 of their value so the loop gain stayed, a second RUN hold waited for a copy of an RT pair input to have room under VDD (without it the centred levels let RUN rise at 1.65 V on the 10 us ramp and review_ramp_well_bias8 read 573 mV), VCP stayed parked at NW until bias_ok, and the NW parks were 10u/0.5u. At the hot crossing it read VC 2.62 V, VCN 2.60 V, VCP 0.26 V and Q - P 0.15 mV, gain errors within 0.14 % at both common-mode ends, wake-up at most 3.01 us, and pm_servo 49.60 deg at the cold crossing (signoff sim of gain, wake and loops there). The CI run met every row that the present cells meet except three: review_rt_crossover 1.6927 MHz at ss_3v0_105 against 1.7 (the wider replica loads PM), review_wake_from_rails 0.266 us at tt_3v3_27 against 0.2 (cause not read), and the stretch row nonlin8_stretch 0.300 %FS at tt_3v3_27, vcm 1.1, against 0.2 (0.143 now). gain32 also spread wider, to -2.05 % at tt_3v3_27, vcm 1.1, sample 20. With VCN + VCP at about 0.92 VDD, VCP sat at 0.43 V at tt_3v3_27, so the unit PMOS were near threshold at vcm 1.1, which is where nonlinearity and spread grew. A share of the supply cannot serve both ends: at 3.0 V the units need VCN + VCP of at least about 2.75 V for VCP to keep 0.2 V at the hot crossing, and at 3.3 V the PMOS wants it below about 2.85 V. The next attempt needs a sum that holds near 2.8 V over supply and temperature, or a VCP level that follows the PMOS threshold, and a replica that does not load PM more.

Attempt 2, a change of structure (commit 1300d5b). The levels keep their rppd loads to VSS, so the servo's plant gain stays gm times R, but each level also gives a copy of the whole tail back and gets a reference current Iref, so that n_level + p_level = 2 R Iref. Iref is an NMOS gate-source voltage over an rppd of the levels' width plus 0.83 uA of bias current. R Iref then does not follow the rppd, the Vgs falls with temperature while the bias share rises, and the sum stays between 2.61 V (ff_3v6_105) and 2.97 V (the hot crossing). The tail and its copies run from their own diode, the level resistors are 0.5u/620u, vc_mid's diode 0.6u/40u and the servo amplifier's preset 0.5u/319u. The units, the core and its layout are unchanged. The VCN reach hold now senses a fixed level (4.4 uA of bias current in an rppd), because the levels before RUN no longer sit where VCN will need to be, and a second hold keeps RUN low while a copy of an RT pair input, its gate at VREF, has no room under VDD. With its gate at RA instead, the CI run of commit 5d7c368 (on a branch that did not land) read review_wake_from_rails at 0.903 us against 0.2 us at tt_3v3_27, because RA settles late when X and Q start at the upper rail.

At the hot crossing the gain testbench with 20 samples at both common-mode ends read gain8 from -0.71 to 0.87 % and gain32 from -0.82 to 0.84 %, VDD - VCN at least 0.208 V and VCP at least 0.196 V (signoff sim of crossings/crossings.toml on commit 1300d5b). The wake testbench there read at most 2.65 us at gain 8 and 2.82 us at gain 32, and at the cold crossing the loops testbench read pm_servo 53.22 deg (same commit). Both crossings now meet their rows and leave the open list.

The first CI runs of the change did not pass, for the solver and the model bench's plant deck rather than the circuit (entry DC operating points took most of CI's time). The CI run of commit 7068b37 on a clean clone ended in SIGNOFF OPEN with every row that met before still met: wake8 and wake32 at most 3.35 and 3.77 us (ss_3v0_m40, vcm 1.4), the ramp rows at most 3.60 us and 181 mV, review_wake_from_rails 0.100 us, review_rt_crossover 1.88 MHz and review_pm_ref 73.86 deg, and review_vcn_room and review_vcp_floor at least 0.418 V and 0.194 V over the four sign-off corners with 20 samples. cmrr8 met as well (81.27 dB). The crossings ran again with KLU on commit 1c7ed16 and gave the figures above (doc/crossings.md).

## DC operating points took most of CI's time

CI took 67 to 81 minutes on 8 cores and well over 6 hours of CPU, so it could not finish within 120 minutes on a 2-core machine. Most of it went into finding DC operating points. In the gain testbench's logs (signoff sim of gain at tt_3v3_27, vcm 1.1, on the cells of commit b17bc25: 102 s wall, 92 s user) Newton from the sequence's nodesets failed, then dynamic and true gmin stepping failed, and source stepping found each of the two operating points after some 1700 steps; at the slow corners the 60 us transient operating point found them after that. The gain-8 half of that deck with only the transient operating point took 59 s of CPU (plain ngspice on a copy of that run's deck). The loops bench paid the same for each of its 40 ac analyses, because ngspice's ac finds its operating point afresh every time. Setting gminsteps and srcsteps to 0 in a copy of the gain deck did not skip the stepping: optran's first three numbers override those options, and a reset in the deck puts ngspice's own optran flags back (a copy with `optran 1 0 0 ...` before `alterparam rng=1` and `reset` still stepped gmin after the reset).

What did not work, each run with plain ngspice on copies of the gain deck with the sign-off header at ss_3v0_m40 vcm 1.4, ss_3v0_105 vcm 1.4 and ff_3v6_105 vcm 1.1 with mismatch samples, in both ranges (not committed):
- nodesets of all 277 named nodes at their typical (tt_3v3_27, vcm 1.1) voltages: Newton converged directly at tt_3v3_27 in about 3 s, and failed at all six other cases;
- nodesets of the 32 nets of the top level, those near the common mode shifted with vcm: Newton failed in all six, also with itl1 = 2000;
- a shorter transient operating point with no gmin or source stepping: a 10 us supply ramp took 27 s at tt_3v3_27 and gave the same gain to 1e-7; a 2 us ramp landed on a wrong operating point (gain-8 error -28.6 %, and every later sweep point ran the transient again); no ramp stopped with "timestep too small".

The fix is a table of starts. benches/start.sp finds the operating point in both ranges at each sign-off corner and both common-mode ends the slow way, and scripts/gen_start.py (make start) writes every named node's voltage into benches/start.inc as a nodeset that follows the corner through vdd and the temperature (which the deck reads from ngspice's $temp), the common mode and the range. From that start Newton converged directly in every run of gain (164), lin, ac, noise, offset and the four loop benches in the CI run of commit ba28c9a: no gmin, source or transient stepping in any of their logs. The 164 gain runs took 916 s of CPU (signoff sim of gain at all four corners with 20 samples, 3 at a time, on the table of commit ac746f5) against about 5 hours before. Each gain figure moved by at most 0.0018 % against the same samples of the CI run of commit b17bc25, and the servo balance by at most 0.4 uV: Newton stops within reltol (1e-4) of the solution, which on OUT is about 0.1 mV, so the gain figures carry about 0.02 % of that tolerance. A table that has fallen behind the cells costs time only: Newton then fails, and the decks go on to gmin and source stepping and the 60 us transient as before, which is why every deck sets optran again after each reset.

The new level reference of commit 1300d5b brought the fallback back. With a fresh table, the gain testbench at ss_3v0_105 with 20 samples needed the transient operating point in 11 of 42 runs and took 4.7 minutes on 8 cores. There every fallback was in the common-mode sweep (`dc VCMS`), at its first point, although an `op` at the very same point just before it converged directly (a copy of the deck, samples 1 and 2 at vcm 1.1). The common-mode rejection only needs the two ends, so the testbench now takes the second end as an operating point of its own after `alterparam vcm` and a reset, which picks up that end's start. At ss_3v0_105 the 42 runs then converged directly in 1.3 minutes, and cmrr8 and cmrr32 moved by at most 0.3 dB.

At tt_3v3_27 the operating points from the table still failed in mismatch samples, at any of the four starts of a run. In sample 2 at vcm 1.1 (plain ngspice on a copy of the deck) Newton converged in 5 s from the sample's own operating point as nodesets, and failed from the table, whose nodes were at most 59 mV off. Putting any one of several groups back at the sample's values (the level reference, the levels, the servo amplifier, the first stage, NW) was enough, and so was leaving the reference's drain node ref_y or VC without a nodeset. With both left free, 7 of 21 runs at tt_3v3_27, vcm 1.1, still fell back, each taking about 100 s against 22 s, and at ss_3v0_m40 a free VC made the first operating point at gain 32 after the sweep fail in every sample that was run (8 of 8), so no node is left free. What the starts lacked was iterations. With itl1 and itl2 at 500 instead of 100 and 50, samples 1 to 8 at tt_3v3_27, vcm 1.1, all converged directly, against 3 of 8 falling back with the defaults, and the gain figures agreed to 0.01 % (signoff sim of copies of gain on the cells of commit e9abccf). Every testbench that started from the table then set both (taken out again with the solver change below, except in the loop benches). With the full table and 500 iterations, gain at the four sign-off corners (signoff sim, 158 of the 164 runs finished before it was stopped) fell back in 4 runs, all at tt_3v3_27 (samples 17 and 18 at both common-mode ends).

The common-mode rejection from two separate operating points is only as good as the Newton tolerance on OUT (reltol 1e-4, about 0.1 mV), while 80 dB at gain 8 is a 0.24 mV step. In sample 11 at tt_3v3_27 two runs that started from slightly different tables read cmrr8 at 82.3 and 89.9 dB. In sample 19, where the row misses (78.69 dB), the runs from the two common-mode ends agree to 0.02 dB.

The CI run of commit c515a27 on a clean clone (empty HOME) ended in SIGNOFF FAIL after 2886 s of wall time and 18703 s (5.20 h) of CPU for signoff/flovra.toml alone, against 40 minutes and 3 hours. Two runs gave no value. The gain run at tt_3v3_27, vcm 1.1, sample 17 had not finished after its 30-minute time-out: it fell back to the transient operating point again and again, and each fallback's gmin stepping now takes up to 500 iterations a step. The model bench at ss_3v0_105 stopped in plant_tran.sp with "timestep too small" at 101 ns, trouble with node vc, where the plant deck lets VC go at the EN edge. The model bench also took 10 to 28 minutes a corner against about 8 before, because its plant decks start from their own few nodesets and go through gmin stepping on the new cells, and the wake_ramp runs could only start 30 minutes into the run. Every other row held or stayed on the open list, among them wake8 and wake32, the ramp rows (at most 3.60 us and 181 mV) and review_wake_from_rails. The change therefore did not land.

The cause was ngspice's default linear solver, not the start. In sample 17 of that run (tt_3v3_27, vcm 1.1), run by hand on a copy of its deck with Newton alone (`optran 1 0 0 0 0 0`), Newton from the table stopped after 500 iterations with ngspice's dump of its last two iterates showing every node settled but OUT, the rnet nodes between N4 and OUT and the VREF source's current: OUT alternated between 1.21820 and 1.21838 V, against a tolerance of 0.12 mV. From the sample's own operating point as nodesets Newton converged, and so it did from the table with any one of eight groups of about 34 nodes put back at the sample's values. With the sparse solver's pivot threshold (pivrel) raised from 1e-3 to 0.1, 0.5 or 0.9 the same operating point converged in 16 iterations, and so it did with KLU. pivrel alone was not enough: with 0.5 and ngspice's default iteration limits, 16 gain runs at tt_3v3_27 and ss_3v0_m40 still fell back before the run was stopped with 64 of its 164 runs started (signoff sim of gain at all corners with 20 samples), and at 0.1 or 0.3 the gain-32 sweep of the typical run without mismatch stopped at its fifth point. KLU with the default limits converged in every analysis of the 16 decks that had fallen back (plain ngspice, Newton alone), in about 7 s each, and signoff sim of gain at the four sign-off corners with 20 samples (164 runs, commit 1c7ed16) found no gmin, source or transient stepping in any log, in 8 minutes on 5 cores. In sample 17 the gain and rejection figures agreed to 1e-6 % and 1e-4 dB between KLU and the sparse solver with pivrel 0.5 or 0.9. The wake testbench at ss_3v0_m40 without mismatch gave the same times to 1e-4 us with either solver (3.7736 us at gain 32, vcm 1.4) and ran 10 to 16 % faster with KLU. Every bench now runs with `klu` in the sign-off options (`signoff/flovra.toml`, `signoff/fres_core.toml`), and the DC decks are back at the default iteration limits, with two exceptions. ngspice 45 has no noise analysis with KLU, so benches/noise.sp and the model bench's two noise decks set `.options sparse`. On the loop benches' probed netlist (flovra/loops.py), Newton, gmin stepping and source stepping all failed with KLU at tt_3v3_27, so that each of its 40 ac analyses went through the transient operating point and took about 1.5 minutes (CI run of commit 42ef3df, stopped after 25 minutes because of it), while a copy of that deck with the sparse solver ran its first analysis in 5.8 s. The loop benches therefore keep the sparse solver with 500 iterations, as before; the four of them then ran at the four corners in 57 s on 8 cores without a fallback (signoff sim on commit 65c33e1). The CI run of commit 65c33e1 then stopped the model bench at ss_3v0_m40: with KLU its plant deck's coarse sweep of VC found no first operating point (gmin and source stepping failed, and the transient operating point stopped with singular-matrix warnings at an rnet resistor's internal node). A copy of that deck with the sparse solver ran to its end in 197 s, so the model bench's block runs set the sparse solver too, and its transistor gain run keeps KLU. That run's other rows gave the same figures as the CI run of commit 7068b37, which passed with SIGNOFF OPEN in 1377 s of CI wall time and 2.24 h of CPU for both sign-off configurations. The kit's own ngspice start-up file says that KLU does not work correctly for every simulation; every figure of this project from the CI run of commit 1c7ed16 on comes from KLU, and none of the runs above showed a difference beyond the solver's tolerance.

The model bench's plant_tran deck at ss_3v0_105 still stopped at the EN edge with the sparse solver at pivrel 0.5 (plain ngspice on a copy of that deck). The deck held VC through a B source whose conductance stepped from 1 pS to 1 S when EN crossed half the supply, and at that instant the time step shrank to 6e-21 s. It now holds VC through 1 kOhm that turns on with a tanh of EN over about 0.1 V, and the same copy then ran to its end in 22 s.

## DC common-mode rejection short of its rows

cmrr8 read 68.50 dB and cmrr32 78.02 dB in the worst of 20 samples at tt_3v3_27, vcm 1.1 (signoff sim of gain on commit 43249a6), against 80 and 90 dB. In the worst sample (8) the difference stage's share was 69.5 dB at gain 8 (rej_split, same sample and commit). Its common-mode gain is (d2 + d3 - d1 - d4)/2 of the four Rd errors, and each 8-unit Rd of 1u/19.19u rppd spread by 0.19 % sigma (rej_rnet, 20 samples). The Rd units became 4u/76.89u, 16 times the area at the same 5.00 kOhm (commit abbef9c), which cut the Rd spread to 0.042 % sigma and raised rnet's own worst sample from 67.9 to 80.8 dB at gain 8. The gain testbench then gave 79.02 dB at gain 8 (sample 8) and 84.13 dB at gain 32 (sample 4) at tt_3v3_27, vcm 1.1. At vcm 1.4 it gave 79.04 and 84.18 dB at tt_3v3_27 and 79.27 and 82.49 dB at ss_3v0_m40 (signoff sim of gain on commit def2f94), against 68.53 and 78.05 dB, and 68.62 and 78.34 dB, with the old Rd. At the hot corners it gave 78.22 and 79.85 dB at ss_3v0_105 and 77.54 and 78.96 dB at ff_3v6_105, vcm 1.1 (commit 6ad6046, no run with the old Rd), and within 0.1 dB of those at vcm 1.4.

What is left comes from the first stage and does not scale with gain. Its share, input-referred, was 84 to 103 dB at tt_3v3_27, vcm 1.1 (rej_split, 8 samples, commit 43249a6) and 82 to 113 dB at ss_3v0_m40, vcm 1.4 (commit def2f94), and A1 and A2 alone (rej_follower) give at least 91.4 dB, so most of it comes from the floating resistor and its nullator loops. cmrr32 cannot reach 90 dB from rnet alone, and the hot corners, which were not split, lose another 4 to 5 dB at gain 32. At gain 8 another doubling of the Rd area should add about 3 dB to the difference stage's share, for more capacitance on N3, N4 and OUT, and was not tried.

With the servo levels referred to rppd and with ngspice's KLU solver, whose operating points lie well inside Newton's tolerance, the CI run of commit 7068b37 read cmrr8 at least 81.27 dB (ss_3v0_m40, vcm 1.1, sample 12), which meets the row, and cmrr32 84.58 dB (same corner and end, sample 17), which still misses. The figures above came from ngspice's default solver, whose Newton tolerance on OUT (about 0.1 mV) is of the order of the step at 80 dB (0.24 mV at gain 8), so they carry that error (entry DC operating points took most of CI's time).

## Common-mode rejection at 1 MHz

cmrr_hf8 read 49.18 dB (sample 4) and cmrr_hf32 50.51 dB (sample 14) at tt_3v3_27, vcm 1.1 (signoff sim of gain on commit 43249a6), against 60 dB, and 67.8 and 79.2 dB without mismatch. At ss_3v0_m40, vcm 1.4, sample 4 gave 35.9 and 33.1 dB, and at ff_3v6_105, vcm 1.1, 45.8 dB in both ranges. In sample 4 at gain 8, V1 - V2 carried -32.0 dB of the common-mode drive while RA - RB stayed at -57.0 dB (rej_split, commit 43249a6), so the error is the difference between the currents that RA and RB draw through Rf when both move together, from the floating resistor's channel capacitance, its nullator loops and its mirrors. A1 and A2 alone as followers on rnet move V1 - V2 by at most -63.4 dB (rej_follower, 20 samples), and by at most -63.5 dB at ss_3v0_m40, vcm 1.4, where the whole amplifier's sample 4 had V1 - V2 at -19.6 dB and RA - RB at -43.6 dB. Input-referred the error is that current difference times Rg/2, which no change of rnet moves, and the wider Rd left both rows within 0.2 dB (49.11 and 50.38 dB on commit abbef9c). The fix belongs in fres_core, fres_nullator or fres_ctrl and was not tried. At 1 MHz the sections' gate levels follow the common-mode drive (VCN by -3.6 to +4.9 dB of it, VCP by -7.7 to +0.8 dB, rej_split on commit d0bfae3 at tt_3v3_27 and ss_3v0_m40), while the two nullator errors stay alike. Which path turns that into unequal terminal currents in sample 4 was not found.

## Supply rejection at 1 MHz

psrr_hf32 read 47.96 dB (sample 17) at tt_3v3_27, vcm 1.1 (signoff sim of gain on commit 43249a6), against 50 dB, and 49.3 dB without mismatch. At ss_3v0_m40, vcm 1.4, it read 44.87 dB, and 47.3 dB without mismatch, and psrr_hf8 missed there as well (39.26 dB against 40). At ss_3v0_105 they read 38.76 and 44.52 dB at vcm 1.1 and 38.71 and 44.23 dB at vcm 1.4, and 39.5 and 45.2 dB without mismatch (commits 6ad6046 and db09e1d). rej_split puts it in the difference stage (48.9 to 49.4 dB over 8 samples, against 62 dB or more for the first stage), and rej_a3, with A3 on rnet and an ideal bias current, passes -26.1 dB of VDD to OUT at 1 MHz in every sample. Divided by the differential gain at 1 MHz (about 14.7 from bw32 of 0.517 MHz), that is 49.4 dB, so A3's own supply rejection sets the row. At ss_3v0_m40 A3 passes -26.6 dB, and the first stage adds a share in some samples (49.8 dB at gain 8 in sample 4, rej_split on commit def2f94). The wider Rd changed both rows by less than 0.1 dB (48.02 dB at tt_3v3_27, vcm 1.1, on commit abbef9c). The fix needs more loop gain in A3 at 1 MHz or less supply coupling in its output stage, which is a change to the op-amp cell, and was not tried.
