Flovra rejection blocks: A1 and A2 as the first stage sees them in common mode, on rnet
.param vdd=3.3 vcm=1.25
.options method=gear reltol=1e-4

VSUP vdd 0 dc {vdd} ac 0
VEN en 0 {vdd}
IBIAS1 ibias1 0 10u
IBIAS2 ibias2 0 10u

* both inputs at the common mode: no current in the gain resistor, so each amplifier follows its input
VCMS cm 0 dc {vcm} ac 0
XA1 cm ra v1 ibias1 en vdd 0 opamp
XA2 cm rb v2 ibias2 en vdd 0 opamp
VREFS vref 0 1.2
VP p 0 {vcm + 0.05}
VPM pm 0 {vcm - 0.05}
EA3 out 0 n3 n4 1e7
XRNET v1 v2 ra rb n3 n4 out vref p rt pm 0 rnet

.control
* V1 - V2 over 1.1 to 1.4 V: the change of the offset difference
dc VCMS 1.1 1.4 0.1
let last = length(v(v1)) - 1
let dvos = abs(v(v1)[last] - v(v2)[last] - v(v1)[0] + v(v2)[0]) / (v(cm)[last] - v(cm)[0])
let rej_dc_db = -20 * log10(dvos)
echo "rej_dc_db = $&rej_dc_db"

* V1 - V2 at 1 MHz for common-mode and supply drive, against the drive
alter @VCMS[acmag] = 1
ac lin 1 1meg 1meg
let a12_cm_hf_db = 20 * log10(abs((v(v1) - v(v2)) / v(cm)))
let a1_cm_hf_db = 20 * log10(abs(v(v1) / v(cm)))
echo "a12_cm_hf_db = $&a12_cm_hf_db"
echo "a1_cm_hf_db = $&a1_cm_hf_db"
alter @VCMS[acmag] = 0
alter @VSUP[acmag] = 1
ac lin 1 1meg 1meg
let a12_vdd_hf_db = 20 * log10(abs((v(v1) - v(v2)) / v(vdd)))
let a1_vdd_hf_db = 20 * log10(abs(v(v1) / v(vdd)))
echo "a12_vdd_hf_db = $&a12_vdd_hf_db"
echo "a1_vdd_hf_db = $&a1_vdd_hf_db"
.endc
.end
