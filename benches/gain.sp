Flovra gain and rejection: DC gain, common-mode step and 1 MHz drives in each range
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
* the DC start (benches/start.inc) follows the corner's temperature, which only the reset reads
alterparam tc = $temp
reset
* Newton from that start; where it fails, gmin and source stepping, and last a 60 us transient with
* the supplies ramped over 20 us, as at power-up with EN high. A reset restores ngspice's own
* optran flags, so optran follows every reset.
optran 1 1 1 20n 60u 20u
* 75 % of full scale: +-75 mV at gain 8, at sweep points 2 and 6
dc VSWEEP 0 6 1
let g8 = (v(out)[6] - v(out)[2]) / (v(inp)[6] - v(inn)[6] - v(inp)[2] + v(inn)[2])
let err8 = 100 * (g8 / 8 - 1)
let pq8 = 1000 * (v(xdut.p)[6] - v(xdut.q)[6])
echo "err8_pct = $&err8"
echo "pq8_mv = $&pq8"
* room of the servo's gate levels over the sweep
let room8 = vecmin(v(vdd) - v(xdut.vcn))
let floor8 = vecmin(v(xdut.vcp))
set room8 = "$&room8"
set floor8 = "$&floor8"
* OUT at zero input (sweep point 0), for the common-mode step
let out8 = v(out)[0] - v(vref)[0]
let cm8 = v(cm)[0]
set out8 = "$&out8"
set cm8 = "$&cm8"
set gain8 = "$&g8"

* 1 MHz, one drive at a time: differential (VDP), common mode (VCMS), supply (VSUP)
set before = $curplot
ac lin 1 1meg 1meg
strcmp same $curplot $before
if $same ne 0
  let adm = abs((v(out) - v(vref)) / (v(inp) - v(inn)))
  set adm8 = "$&adm"
end
alter @VDP[acmag] = 0
alter @VCMS[acmag] = 1
set before = $curplot
ac lin 1 1meg 1meg
strcmp same $curplot $before
if $same ne 0 and $?adm8
  let cmrr_hf8 = 20 * log10($adm8 / abs((v(out) - v(vref)) / v(cm)))
  echo "cmrr_hf8_db = $&cmrr_hf8"
end
alter @VCMS[acmag] = 0
alter @VSUP[acmag] = 1
set before = $curplot
ac lin 1 1meg 1meg
strcmp same $curplot $before
if $same ne 0 and $?adm8
  let psrr_hf8 = 20 * log10($adm8 / abs((v(out) - v(vref)) / v(vdd)))
  echo "psrr_hf8_db = $&psrr_hf8"
end
alter @VSUP[acmag] = 0
alter @VDP[acmag] = 0.5

alterparam rng=1
reset
optran 1 1 1 20n 60u 20u
* +-18.75 mV at gain 32
dc VSWEEP 0 6 1
let g32 = (v(out)[6] - v(out)[2]) / (v(inp)[6] - v(inn)[6] - v(inp)[2] + v(inn)[2])
let err32 = 100 * (g32 / 32 - 1)
let pq32 = 1000 * (v(xdut.p)[6] - v(xdut.q)[6])
echo "err32_pct = $&err32"
echo "pq32_mv = $&pq32"
let room = vecmin(v(vdd) - v(xdut.vcn))
let floor = vecmin(v(xdut.vcp))
if room > $room8
  let room = $room8
end
if floor > $floor8
  let floor = $floor8
end
echo "vcn_room_v = $&room"
echo "vcp_low_v = $&floor"
let out32 = v(out)[0] - v(vref)[0]
let cm32 = v(cm)[0]
set out32 = "$&out32"
set cm32 = "$&cm32"
set gain32 = "$&g32"

* 1 MHz, one drive at a time: differential (VDP), common mode (VCMS), supply (VSUP)
set before = $curplot
ac lin 1 1meg 1meg
strcmp same $curplot $before
if $same ne 0
  let adm = abs((v(out) - v(vref)) / (v(inp) - v(inn)))
  set adm32 = "$&adm"
end
alter @VDP[acmag] = 0
alter @VCMS[acmag] = 1
set before = $curplot
ac lin 1 1meg 1meg
strcmp same $curplot $before
if $same ne 0 and $?adm32
  let cmrr_hf32 = 20 * log10($adm32 / abs((v(out) - v(vref)) / v(cm)))
  echo "cmrr_hf32_db = $&cmrr_hf32"
end
alter @VCMS[acmag] = 0
alter @VSUP[acmag] = 1
set before = $curplot
ac lin 1 1meg 1meg
strcmp same $curplot $before
if $same ne 0 and $?adm32
  let psrr_hf32 = 20 * log10($adm32 / abs((v(out) - v(vref)) / v(vdd)))
  echo "psrr_hf32_db = $&psrr_hf32"
end
alter @VSUP[acmag] = 0
alter @VDP[acmag] = 0.5

* DC rejection at zero input, OUT against the VREF pin: the common mode steps to the other end of its
* range, an operating point from that end's DC start. A DC sweep of VCMS failed to converge at its
* first point in some mismatch samples where an operating point at the same point converged directly.
if vcm_run < 1.25
  alterparam vcm = 1.4
else
  alterparam vcm = 1.1
end
reset
optran 1 1 1 20n 60u 20u
set before = $curplot
op
strcmp same $curplot $before
if $same ne 0
  let cmrr32 = 20 * log10($gain32 * abs(v(cm) - $cm32) / abs(v(out) - v(vref) - $out32))
  echo "cmrr32_db = $&cmrr32"
end
alterparam rng=0
reset
optran 1 1 1 20n 60u 20u
set before = $curplot
op
strcmp same $curplot $before
if $same ne 0
  let cmrr8 = 20 * log10($gain8 * abs(v(cm) - $cm8) / abs(v(out) - v(vref) - $out8))
  echo "cmrr8_db = $&cmrr8"
end
.endc
.end
