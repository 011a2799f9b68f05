Flovra gain: DC, two input points in each range
.param vdd=3.3 vcm=1.25 rng=0
.include cells/flovra.spice
.include benches/harness.inc
.include benches/nodeset.inc
.options method=gear reltol=1e-4
VEN en 0 {vdd}
VRANGE range 0 {vdd*rng}
VSEQ seq cm 0
XDUT inp inn out vref en range vdd 0 flovra

.control
* 75 % of full scale: +-75 mV at gain 8
* warm-up sweep from the balanced point: the operating point at -75 % then starts from it
dc VDP 0 -0.0375 -0.0375
dc VDP -0.0375 0.0375 0.075
let g8 = (v(out)[1] - v(out)[0]) / (v(inp)[1] - v(inn)[1] - v(inp)[0] + v(inn)[0])
let err8 = 100 * (g8 / 8 - 1)
let pq8 = 1000 * (v(xdut.p)[1] - v(xdut.q)[1])
echo "err8_pct = $&err8"
echo "pq8_mv = $&pq8"

alterparam rng=1
reset
* +-18.75 mV at gain 32
dc VDP 0 -0.009375 -0.009375
dc VDP -0.009375 0.009375 0.01875
let g32 = (v(out)[1] - v(out)[0]) / (v(inp)[1] - v(inn)[1] - v(inp)[0] + v(inn)[0])
let err32 = 100 * (g32 / 32 - 1)
let pq32 = 1000 * (v(xdut.p)[1] - v(xdut.q)[1])
echo "err32_pct = $&err32"
echo "pq32_mv = $&pq32"
.endc
.end
