Flovra offset: input-referred at gain 32, inputs shorted at vcm
.param vdd=3.3 vcm=1.25
.include cells/flovra.spice
.include benches/harness.inc
.include benches/nodeset.inc
.options method=gear reltol=1e-4
VEN en 0 {vdd}
VRANGE range 0 {vdd}
VSEQ seq cm 0
XDUT inp inn out vref en range vdd 0 flovra

.control
* when the usual steps fail, the operating point comes from a 60 us transient with the supplies
* ramped over 20 us, as at power-up with EN high
optran 1 1 1 20n 60u 20u
op
let vos = 1000 * (v(out) - v(vref)) / 32
echo "vos32_mv = $&vos"
.endc
.end
