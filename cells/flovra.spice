* Flovra top level
.subckt flovra INP INN OUT VREF EN RANGE VDD VSS

* first stage
XA1 INP RA V1 IBN1 EN VDD VSS opamp
XA2 INN RB V2 IBN2 EN VDD VSS opamp

* difference stage
XA3 N3 N4 OUT IBN3 EN VDD VSS opamp

* gain resistor and its servo
XCORE RA RB XA XB VCN VCP VCNB VCPB NW Q PM VGNA VGNB VCASN VCASP VBN IBF EN ENB VDD VSS fres_core
XNULL RA RB XA XB VGNA VGNB VCASN VCASP VBN IBF EN ENB VDD VSS fres_nullator
XCTRL VC RA RB P Q RT PM RANGE EN IBC VCN VCP VCNB VCPB NW RUN VREF VDD VSS fres_ctrl
XSERVO Q P VC IBN4 EN RUN VDD VSS servo_amp

* matched rppd units
XRNET V1 V2 RA RB N3 N4 OUT VREF P RT PM VSS rnet

* reference; IBN5 is held for a later chopped first stage, so its sink is parked at VSS
XBIAS EN IBN1 IBN2 IBN3 IBN4 VSS IBF IBC VDD VSS bias

* wire loads
XW_RA RA VSS cparasitic c=40f
XW_RB RB VSS cparasitic c=40f
XW_V1 V1 VSS cparasitic c=30f
XW_V2 V2 VSS cparasitic c=30f
XW_N3 N3 VSS cparasitic c=15f
XW_N4 N4 VSS cparasitic c=15f
XW_OUT OUT VSS cparasitic c=20f
XW_P P VSS cparasitic c=15f
XW_Q Q VSS cparasitic c=25f
XW_PM PM VSS cparasitic c=25f
XW_RT RT VSS cparasitic c=10f
XW_VC VC VSS cparasitic c=15f
XW_VCN VCN VSS cparasitic c=60f
XW_VCP VCP VSS cparasitic c=60f
XW_VCNB VCNB VSS cparasitic c=60f
XW_VCPB VCPB VSS cparasitic c=60f
XW_NW NW VSS cparasitic c=40f
XW_IBN1 IBN1 VSS cparasitic c=30f
XW_IBN2 IBN2 VSS cparasitic c=30f
XW_IBN3 IBN3 VSS cparasitic c=30f
XW_IBN4 IBN4 VSS cparasitic c=30f
XW_IBF IBF VSS cparasitic c=30f
XW_IBC IBC VSS cparasitic c=30f

.ends flovra
