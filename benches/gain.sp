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

* rejection at zero input, OUT against the VREF pin. The common-mode sweep starts at the run's own
* common mode, where the DC start holds, and each figure is printed only when its analysis made a plot.
set gain = "$&g8"
set before = $curplot
if vcm_run < 1.25
  dc VCMS 1.1 1.4 0.1
else
  dc VCMS 1.4 1.1 -0.1
end
strcmp same $curplot $before
if $same ne 0
  let last = length(v(cm)) - 1
  let step = v(out)[last] - v(vref)[last] - v(out)[0] + v(vref)[0]
  let cmrr8 = 20 * log10($gain * abs(v(cm)[last] - v(cm)[0]) / abs(step))
  echo "cmrr8_db = $&cmrr8"
end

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

* rejection at zero input, OUT against the VREF pin. The common-mode sweep starts at the run's own
* common mode, where the DC start holds, and each figure is printed only when its analysis made a plot.
set gain = "$&g32"
set before = $curplot
if vcm_run < 1.25
  dc VCMS 1.1 1.4 0.1
else
  dc VCMS 1.4 1.1 -0.1
end
strcmp same $curplot $before
if $same ne 0
  let last = length(v(cm)) - 1
  let step = v(out)[last] - v(vref)[last] - v(out)[0] + v(vref)[0]
  let cmrr32 = 20 * log10($gain * abs(v(cm)[last] - v(cm)[0]) / abs(step))
  echo "cmrr32_db = $&cmrr32"
end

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
.endc
.end
