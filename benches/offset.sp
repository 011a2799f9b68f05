Flovra offset: input-referred at gain 32, inputs shorted at vcm
.param vdd=3.3 vcm=1.25 rng=1 tc=27
.include cells/flovra.spice
.include benches/harness.inc
.include benches/nodeset.inc
.include benches/start.inc
.options method=gear reltol=1e-4
VEN en 0 {vdd}
VRANGE range 0 {vdd}
VSEQ seq cm 0
XDUT inp inn out vref en range vdd 0 flovra

.control
* the DC start (benches/start.inc) follows the corner's temperature, which only the reset reads
alterparam tc = $temp
reset
* Newton from that start; where it fails, gmin and source stepping, and last a 60 us transient with
* the supplies ramped over 20 us, as at power-up with EN high. A reset restores ngspice's own
* optran flags, so optran follows every reset.
optran 1 1 1 20n 60u 20u
op
let vos = 1000 * (v(out) - v(vref)) / 32
echo "vos32_mv = $&vos"
.endc
.end
