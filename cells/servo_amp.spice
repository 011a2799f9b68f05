* Servo amplifier: two-stage Miller, large-area PMOS input
.subckt servo_amp INP INN OUT IBIAS EN RUN VDD VSS

* enable
XM40 enb EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM41 enb EN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM42 runb RUN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM43 runb RUN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter

* input stage
XM20 IBIAS IBIAS VDD VDD sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ 10 uA diode, VDD - 1 V
XM0 tail IBIAS VDD VDD sg13_hv_pmos w=30u l=2u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u  $ 15 uA tail, pair gm sets the 0.6 MHz servo crossover
XM1 mirror minus tail tail sg13_hv_pmos w=100u l=8u ng=1 as=34p ad=34p ps=200.7u pd=200.7u  $ 800 um2 for offset
XM2 first plus tail tail sg13_hv_pmos w=100u l=8u ng=1 as=34p ad=34p ps=200.7u pd=200.7u  $ 800 um2 for offset
XM3 mirror mirror VSS VSS sg13_hv_nmos w=28u l=28.6u ng=1 as=9.52p ad=9.52p ps=56.68u pd=56.68u  $ 800 um2, low gm so its offset share stays small
XM4 first mirror VSS VSS sg13_hv_nmos w=28u l=28.6u ng=1 as=9.52p ad=9.52p ps=56.68u pd=56.68u  $ 800 um2, low gm so its offset share stays small

* output stage
XM6 core first VSS VSS sg13_hv_nmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ 20 uA, gm for a second pole above 15 MHz
XM7 core IBIAS VDD VDD sg13_hv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ 20 uA
XR1 first comp VSS rppd w=1u l=123u $ 32 kOhm, zero for phase lead at the servo crossover
XC1 comp core cap_cmim w=66u l=66u $ Miller, 6.5 pF, servo crossover near 1.1 MHz at tt and above 0.5 MHz at ss_3v0_105

* level shift to OUT
* The follower adds about 1.2 V to core to reach the VC that fres_ctrl wants.
XM8 OUT IBIAS VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 2 uA
XM9 VSS core OUT OUT sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ follower, own well

* preset
* Until RUN the amplifier is a follower: its inputs leave the bridge for the preset level and for
* node core, so core settles on preset and the Miller capacitor already holds its running charge.
* The preset is a bias copy across an rppd, which rises with the bias current as the unit overdrive
* the servo needs does, so VC starts near its final level at every corner.
XM44 plus RUN INP VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ bridge to the pair once RUN
XM45 plus runb INP VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM46 minus RUN INN VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM47 minus runb INN VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM48 plus runb preset VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ follower until RUN
XM49 plus RUN preset VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM50 minus runb core VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM51 minus RUN core VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM52 preset_top IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 5 uA
XM53 preset RUN preset_top VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ off once RUN
XR2 preset VSS VSS rppd w=0.5u l=319u $ 0.83 V at tt, the settled level of core

* power-down pulls
XM30 IBIAS EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull up
XM31 mirror enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull down
XM32 first enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull down
XM33 core enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull down
.ends servo_amp
