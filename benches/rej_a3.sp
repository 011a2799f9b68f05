Flovra rejection blocks: the difference stage, A3 on rnet
.param vdd=3.3 vcm=1.25
.options method=gear reltol=1e-4

VSUP vdd 0 dc {vdd} ac 0
VEN en 0 {vdd}
IBIAS ibias 0 10u

* V1 and V2 at the input common mode plus half the differential drive each, RA and RB at the common mode
VCMS cm 0 dc {vcm} ac 0
VDIFF d 0 dc 0 ac 0
BV1 v1 0 v = v(cm) + 0.5 * v(d)
BV2 v2 0 v = v(cm) - 0.5 * v(d)
ERA ra 0 cm 0 1
ERB rb 0 cm 0 1
VREFS vref 0 1.2
VP p 0 {vcm + 0.05}
VPM pm 0 {vcm - 0.05}
XA3 n3 n4 out ibias en vdd 0 opamp
CLOAD out vref 10p
RLOAD out vref 100k
XRNET v1 v2 ra rb n3 n4 out vref p rt pm 0 rnet

.control
* common-mode gain over 1.1 to 1.4 V, output-referred, and as the whole amplifier's input-referred rejection
dc VCMS 1.1 1.4 0.1
let last = length(v(out)) - 1
let acm = abs(v(out)[last] - v(out)[0]) / (v(cm)[last] - v(cm)[0])
let acm_db = 20 * log10(acm)
echo "acm_dc_db = $&acm_db"
let rej8 = 20 * log10(8 / acm)
let rej32 = 20 * log10(32 / acm)
echo "rej8_db = $&rej8"
echo "rej32_db = $&rej32"

* 1 MHz, differential, common-mode and supply drive
alter @VDIFF[acmag] = 1
ac lin 1 1meg 1meg
let adm = abs(v(out) / (v(v1) - v(v2)))
set adm = "$&adm"
alter @VDIFF[acmag] = 0
alter @VCMS[acmag] = 1
ac lin 1 1meg 1meg
let acm_hf_db = 20 * log10(abs(v(out) / v(cm)))
let rej_hf_db = 20 * log10($adm / abs(v(out) / v(cm)))
echo "acm_hf_db = $&acm_hf_db"
echo "rej_hf_db = $&rej_hf_db"
alter @VCMS[acmag] = 0
alter @VSUP[acmag] = 1
ac lin 1 1meg 1meg
let avdd_hf_db = 20 * log10(abs(v(out) / v(vdd)))
let psr_hf_db = 20 * log10($adm / abs(v(out) / v(vdd)))
echo "avdd_hf_db = $&avdd_hf_db"
echo "psr_hf_db = $&psr_hf_db"
.endc
.end
