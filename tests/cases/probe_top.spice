* two-block top level for the probe tests
.subckt flovra INP INN OUT VREF EN RANGE VDD VSS
XA1 INP RA V1 IBN1 EN VDD VSS opamp
XA2 INN RB V2 IBN2 EN VDD VSS opamp
XA3 N3 N4 OUT IBN3 EN VDD VSS opamp
XSERVO Q P VC IBN4 EN VDD VSS servo_amp
XNULL RA RB XA XB VGNA VGNB VCASN VCASP VBN IBF EN ENB VDD VSS fres_nullator
XCTRL VC RA RB P Q RT PM RANGE EN IBC VCN VCP VCNB VCPB NW VDD VSS fres_ctrl
.ends flovra
