Flovra noise: input-referred density at 100 kHz, gain 32
.param vdd=3.3 vcm=1.25 rng=1 tc=27
.include cells/flovra.spice
.include benches/harness.inc
.include benches/nodeset.inc
.include benches/start.inc
VEN en 0 {vdd}
VRANGE range 0 {vdd}
VSEQ seq cm 0
XDUT inp inn out vref en range vdd 0 flovra
* ngspice 45 has no noise analysis with KLU, the sign-off options' solver: this deck uses its sparse solver
.options sparse

.control
* the DC start (benches/start.inc) follows the corner's temperature, which only the reset reads
alterparam tc = $temp
reset
* Newton from that start; where it fails, gmin and source stepping, and last a 60 us transient with
* the supplies ramped over 20 us, as at power-up with EN high. A reset restores ngspice's own
* optran flags, so optran follows every reset.
optran 1 1 1 20n 60u 20u
* one point at 100 kHz; ngspice's meas does not read noise plots
noise v(out, vref) VDP lin 1 100k 100k
setplot noise1
* VDP drives half the differential input, so refer to the full difference
let vn32 = 2 * inoise_spectrum * 1e9
echo "vn32_nv = $&vn32"
.endc
.end
