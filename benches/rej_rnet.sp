Flovra rejection blocks: rnet's difference stage around an ideal amplifier
.param vdd=3.3 vcm=1.25
.options method=gear reltol=1e-4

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
EA3 out 0 n3 n4 1e7
XRNET v1 v2 ra rb n3 n4 out vref p rt pm 0 rnet

* RD1 alone in a second copy: 0.1 V across it, the other chains idle at 1.2 V
VCV1 cv1 0 1.3
VCREF cref 0 1.2
VCN3 cn3 cref 0
XCHECK cv1 cref cv1 cref cn3 cref cref cref cref cref cref 0 rnet

* one unit of each kind alone, 0.1 V across
VUNIT unit 0 0.1
XUNIT unit 0 0 rppd w=1u l=19.19u
VWIDE wide 0 0.1
XWIDE wide 0 0 rppd w=4u l=76.89u

.control
op
let rd1 = 0.1 / abs(i(VCN3)) / 1000
let unit = 0.1 / abs(i(VUNIT)) / 1000
let wide = 0.1 / abs(i(VWIDE)) / 1000
echo "rd1_kohm = $&rd1"
echo "unit_kohm = $&unit"
echo "wide_unit_kohm = $&wide"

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

* 1 MHz, differential then common-mode drive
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
.endc
.end
