* Servo control for the floating gain resistor
.subckt fres_ctrl VC RA RB P Q RT PM RANGE EN IBC VCN VCP VCNB VCPB NW RUN VREF VDD VSS

* enable and range logic
XM1 enb EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM2 enb EN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM3 rangeb RANGE VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM4 rangeb RANGE VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM5 high_b RANGE VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ nand
XM6 high_b bias_ok VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ nand
XM7 high_b bias_ok high_stack VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ nand
XM8 high_stack RANGE VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ nand
XM9 high high_b VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM10 high high_b VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM11 low_b rangeb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM14 low_b rangeb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM15 low low_b VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM16 low low_b VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter


* bias
XM20 IBC IBC VDD VDD sg13_hv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ reference diode, half of 10 uA, unit of every mirror
XM21 IBC IBC VDD VDD sg13_hv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ reference diode, other half
XM22 bias_n IBC VDD VDD sg13_hv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ 5 uA, charges the 500 um2 of sink gates in about 0.2 us
XM23 bias_n bias_n VSS VSS sg13_hv_nmos w=50u l=2u ng=1 as=17p ad=17p ps=100.68u pd=100.68u  $ sink diode, Vov under 0.1 V for low compliance
XM24 cascode_p cascode_p VDD VDD sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ cascode gate, VDD - 1.3 V at 1 uA
XM25 cascode_p bias_n VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 1 uA
XM26 drive_p drive_p VDD VDD sg13_hv_pmos w=12.5u l=1u ng=1 as=4.25p ad=4.25p ps=25.68u pd=25.68u  $ VCN source gate, low Vov
XM27 drive_p bias_n VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 1 uA
XM28 vc_mid IBC VDD VDD sg13_hv_pmos w=3.2u l=8u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ 1 uA
XM29 vc_mid vc_mid VSS VSS sg13_hv_nmos w=0.6u l=40u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ VC centre, about 1.75 V

* bridge sources
XM30 p_top IBC VDD VDD sg13_hv_pmos w=32u l=16u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u  $ 5 uA into P, 512 um2 for 0.13% matching
XM31 P cascode_bridge p_top VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ cascode
XM32 q_top IBC VDD VDD sg13_hv_pmos w=32u l=16u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u  $ 5 uA into Q, matched to P
XM33 Q cascode_bridge q_top VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ cascode

* start-up sequence
* bias_low falls once bias_n is up and turns the bridge on. bias_ok follows about 0.2 us later,
* once the RT loop's and the servo's input tails have charged, and releases the VCP sink and the
* slew-boost guides.
* RUN follows a ramp of about 0.7 us more, held reset while the VCN or RT reach holds below act.
* Until then NW is parked at the terminals, P and PM at
* NW, Q at the Rref tap, and the servo holds its preset. P and PM stay parked until RUN because on a
* slow supply ramp the bridge sources run from about 1.5 V while the PM sink needs about 2.3 V.
XM170 bias_low IBC VDD VDD sg13_hv_pmos w=0.4u l=10u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ 0.1 uA
XM171 bias_low bias_n VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 1 uA once bias_n is up
XM185 settle bias_low VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ reset
XM189 bias_up bias_low VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM200 bias_up bias_low VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM186 settle IBC VDD VDD sg13_hv_pmos w=1.6u l=8u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ 0.5 uA
XC4 settle VSS cap_cmim w=6u l=6u
XM187 bias_wait settle VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM188 bias_wait settle VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM172 bias_ok bias_wait VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM173 bias_ok bias_wait VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM174 ramp IBC VDD VDD sg13_hv_pmos w=1.6u l=8u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ 0.5 uA
XM175 ramp bias_wait VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ reset
XC2 ramp VSS cap_cmim w=13u l=13u
XM176 run_b ramp VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long, limits the through current on the slow ramp
XM177 run_b ramp VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM178 RUN run_b VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM179 RUN run_b VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VCN reach hold
* A small copy of the VCN follower runs from the same source gate, its gate at reach_level, a bias
* current in an rppd (1.3 V at ss_3v0_m40 to 2.0 V at ff_3v6_105). While its source cannot reach
* that level under VDD (a slow supply ramp), its current stops and the RUN ramp is held reset, so
* the servo keeps its preset instead of winding VC up to the rail. Once RUN is high the hold no
* longer acts.
XM236 reach_level IBC VDD VDD sg13_hv_pmos w=14u l=8u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u  $ 4.4 uA
XR7 reach_level VSS VSS rppd w=0.5u l=690u $ 1.6 V at tt
XM190 reach_source drive_p VDD VDD sg13_hv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  $ 0.2 uA, copy of the VCN source
XM191 reach_sense reach_level reach_source reach_source sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ copy of the follower
XM192 reach_sense reach_sense VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM193 reach_low reach_sense VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 0.2 uA in reach
XM194 reach_low IBC VDD VDD sg13_hv_pmos w=0.4u l=20u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ 0.05 uA, trips at a quarter
XM195 ramp reach_low reach_stack VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ reset
XM196 reach_stack run_b VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ only before RUN
XM197 reach_low EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull

* RT loop reach hold
* A copy of an RT pair input, its gate at VREF, from a copy of the pair's tail source. While it has
* no room under VDD (a slow supply ramp), the PM sink cannot hold the bridge, and the RUN ramp is
* held reset as above.
XM224 rt_reach_source IBC VDD VDD sg13_hv_pmos w=3.2u l=16u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ 0.5 uA, copy of the RT tail source
XM225 rt_reach_sense VREF rt_reach_source rt_reach_source sg13_hv_pmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u  $ copy of a pair input at its current density
XM226 rt_reach_sense rt_reach_sense VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM227 rt_low rt_reach_sense VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 0.5 uA in reach
XM228 rt_low IBC VDD VDD sg13_hv_pmos w=0.4u l=8u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ 0.125 uA, trips at a quarter
XM229 ramp rt_low rt_stack VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ reset
XM230 rt_stack run_b VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ only before RUN
XM231 rt_low EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull

* bridge cascode gates
XM180 cascode_bridge bias_up cascode_p VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM181 cascode_bridge bias_low cascode_p VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM182 cascode_bridge bias_up VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bridge off

* VC to complementary levels
* Each level takes twice one pair current, gives a copy of the whole tail back and gets the
* reference current Iref, so n_level = R (Ic - Im + Iref) and p_level = R (Im - Ic + Iref). The
* servo's plant gain is still gm times R, while the levels' sum, 2 R Iref, is set by the reference
* below and no longer by the tail. VCN + VCP follows that sum.
XM232 tail_bias IBC VDD VDD sg13_hv_pmos w=6.4u l=8u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u  $ 2 uA
XM233 tail_bias tail_bias VSS VSS sg13_hv_nmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ tail diode, long so the tail and its copies match
XM40 drain_c VC tail VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pair, Vov 0.5 V for a wide linear range
XM41 drain_m vc_mid tail VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pair
XM42 tail tail_bias VSS VSS sg13_hv_nmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ tail, 2 uA
XM43 tail tail_bias VSS VSS sg13_hv_nmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ tail, 2 uA
XM44 drain_c drain_c VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ load diode
XM45 drain_m drain_m VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ load diode
XM46 n_level drain_c VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ x2 copy
XM47 p_level drain_m VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ x2 copy
XM48 n_level tail_bias VSS VSS sg13_hv_nmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ copy of the tail, 2 uA
XM49 n_level tail_bias VSS VSS sg13_hv_nmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ copy of the tail, 2 uA
XM86 p_level tail_bias VSS VSS sg13_hv_nmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ copy of the tail, 2 uA
XM87 p_level tail_bias VSS VSS sg13_hv_nmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ copy of the tail, 2 uA
XM219 n_level ref_d VDD VDD sg13_hv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ Iv, 1:1 copy of the reference
XM220 p_level ref_d VDD VDD sg13_hv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ Iv
XM234 n_level IBC VDD VDD sg13_hv_pmos w=2.67u l=8u ng=1 as=0.908p ad=0.908p ps=6.02u pd=6.02u  $ 0.83 uA of bias current, rises hot
XM235 p_level IBC VDD VDD sg13_hv_pmos w=2.67u l=8u ng=1 as=0.908p ad=0.908p ps=6.02u pd=6.02u  $ 0.83 uA
XR1 n_level VSS VSS rppd w=0.5u l=620u $ 320 kOhm, sets the servo's gain with the pair's gm
XR2 p_level VSS VSS rppd w=0.5u l=620u

* level reference
* Iref = Iv + 0.83 uA, with Iv an NMOS gate-source voltage over an rppd of the levels' width, so
* R Iv = 1.21 Vgs whatever the rppd. Vgs falls with temperature and the bias share rises, so the
* sum 2 R Iref stays within 2.6 to 3.0 V, where VCN and VCP both keep room at 3.0 V.
XM218 ref_d ref_d VDD VDD sg13_hv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ diode, Iv about 3 uA
XM212 ref_d ref_y ref_x VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pass, holds ref_x at the Vgs of XM210
XR6 ref_x VSS VSS rppd w=0.5u l=512u $ 266 kOhm
XM210 ref_y ref_x VSS VSS sg13_hv_nmos w=3.2u l=8u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ the Vgs, long for matching
XM211 ref_y ref_d VDD VDD sg13_hv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ Iv/2 into XM210
XC5 ref_y VSS cap_cmim w=8u l=8u  $ dominant pole of the reference loop
XM216 ref_y IBC VDD VDD sg13_hv_pmos w=0.4u l=8u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ 0.125 uA, keeps the loop out of its zero state
XM222 ref_kick IBC VDD VDD sg13_hv_pmos w=3.2u l=8u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ 1 uA start-up current
XM223 ref_y bias_ok ref_kick VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ until bias_ok

* VCN driver
XM50 VCN n_level VSS VCN sg13_hv_pmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ follower, weak inversion for gm
XM54 VDD n_guide VCN VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ slew boost, off within about 0.4 V of the target
XM55 n_guide n_level VSS n_guide sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ replica follower, long so the boost stays on until 0.4 V from the target
XM56 n_guide drive_p VDD VDD sg13_hv_pmos w=12.5u l=1u ng=1 as=4.25p ad=4.25p ps=25.68u pd=25.68u  $ 1 uA, sets how soon the boost starts
XM51 VCN drive_p VDD VDD sg13_hv_pmos w=100u l=1u ng=1 as=34p ad=34p ps=200.68u pd=200.68u  $ 8 uA, reaches VDD - 0.2 V

* VCP driver
XM52 VDD p_level VCP VSS sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ follower, weak inversion for gm
XM53 sink_drain bias_n VSS VSS sg13_hv_nmos w=140u l=2u ng=1 as=47.6p ad=47.6p ps=280.68u pd=280.68u  $ 14 uA, reaches 0.1 V

XM57 VCP p_guide VSS VCP sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ slew boost, off within about 0.4 V of the target
XM58 VDD p_level p_guide VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ replica follower, long so the boost stays on until 0.4 V from the target
XM59 p_guide bias_n VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 1 uA, sets how soon the boost starts
XM84 VCP bias_ok sink_drain VSS sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ VCP sink off until bias_n is up

* range switches
XM60 VCN high VCNB VSS sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ gain 32
XM61 VCN high_b VCNB VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ gain 32
XM62 VCP high VCPB VSS sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ gain 32
XM63 VCP high_b VCPB VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ gain 32
XM64 VCNB high_b VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ section B off
XM65 VCPB high_b NW VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ section B off, parked at NW
XM82 VCPB high NW VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ section B off, parked at NW
XM66 VCN low dummy_n VSS sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ gain 8
XM67 VCN low_b dummy_n VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ gain 8
XM68 VCP low dummy_p VSS sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ gain 8
XM69 VCP low_b dummy_p VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ gain 8
XM70 dummy_n low_b VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ dummy off
XM71 dummy_p low_b VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ dummy off

* dummy gate load, 48 units of section B at 1u/13u and 4.55u/13u
XM72 VSS dummy_n VSS VSS sg13_hv_nmos w=24u l=6.5u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  $ 156 um2 of 624
XM73 VSS dummy_n VSS VSS sg13_hv_nmos w=24u l=6.5u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  $ 156 um2 of 624
XM74 VSS dummy_n VSS VSS sg13_hv_nmos w=24u l=6.5u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  $ 156 um2 of 624
XM75 VSS dummy_n VSS VSS sg13_hv_nmos w=24u l=6.5u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  $ 156 um2 of 624
XM76 VDD dummy_p VDD VDD sg13_hv_pmos w=56u l=8.45u ng=1 as=19.04p ad=19.04p ps=112.68u pd=112.68u  $ 473 um2 of 2839
XM77 VDD dummy_p VDD VDD sg13_hv_pmos w=56u l=8.45u ng=1 as=19.04p ad=19.04p ps=112.68u pd=112.68u  $ 473 um2 of 2839
XM78 VDD dummy_p VDD VDD sg13_hv_pmos w=56u l=8.45u ng=1 as=19.04p ad=19.04p ps=112.68u pd=112.68u  $ 473 um2 of 2839
XM79 VDD dummy_p VDD VDD sg13_hv_pmos w=56u l=8.45u ng=1 as=19.04p ad=19.04p ps=112.68u pd=112.68u  $ 473 um2 of 2839
XM80 VDD dummy_p VDD VDD sg13_hv_pmos w=56u l=8.45u ng=1 as=19.04p ad=19.04p ps=112.68u pd=112.68u  $ 473 um2 of 2839
XM81 VDD dummy_p VDD VDD sg13_hv_pmos w=56u l=8.45u ng=1 as=19.04p ad=19.04p ps=112.68u pd=112.68u  $ 473 um2 of 2839

* PM sink and RT loop
* Two pairs, RA against RT and RB against RT, each on its own tail. Each pair's output is odd in
* its input, so the sum of the RA and RB sides is linear in RA + RB - 2 RT. One pair with its
* gates on RA and RB answers to the square of their difference and moves the replica with the signal.
* Each tail is the bridge sources' own device, so the sink (twice the minus side) balances the bridge.
XM90 rt_tail IBC VDD VDD sg13_hv_pmos w=32u l=16u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u  $ 5 uA
XM101 rt_tail_b IBC VDD VDD sg13_hv_pmos w=32u l=16u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u  $ 5 uA
XM91 minus RA rt_tail rt_tail sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u  $ 128 um2, high gm/ID
XM93 plus RT rt_tail rt_tail sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u  $ 128 um2
XM92 minus RB rt_tail_b rt_tail_b sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u  $ 128 um2
XM94 plus RT rt_tail_b rt_tail_b sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u  $ 128 um2
XM95 minus minus VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ load diode, 2.5 uA, 48 um2 at W/L 3/4 to lift the minus pole over the RT crossover. A shorter L offsets RT through the sink's output conductance.
XM102 minus minus VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ load diode
XM96 plus plus VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ load diode
XM103 plus plus VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ load diode
XM97 PM minus VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ sink, x2 of the diode
XM98 PM minus VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ sink
XM99 PM minus VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ sink
XM100 PM minus VSS VSS sg13_hv_nmos w=6u l=8u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ sink
XM166 rt_tail_b enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull


* NW buffer
* The diamond follower gives the drive, and a slow amplifier moves its input (nw_set) until NW
* equals the midpoint of RA and RB, the input common mode once the first stage has settled.
* Until bias_low nw_set is tied to NW, so the follower starts where NW is. Until RUN, while NW is
* parked at RA and RB, the follower drives only its own output nw_out and the trim amplifier's gate,
* and the trim brings nw_out to the terminals' level. Driving NW against the park instead pulled
* the first stage to a rail on supply ramps.
XM115 shift_up IBC VDD VDD sg13_hv_pmos w=3.2u l=8u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ 1 uA
XM116 VSS nw_set shift_up shift_up sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ level shift up, narrow to match the push device's body effect
XM117 VDD nw_set shift_down VSS sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ level shift down
XM118 shift_down bias_n VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 1 uA
XM119 VDD shift_up nw_out VSS sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ push
XM120 VSS shift_down nw_out nw_out sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ pull
XM501 nw_out RUN NW VSS sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ follower onto NW once RUN
XM502 nw_out run_b NW VDD sg13_hv_pmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XR10 nw_out NW VSS rppd w=0.5u l=192u $ 100 kOhm, holds nw_out at NW in power-down

* NW trim amplifier
XM121 trim_tail IBC VDD VDD sg13_hv_pmos w=3.2u l=8u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ 1 uA
XM122 trim_mirror RA trim_tail trim_tail sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ half device
XM126 trim_mirror RB trim_tail trim_tail sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ half device
XM123 nw_set nw_out trim_tail trim_tail sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM124 trim_mirror trim_mirror VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM125 nw_set trim_mirror VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC3 nw_set VSS cap_cmim w=24u l=24u  $ 0.9 pF, trim loop crossover well below the NW follower pole

* power-down pulls
XM130 IBC EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM131 cascode_p EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM132 drive_p EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM133 p_top EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM134 q_top EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM135 drain_c EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM136 drain_m EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM137 rt_tail enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM160 n_guide bias_wait VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM161 p_guide bias_ok VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull, keeps the boost off while VCP is parked
XM139 shift_down bias_up VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM141 bias_n enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM142 vc_mid enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM143 tail enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM237 tail_bias enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM214 ref_d EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM215 ref_y enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM221 ref_x enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM144 VC enb VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ pull
XM145 VCN enb VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pull
XM147 Q run_b RT VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ Q to the Rref tap until RUN
XM138 Q RUN RT VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ Q to the Rref tap until RUN
XM140 VCP enb NW VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ VCP parked at NW
XM150 VCP EN NW VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ VCP parked at NW
XM146 PM run_b NW VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ bridge parked at NW until RUN
XM151 PM RUN NW VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ bridge parked at NW until RUN
XM164 P run_b NW VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ P parked too
XM165 P RUN NW VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ P parked too
XM155 bias_low EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM148 minus enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM149 plus enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM152 shift_up bias_low VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM156 nw_set bias_low NW VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ nw_set to NW
XM157 nw_set bias_up NW VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ nw_set to NW
XM158 trim_mirror enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM153 NW run_b RA VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ NW to the terminals until RUN
XM154 NW RUN RA VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ NW to the terminals until RUN
XM162 NW run_b RB VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ NW to the terminals until RUN
XM163 NW RUN RB VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ NW to the terminals until RUN

* parked group to VREF
* In power-down NW, the terminals, the bridge and Q form one group that rnet alone returns to VREF,
* over several microseconds. The switch holds the group at VREF, so a wake-up starts from one state.
XM167 NW enb VREF VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM168 NW EN VREF VDD sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* wire loads
XCW_IBC IBC VSS cparasitic c=10f
XCW_bias_n bias_n VSS cparasitic c=10f
XCW_cascode_p cascode_p VSS cparasitic c=5f
XCW_n_level n_level VSS cparasitic c=5f
XCW_p_level p_level VSS cparasitic c=5f
XCW_minus minus VSS cparasitic c=5f
XCW_ref_d ref_d VSS cparasitic c=5f
XCW_tail_bias tail_bias VSS cparasitic c=5f
.ends fres_ctrl
