Flovra linearity: DC sweeps over full scale in both ranges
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
save v(inp) v(inn) v(out) v(vref)
* +-100 mV at gain 8
* warm-up sweep from the balanced point: the operating point at full scale then starts from it
dc VDP 0 -0.05 -0.05
dc VDP -0.05 0.05 0.0025
write lin8.raw v(inp) v(inn) v(out) v(vref)

alterparam rng=1
reset
save v(inp) v(inn) v(out) v(vref)
* +-25 mV at gain 32
dc VDP 0 -0.0125 -0.0125
dc VDP -0.0125 0.0125 0.000625
write lin32.raw v(inp) v(inn) v(out) v(vref)
echo "lin_sweeps = 2"
.endc
.end
