* Two-stage op-amp: folded-cascode PMOS input, class-AB output
.subckt opamp INP INN OUT IBIAS EN VDD VSS

* enable
XM40 enb EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter
XM41 enb EN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter

* bias
XM20 IBIAS IBIAS VDD VDD sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ 10 uA diode, VDD - 1 V
XM21 bias_n IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 5 uA
XM22 bias_n bias_n VSS VSS sg13_hv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ sink reference, Vov 0.35 V for low gm
XM23 casc_n IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 5 uA
XM24 casc_n casc_n VSS VSS sg13_hv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ folding nodes near 0.5 V
XM25 casc_p bias_n VSS VSS sg13_hv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 5 uA
XM26 casc_p casc_p VDD VDD sg13_hv_pmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ mirror drains near VDD - 0.35 V

* class-AB gate bias
XM27 ab_n IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 5 uA
XM28 ab_n ab_n stack_n VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ copy of XM50
XM29 stack_n stack_n VSS VSS sg13_hv_nmos w=1.412u l=1u ng=1 as=0.4801p ad=0.4801p ps=3.504u pd=3.504u  $ XM12 at 1/17
XM43 ab_p bias_n VSS VSS sg13_hv_nmos w=8u l=10u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 5 uA
XM44 ab_p ab_p stack_p VDD sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ copy of XM51
XM45 stack_p stack_p VDD VDD sg13_hv_pmos w=7.059u l=0.5u ng=1 as=2.4p ad=2.4p ps=14.8u pd=14.8u  $ XM11 at 1/17

* input pair
XM0 tail IBIAS VDD VDD sg13_hv_pmos w=80u l=2u ng=1 as=27.2p ad=27.2p ps=160.7u pd=160.7u  $ 40 uA tail
XM1 fold1 INN tail tail sg13_hv_pmos w=200u l=1u ng=1 as=68p ad=68p ps=400.7u pd=400.7u  $ 200 um2 for offset, near weak inversion
XM2 fold2 INP tail tail sg13_hv_pmos w=200u l=1u ng=1 as=68p ad=68p ps=400.7u pd=400.7u  $ 200 um2 for offset, near weak inversion

* folded cascode
XM3 fold1 bias_n VSS VSS sg13_hv_nmos w=56u l=10u ng=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u  $ 35 uA, low gm for noise, 560 um2 for offset
XM4 fold2 bias_n VSS VSS sg13_hv_nmos w=56u l=10u ng=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u  $ 35 uA, low gm for noise, 560 um2 for offset
XM5 mirror casc_n fold1 VSS sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ 15 uA cascode
XM6 gate_n casc_n fold2 VSS sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ 15 uA cascode, low Vdsat for the class-AB gate
XM7 top1 mirror VDD VDD sg13_hv_pmos w=33u l=3u ng=1 as=11.22p ad=11.22p ps=66.68u pd=66.68u  $ 15 uA, Vov 0.25 V, 99 um2 for offset
XM8 top2 mirror VDD VDD sg13_hv_pmos w=33u l=3u ng=1 as=11.22p ad=11.22p ps=66.68u pd=66.68u  $ 15 uA, Vov 0.25 V, 99 um2 for offset
XM9 mirror casc_p top1 VDD sg13_hv_pmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ cascode
XM10 gate_p casc_p top2 VDD sg13_hv_pmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ cascode, low Vdsat for the class-AB gate

* floating class-AB control
XM50 gate_p ab_n gate_n VSS sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ 7.5 uA, XM28 density
XM51 gate_n ab_p gate_p VDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ 7.5 uA, XM44 density

* output stage
XM11 OUT gate_p VDD VDD sg13_hv_pmos w=120u l=0.5u ng=1 as=40.8p ad=40.8p ps=240.7u pd=240.7u  $ 72 uA quiescent, gm 0.85 mS
XM12 OUT gate_n VSS VSS sg13_hv_nmos w=24u l=1u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  $ 72 uA quiescent, Vgs kept above two Vdsat
XR1 gate_p comp_p VSS rppd w=1u l=25u $ 6.5 kOhm, zero near crossover
XC1 comp_p OUT cap_cmim w=29u l=29u $ Miller, 1.3 pF a side, GBW 22 MHz at tt
XR2 gate_n comp_n VSS rppd w=1u l=25u $ 6.5 kOhm, zero near crossover
XC2 comp_n OUT cap_cmim w=29u l=29u $ Miller, 1.3 pF a side, GBW 22 MHz at tt

* power-down pulls
XM30 IBIAS EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull up
XM31 casc_p EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull up
XM32 mirror EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull up
XM33 gate_p EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull up
XM34 top1 EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull up
XM35 top2 EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull up
XM46 ab_p EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull up
XM47 stack_p EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull up
XM36 bias_n enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull down
XM37 casc_n enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull down
XM38 fold1 enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull down
XM39 fold2 enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull down
XM42 gate_n enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull down
XM48 ab_n enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull down
XM49 stack_n enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull down
.ends opamp
