Flovra rejection split: the first stage against the difference stage, whole amplifier, each range
.param vdd=3.3 vcm=1.25 rng=0 tc=27
.include cells/flovra.spice
.include benches/harness.inc
.include benches/nodeset.inc
.include benches/start.inc
.options method=gear reltol=1e-4
* gmin 10 pS and node capacitance of 1 fF help the operating point of some mismatch samples at ss_3v0_m40
.options gmin=1e-11 cshunt=1e-15
VEN en 0 {vdd}
VRANGE range 0 {vdd*rng}
* the differential drive follows the sweep source from zero input out to each end, one DC sweep
* per range, so the solver starts where it finds the operating point and follows it from there
.param fs={0.0375 / (1 + 3 * rng)}
VSWEEP sweep 0 dc 0
BSEQ seq cm v=pwl(v(sweep), 0, 0, 2, -{fs}, 6, {fs})
XDUT inp inn out vref en range vdd 0 flovra
.csparam vcm_run={vcm}

.control
* the same netlist as the gain testbench, so every sample draws the same mismatch
alterparam tc = $temp
foreach range 8 32
if $range eq 32
  alterparam rng=1
end
reset
optran 1 1 1 20n 60u 20u
dc VSWEEP 0 6 1
let g = (v(out)[6] - v(out)[2]) / (v(inp)[6] - v(inn)[6] - v(inp)[2] + v(inn)[2])
set gain = "$&g"

* common-mode step: V1 - V2 is the first stage's share, the rest of OUT - VREF the difference stage's;
* read against the 1.2 V source instead of the pin, the 100 Ohm in series counts as well
set before = $curplot
if vcm_run < 1.25
  dc VCMS 1.1 1.4 0.1
else
  dc VCMS 1.4 1.1 -0.1
end
strcmp same $curplot $before
if $same ne 0
  let last = length(v(cm)) - 1
  let span = abs(v(cm)[last] - v(cm)[0])
  let step = v(out)[last] - v(vref)[last] - v(out)[0] + v(vref)[0]
  let d12 = v(xdut.v1)[last] - v(xdut.v2)[last] - v(xdut.v1)[0] + v(xdut.v2)[0]
  let total = 20 * log10($gain * span / abs(step))
  let first = 20 * log10($gain * span / abs(d12))
  let second = 20 * log10($gain * span / abs(step - d12))
  echo "cmrr{$range}_db = $&total"
  echo "cm_first{$range}_db = $&first"
  echo "cm_diff{$range}_db = $&second"
  let source = v(out)[last] - v(vref_s)[last] - v(out)[0] + v(vref_s)[0]
  let against_source = 20 * log10($gain * span / abs(source))
  echo "cmrr_source{$range}_db = $&against_source"
end

* 1 MHz: the difference stage's own gain from the differential run carries V1 - V2 to OUT
ac lin 1 1meg 1meg
let adm = abs((v(out) - v(vref)) / (v(inp) - v(inn)))
let hd = (v(out) - v(vref)) / (v(xdut.v1) - v(xdut.v2))
let hdr = real(hd)
let hdi = imag(hd)
set adm = "$&adm"
set hdr = "$&hdr"
set hdi = "$&hdi"
alter @VDP[acmag] = 0
alter @VCMS[acmag] = 1
ac lin 1 1meg 1meg
let hd = $hdr + j($hdi)
let via12 = hd * (v(xdut.v1) - v(xdut.v2)) / v(cm)
let total = 20 * log10($adm / abs((v(out) - v(vref)) / v(cm)))
let first = 20 * log10($adm / abs(via12))
let second = 20 * log10($adm / abs((v(out) - v(vref)) / v(cm) - via12))
let a12 = 20 * log10(abs((v(xdut.v1) - v(xdut.v2)) / v(cm)))
let ab = 20 * log10(abs((v(xdut.ra) - v(xdut.rb)) / v(cm)))
echo "cmrr_hf{$range}_db = $&total"
echo "cm_hf_first{$range}_db = $&first"
echo "cm_hf_diff{$range}_db = $&second"
echo "v12_cm_hf{$range}_db = $&a12"
echo "rab_cm_hf{$range}_db = $&ab"
* where the floating resistor's common-mode current may come from: each far node against the
* opposite terminal, and the gate and well levels, all against the drive
let xa = 20 * log10(abs((v(xdut.xa) - v(xdut.rb)) / v(cm)))
let xb = 20 * log10(abs((v(xdut.xb) - v(xdut.ra)) / v(cm)))
let xab = 20 * log10(abs((v(xdut.xa) - v(xdut.rb) - v(xdut.xb) + v(xdut.ra)) / v(cm)))
let nw = 20 * log10(abs(v(xdut.nw) / v(cm)))
let vcn = 20 * log10(abs(v(xdut.vcn) / v(cm)))
let vcp = 20 * log10(abs(v(xdut.vcp) / v(cm)))
echo "xa_cm_hf{$range}_db = $&xa"
echo "xb_cm_hf{$range}_db = $&xb"
echo "xab_cm_hf{$range}_db = $&xab"
echo "nw_cm_hf{$range}_db = $&nw"
echo "vcn_cm_hf{$range}_db = $&vcn"
echo "vcp_cm_hf{$range}_db = $&vcp"
alter @VCMS[acmag] = 0
alter @VSUP[acmag] = 1
ac lin 1 1meg 1meg
let hd = $hdr + j($hdi)
let via12 = hd * (v(xdut.v1) - v(xdut.v2)) / v(vdd)
let total = 20 * log10($adm / abs((v(out) - v(vref)) / v(vdd)))
let first = 20 * log10($adm / abs(via12))
let second = 20 * log10($adm / abs((v(out) - v(vref)) / v(vdd) - via12))
let a1 = 20 * log10(abs(v(xdut.v1) / v(vdd)))
let a2 = 20 * log10(abs(v(xdut.v2) / v(vdd)))
let ab = 20 * log10(abs((v(xdut.ra) - v(xdut.rb)) / v(vdd)))
echo "psrr_hf{$range}_db = $&total"
echo "ps_hf_first{$range}_db = $&first"
echo "ps_hf_diff{$range}_db = $&second"
echo "v1_ps_hf{$range}_db = $&a1"
echo "v2_ps_hf{$range}_db = $&a2"
echo "rab_ps_hf{$range}_db = $&ab"
alter @VSUP[acmag] = 0
alter @VDP[acmag] = 0.5
end
.endc
.end
