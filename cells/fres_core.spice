* Floating MOS gain resistor core: sections A and B, replica, cascode mirrors
* Typed out by scripts/gen_fres_core.py; edit the script, not this file.
.subckt fres_core RA RB XA XB VCN VCP VCNB VCPB NW RPQ RPM VGNA VGNB VCASN VCASP VBN IBF EN ENB VDD VSS

* unit pairs: NMOS 1u/13u and PMOS 4.55u/13u,
* W/L 1/13, Kp = Kn(1 + eta_n) so the common-mode slopes cancel

* section A, side A
XMNAA1 RA VCN XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPAA1 RA VCP XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNAA2 RA VCN XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPAA2 RA VCP XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNAA3 RA VCN XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPAA3 RA VCP XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNAA4 RA VCN XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPAA4 RA VCP XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNAA5 RA VCN XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPAA5 RA VCP XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNAA6 RA VCN XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPAA6 RA VCP XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNAA7 RA VCN XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPAA7 RA VCP XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u

* section A, side B
XMNAB1 RB VCN XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPAB1 RB VCP XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNAB2 RB VCN XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPAB2 RB VCP XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNAB3 RB VCN XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPAB3 RB VCP XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNAB4 RB VCN XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPAB4 RB VCP XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNAB5 RB VCN XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPAB5 RB VCP XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNAB6 RB VCN XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPAB6 RB VCP XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNAB7 RB VCN XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPAB7 RB VCP XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u

* section B, side A
XMNBA1 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA1 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA2 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA2 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA3 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA3 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA4 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA4 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA5 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA5 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA6 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA6 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA7 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA7 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA8 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA8 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA9 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA9 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA10 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA10 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA11 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA11 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA12 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA12 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA13 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA13 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA14 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA14 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA15 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA15 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA16 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA16 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA17 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA17 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA18 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA18 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA19 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA19 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA20 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA20 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA21 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA21 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA22 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA22 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA23 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA23 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBA24 RA VCNB XA VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBA24 RA VCPB XA NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u

* section B, side B
XMNBB1 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB1 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB2 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB2 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB3 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB3 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB4 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB4 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB5 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB5 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB6 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB6 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB7 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB7 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB8 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB8 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB9 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB9 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB10 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB10 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB11 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB11 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB12 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB12 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB13 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB13 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB14 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB14 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB15 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB15 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB16 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB16 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB17 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB17 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB18 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB18 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB19 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB19 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB20 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB20 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB21 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB21 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB22 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB22 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB23 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB23 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNBB24 RB VCNB XB VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPBB24 RB VCPB XB NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u

* replica
XMNR1 RPQ VCN RPM VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR1 RPQ VCP RPM NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNR2 RPQ VCN RPM VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR2 RPQ VCP RPM NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNR3 RPQ VCN RPM VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR3 RPQ VCP RPM NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNR4 RPQ VCN RPM VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR4 RPQ VCP RPM NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNR5 RPQ VCN RPM VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR5 RPQ VCP RPM NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNR6 RPQ VCN RPM VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR6 RPQ VCP RPM NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u
XMNR7 RPQ VCN RPM VSS sg13_hv_nmos w=1u l=13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPR7 RPQ VCP RPM NW sg13_hv_pmos w=4.55u l=13u ng=1 as=1.547p ad=1.547p ps=9.78u pd=9.78u

* shunt, copy, standing bias and mirrors, side A
XMNSA SA VGNA VSS VSS sg13_hv_nmos w=12u l=6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ shunt, 72 um2 for the copy match
XMNKA XA VCASN SA VSS sg13_hv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ cascode
XMNYA YA VGNA VSS VSS sg13_hv_nmos w=12u l=6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ copy, 72 um2, 0.7 % sigma
XMNZA MB VCASN YA VSS sg13_hv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ cascode
XMPBA BA IBF VDD VDD sg13_hv_pmos w=24u l=4u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  $ 10 uA standing bias
XMPCA XA VCASP BA VDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ cascode
XMPMA1 HA1 MA VDD VDD sg13_hv_pmos w=24u l=4u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  $ mirror input, 96 um2, 0.36 % sigma
XMPNA1 MA VCASP HA1 VDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ cascode
XMPMA2 HA2 MA VDD VDD sg13_hv_pmos w=24u l=4u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  $ mirror output
XMPNA2 RA VCASP HA2 VDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ cascode
XMNTA UA VBN VSS VSS sg13_hv_nmos w=12u l=6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ 10 uA sink
XMNUA RA VCASN UA VSS sg13_hv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ cascode
XMQSA SA ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XMQYA YA ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XMQUA UA ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XMQMA MA EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XMQHA1 HA1 EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XMQHA2 HA2 EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XMQBA BA EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull

* shunt, copy, standing bias and mirrors, side B
XMNSB SB VGNB VSS VSS sg13_hv_nmos w=12u l=6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ shunt, 72 um2 for the copy match
XMNKB XB VCASN SB VSS sg13_hv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ cascode
XMNYB YB VGNB VSS VSS sg13_hv_nmos w=12u l=6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ copy, 72 um2, 0.7 % sigma
XMNZB MA VCASN YB VSS sg13_hv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ cascode
XMPBB BB IBF VDD VDD sg13_hv_pmos w=24u l=4u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  $ 10 uA standing bias
XMPCB XB VCASP BB VDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ cascode
XMPMB1 HB1 MB VDD VDD sg13_hv_pmos w=24u l=4u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  $ mirror input, 96 um2, 0.36 % sigma
XMPNB1 MB VCASP HB1 VDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ cascode
XMPMB2 HB2 MB VDD VDD sg13_hv_pmos w=24u l=4u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  $ mirror output
XMPNB2 RB VCASP HB2 VDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ cascode
XMNTB UB VBN VSS VSS sg13_hv_nmos w=12u l=6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ 10 uA sink
XMNUB RB VCASN UB VSS sg13_hv_nmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ cascode
XMQSB SB ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XMQYB YB ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XMQUB UB ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XMQMB MB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XMQHB1 HB1 EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XMQHB2 HB2 EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull
XMQBB BB EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pull

.ends fres_core
