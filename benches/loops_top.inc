* Flovra top level with a Tian probe in each loop
* Each probe is a zero-volt source from the driver (D) to its load and a zero
* current source into the load; the deck sets their AC amplitudes.

XA1 inp RA V1D IBN1 en vdd 0 opamp
XA2 inn RB V2D IBN2 en vdd 0 opamp
XA3 N3 N4 OUTD IBN3 en vdd 0 opamp
XCORE RA RB VCN VCP VCNB VCPB NW Q PM IBF en vdd 0 fres_core
XCTRL VC VCM RA RB P Q RT PM range en IBC VCN VCP VCNB VCPB NW RUN vdd 0 fres_ctrl
XSERVO Q P VCD IBN4 en RUN vdd 0 servo_amp
XRNET V1 V2 RA RB N3 N4 out vref VCM P RT PM 0 rnet
XBIAS en IBN1 IBN2 IBN3 IBN4 0 IBF IBC vdd 0 bias

VI_A1 V1 V1D dc 0 ac 0
II_A1 0 V1 dc 0 ac 0
VI_A2 V2 V2D dc 0 ac 0
II_A2 0 V2 dc 0 ac 0
VI_A3 out OUTD dc 0 ac 0
II_A3 0 out dc 0 ac 0
VI_SV VC VCD dc 0 ac 0
II_SV 0 VC dc 0 ac 0

XW_RA RA 0 cparasitic c=40f
XW_RB RB 0 cparasitic c=40f
XW_V1 V1 0 cparasitic c=30f
XW_V2 V2 0 cparasitic c=30f
XW_N3 N3 0 cparasitic c=15f
XW_N4 N4 0 cparasitic c=15f
XW_OUT out 0 cparasitic c=20f
XW_VCM VCM 0 cparasitic c=20f
XW_P P 0 cparasitic c=15f
XW_Q Q 0 cparasitic c=25f
XW_PM PM 0 cparasitic c=25f
XW_RT RT 0 cparasitic c=10f
XW_VC VC 0 cparasitic c=15f
XW_VCN VCN 0 cparasitic c=60f
XW_VCP VCP 0 cparasitic c=60f
XW_VCNB VCNB 0 cparasitic c=60f
XW_VCPB VCPB 0 cparasitic c=60f
XW_NW NW 0 cparasitic c=40f
XW_IBN1 IBN1 0 cparasitic c=30f
XW_IBN2 IBN2 0 cparasitic c=30f
XW_IBN3 IBN3 0 cparasitic c=30f
XW_IBN4 IBN4 0 cparasitic c=30f
XW_IBF IBF 0 cparasitic c=30f
XW_IBC IBC 0 cparasitic c=30f
