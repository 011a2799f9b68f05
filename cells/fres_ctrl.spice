* Servo control for the floating gain resistor
.subckt fres_ctrl VC VCM RA RB P Q RT PM RANGE EN IBC VCN VCP VCNB VCPB NW VDD VSS

* enable and range logic
XM1 enb EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM2 enb EN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM3 rangeb RANGE VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM4 rangeb RANGE VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM5 high_b RANGE VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ nand
XM6 high_b EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ nand
XM7 high_b EN high_stack VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ nand
XM8 high_stack RANGE VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ nand
XM9 high high_b VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM10 high high_b VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM11 low_b rangeb VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ nand
XM12 low_b EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ nand
XM13 low_b EN low_stack VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ nand
XM14 low_stack rangeb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ nand
XM15 low low_b VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM16 low low_b VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter

* bias
XM20 IBC IBC VDD VDD sg13_hv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ reference diode, half of 10 uA, unit of every mirror
XM21 IBC IBC VDD VDD sg13_hv_pmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ reference diode, other half
XM22 bias_n IBC VDD VDD sg13_hv_pmos w=6.4u l=8u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u  $ 2 uA
XM23 bias_n bias_n VSS VSS sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ sink diode, Vov under 0.1 V for low compliance
XM24 cascode_p cascode_p VDD VDD sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ cascode gate, VDD - 1.3 V at 1 uA
XM25 cascode_p bias_n VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 1 uA
XM26 drive_p drive_p VDD VDD sg13_hv_pmos w=12.5u l=1u ng=1 as=4.25p ad=4.25p ps=25.68u pd=25.68u  $ VCN source gate, low Vov
XM27 drive_p bias_n VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 1 uA
XM28 vc_mid IBC VDD VDD sg13_hv_pmos w=3.2u l=8u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ 1 uA
XM29 vc_mid vc_mid VSS VSS sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ VC centre, about 1.8 V

* bridge sources
XM30 p_top IBC VDD VDD sg13_hv_pmos w=32u l=16u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u  $ 5 uA into P, 512 um2 for 0.13% matching
XM31 P cascode_p p_top VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ cascode
XM32 q_top IBC VDD VDD sg13_hv_pmos w=32u l=16u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u  $ 5 uA into Q, matched to P
XM33 Q cascode_p q_top VDD sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ cascode

* VC to complementary levels; the two levels sum to R times the tail current
XM40 drain_c VC tail VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pair, Vov 0.5 V for a wide linear range
XM41 drain_m vc_mid tail VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pair
XM42 tail bias_n VSS VSS sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ tail, 2 uA
XM43 tail bias_n VSS VSS sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ tail, 2 uA
XM44 drain_c drain_c VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ load diode
XM45 drain_m drain_m VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ load diode
XM46 n_level drain_c VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ x2 copy
XM47 p_level drain_m VDD VDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ x2 copy
XR1 n_level VSS VSS rppd w=0.5u l=690u
XR2 p_level VSS VSS rppd w=0.5u l=690u

* VCN driver
XM50 VCN n_level VSS VCN sg13_hv_pmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ follower, weak inversion for gm
XM54 VDD n_guide VCN VSS sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ slew boost, off within about 0.4 V of the target
XM55 n_guide n_level VSS n_guide sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ replica follower, long so the boost stays on until 0.4 V from the target
XM56 n_guide drive_p VDD VDD sg13_hv_pmos w=12.5u l=1u ng=1 as=4.25p ad=4.25p ps=25.68u pd=25.68u  $ 1 uA, sets how soon the boost starts
XM51 VCN drive_p VDD VDD sg13_hv_pmos w=100u l=1u ng=1 as=34p ad=34p ps=200.68u pd=200.68u  $ 8 uA, reaches VDD - 0.2 V

* VCP driver
XM52 VDD p_level VCP VSS sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ follower, weak inversion for gm
XM53 VCP bias_n VSS VSS sg13_hv_nmos w=140u l=2u ng=1 as=47.6p ad=47.6p ps=280.68u pd=280.68u  $ 14 uA, reaches 0.1 V

XM57 VCP p_guide VSS VCP sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ slew boost, off within about 0.4 V of the target
XM58 VDD p_level p_guide VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ replica follower, long so the boost stays on until 0.4 V from the target
XM59 p_guide bias_n VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 1 uA, sets how soon the boost starts

* range switches
XM60 VCN high VCNB VSS sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ gain 32
XM61 VCN high_b VCNB VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ gain 32
XM62 VCP high VCPB VSS sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ gain 32
XM63 VCP high_b VCPB VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ gain 32
XM64 VCNB high_b VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ section B off
XM65 VCPB high VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ section B off
XM66 VCN low dummy_n VSS sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ gain 8
XM67 VCN low_b dummy_n VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ gain 8
XM68 VCP low dummy_p VSS sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ gain 8
XM69 VCP low_b dummy_p VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ gain 8
XM70 dummy_n low_b VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ dummy off
XM71 dummy_p low VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ dummy off

* dummy gate load, 48 units of section B
XM72 VSS dummy_n VSS VSS sg13_hv_nmos w=24u l=10u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  $ 240 um2 of 960
XM73 VSS dummy_n VSS VSS sg13_hv_nmos w=24u l=10u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  $ 240 um2 of 960
XM74 VSS dummy_n VSS VSS sg13_hv_nmos w=24u l=10u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  $ 240 um2 of 960
XM75 VSS dummy_n VSS VSS sg13_hv_nmos w=24u l=10u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  $ 240 um2 of 960
XM76 VDD dummy_p VDD VDD sg13_hv_pmos w=56u l=10u ng=1 as=19.04p ad=19.04p ps=112.68u pd=112.68u  $ 560 um2 of 3360
XM77 VDD dummy_p VDD VDD sg13_hv_pmos w=56u l=10u ng=1 as=19.04p ad=19.04p ps=112.68u pd=112.68u  $ 560 um2 of 3360
XM78 VDD dummy_p VDD VDD sg13_hv_pmos w=56u l=10u ng=1 as=19.04p ad=19.04p ps=112.68u pd=112.68u  $ 560 um2 of 3360
XM79 VDD dummy_p VDD VDD sg13_hv_pmos w=56u l=10u ng=1 as=19.04p ad=19.04p ps=112.68u pd=112.68u  $ 560 um2 of 3360
XM80 VDD dummy_p VDD VDD sg13_hv_pmos w=56u l=10u ng=1 as=19.04p ad=19.04p ps=112.68u pd=112.68u  $ 560 um2 of 3360
XM81 VDD dummy_p VDD VDD sg13_hv_pmos w=56u l=10u ng=1 as=19.04p ad=19.04p ps=112.68u pd=112.68u  $ 560 um2 of 3360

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
XM95 minus minus VSS VSS sg13_hv_nmos w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ load diode, 2.5 uA, 48 um2
XM102 minus minus VSS VSS sg13_hv_nmos w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ load diode
XM96 plus plus VSS VSS sg13_hv_nmos w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ load diode
XM103 plus plus VSS VSS sg13_hv_nmos w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ load diode
XM97 PM minus VSS VSS sg13_hv_nmos w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ sink, x2 of the diode
XM98 PM minus VSS VSS sg13_hv_nmos w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ sink
XM99 PM minus VSS VSS sg13_hv_nmos w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ sink
XM100 PM minus VSS VSS sg13_hv_nmos w=4u l=12u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ sink
XM138 rt_tail_b enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull


* NW buffer, class-AB diamond follower of VCM
* No loop around it: a static offset of NW only shifts the PMOS body, which the replica shares,
* and without a compensated amplifier nothing slews NW away from VCM at enable.
XM115 shift_up IBC VDD VDD sg13_hv_pmos w=3.2u l=8u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ 1 uA
XM116 VSS VCM shift_up shift_up sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ level shift up
XM117 VDD VCM shift_down VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ level shift down
XM118 shift_down bias_n VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 1 uA
XM119 VDD shift_up NW VSS sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ push
XM120 VSS shift_down NW NW sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ pull

* power-down pulls
XM130 IBC EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM131 cascode_p EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM132 drive_p EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM133 p_top EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM134 q_top EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM135 drain_c EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM136 drain_m EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM137 rt_tail enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM160 n_guide enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM161 p_guide EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM139 shift_down EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM140 VCP EN VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pull
XM141 bias_n enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM142 vc_mid enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM143 tail enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM144 VC enb VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ pull
XM145 VCN enb VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pull
XM146 PM enb VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ pull
XM147 Q enb P VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ Q to P
XM148 minus enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM149 plus enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM152 shift_up enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XM153 NW enb VCM VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ NW to VCM
XM154 NW EN VCM VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ NW to VCM

* wire loads
XCW_IBC IBC VSS cparasitic c=10f
XCW_bias_n bias_n VSS cparasitic c=10f
XCW_cascode_p cascode_p VSS cparasitic c=5f
XCW_n_level n_level VSS cparasitic c=5f
XCW_p_level p_level VSS cparasitic c=5f
XCW_minus minus VSS cparasitic c=5f
.ends
