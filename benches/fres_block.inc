* fres_core with its nullator loops, as the block testbenches drive them
.subckt fres_block RA RB VCN VCP VCNB VCPB NW RPQ RPM IBF EN VDD VSS
XCORE RA RB XA XB VCN VCP VCNB VCPB NW RPQ RPM VGNA VGNB VCASN VCASP VBN IBF EN ENB VDD VSS fres_core
XNULL RA RB XA XB VGNA VGNB VCASN VCASP VBN IBF EN ENB VDD VSS fres_nullator
XCW_RA RA VSS cparasitic c=30f
XCW_RB RB VSS cparasitic c=30f
XCW_RPQ RPQ VSS cparasitic c=10f
XCW_RPM RPM VSS cparasitic c=10f
.ends fres_block
