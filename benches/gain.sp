Flovra gain: DC, two input points in each range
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
.endc
.end
