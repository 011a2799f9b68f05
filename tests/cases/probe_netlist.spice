* one block for the inner probe tests
.subckt fres_ctrl NW VDD VSS
XM212 ref_d ref_y ref_x VSS sg13_hv_nmos w=4u l=1u
XM121 trim_tail IBC VDD VDD sg13_hv_pmos w=3.2u l=8u
XM123 nw_set NW trim_tail trim_tail sg13_hv_pmos w=2u l=8u
.ends fres_ctrl
