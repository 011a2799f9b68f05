* Nullator loops of the floating resistor, their biases and the core's enable
.subckt fres_nullator RA RB XA XB VGNA VGNB VCASN VCASP VBN IBF EN ENB VDD VSS

* enable inverter
XMEP ENB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XMEN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum

* cascode biases
XMP1 IBF IBF VDD VDD sg13_hv_pmos w=24u l=4u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ IBF diode, same as the standing sources
XMP2 VCASN IBF VDD VDD sg13_hv_pmos w=3.6u l=2u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u $ 3 uA feed
XMN2 VCASN VCASN VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ VCASN diode, bottom Vds about Vdsat + 0.15 V
XMN3 VCASP VCASN VSS VSS sg13_hv_nmos w=3u l=10u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 7 uA sink
XMP3 VCASP VCASP VDD VDD sg13_hv_pmos w=3u l=5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ VCASP diode, top Vds about Vdsat + 0.15 V

* sink reference
XMP4 NRT IBF VDD VDD sg13_hv_pmos w=24u l=4u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ 10 uA, same as the standing sources
XMP5 VBN VCASP NRT VDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode, same as the standing sources
XMN4 VBN VCASN NRS VSS sg13_hv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode
XMN5 NRS VBN VSS VSS sg13_hv_nmos w=12u l=6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ same as the terminal sinks

* Derive the tails from VBN so that no tail comes up before its fold sinks. A tail that
* starts first pumps the fold nodes to VDD, and wake-up then takes 0.5 us longer.
XMN6 VBT VBN VSS VSS sg13_hv_nmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 2.5 uA
XMP6 VBT VBT VDD VDD sg13_hv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ tail reference diode

* nullator amplifier, side A
XMPTA TA VBT VDD VDD sg13_hv_pmos w=29u l=2u ng=1 as=9.86p ad=9.86p ps=58.68u pd=58.68u $ 23 uA tail
XMPIA1 FA1 XA TA TA sg13_hv_pmos w=144u l=1.5u ng=1 as=48.96p ad=48.96p ps=288.7u pd=288.7u $ 216 um2, pair offset sigma 0.43 mV
XMPIA2 FA2 RB TA TA sg13_hv_pmos w=144u l=1.5u ng=1 as=48.96p ad=48.96p ps=288.7u pd=288.7u $ 216 um2, pair offset sigma 0.43 mV
XMNFA1 FA1 VBN VSS VSS sg13_hv_nmos w=36u l=12u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ 15.6 uA fold sink, 432 um2 for offset
XMNFA2 FA2 VBN VSS VSS sg13_hv_nmos w=36u l=12u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ 15.6 uA fold sink, 432 um2 for offset
XMNCA1 DA VCASN FA1 VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fold cascode, 4 uA
XMNCA2 VGNA VCASN FA2 VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fold cascode, 4 uA
XMPLA1 EA1 DA VDD VDD sg13_hv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ load, low gm/ID for offset
XMPLA2 EA2 DA VDD VDD sg13_hv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ load, low gm/ID for offset
XMPKA1 DA VCASP EA1 VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ load cascode
XMPKA2 VGNA VCASP EA2 VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ load cascode

* terminations
* We terminate X with 2 kOhm to the opposite terminal. The section's channel load makes
* X an RC line, and without the termination the loop has no phase margin at gain 8.
* The resistor carries no current while X is held, and what it does carry bypasses the
* shunt and the copy, so the terminal current does not see it.
XRPA XA RB VSS rppd w=1u l=7.7u $ 2 kOhm, 60 degrees at ss cold
XRPB XB RA VSS rppd w=1u l=7.7u $ 2 kOhm

* nullator amplifier, side B
XMPTB TB VBT VDD VDD sg13_hv_pmos w=29u l=2u ng=1 as=9.86p ad=9.86p ps=58.68u pd=58.68u $ 23 uA tail
XMPIB1 FB1 XB TB TB sg13_hv_pmos w=144u l=1.5u ng=1 as=48.96p ad=48.96p ps=288.7u pd=288.7u $ 216 um2, pair offset sigma 0.43 mV
XMPIB2 FB2 RA TB TB sg13_hv_pmos w=144u l=1.5u ng=1 as=48.96p ad=48.96p ps=288.7u pd=288.7u $ 216 um2, pair offset sigma 0.43 mV
XMNFB1 FB1 VBN VSS VSS sg13_hv_nmos w=36u l=12u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ 15.6 uA fold sink, 432 um2 for offset
XMNFB2 FB2 VBN VSS VSS sg13_hv_nmos w=36u l=12u ng=1 as=12.24p ad=12.24p ps=72.68u pd=72.68u $ 15.6 uA fold sink, 432 um2 for offset
XMNCB1 DB VCASN FB1 VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fold cascode, 4 uA
XMNCB2 VGNB VCASN FB2 VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fold cascode, 4 uA
XMPLB1 EB1 DB VDD VDD sg13_hv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ load, low gm/ID for offset
XMPLB2 EB2 DB VDD VDD sg13_hv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ load, low gm/ID for offset
XMPKB1 DB VCASP EB1 VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ load cascode
XMPKB2 VGNB VCASP EB2 VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ load cascode

* power-down pulls
XMQIBF IBF EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQVBT VBT EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQVCASP VCASP EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQNRT NRT EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQDA DA EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQDB DB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQEA1 EA1 EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQEA2 EA2 EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQEB1 EB1 EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQEB2 EB2 EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQVCASN VCASN ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQVBN VBN ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQNRS NRS ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQVGNA VGNA ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQVGNB VGNB ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQTA TA ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQTB TB ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQFA1 FA1 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQFA2 FA2 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQFB1 FB1 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQFB2 FB2 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull
XMQXA XA ENB RA VSS sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ well under the 2 kOhm termination
XMQXB XB ENB RB VSS sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ well under the 2 kOhm termination

* wire loads
XCW_XA XA VSS cparasitic c=30f
XCW_XB XB VSS cparasitic c=30f
XCW_VGNA VGNA VSS cparasitic c=10f
XCW_VGNB VGNB VSS cparasitic c=10f
.ends fres_nullator
