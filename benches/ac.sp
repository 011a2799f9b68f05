Flovra bandwidth: differential AC in both ranges
.param vdd=3.3 vcm=1.25 rng=0 tc=27
.include cells/flovra.spice
.include benches/harness.inc
.include benches/nodeset.inc
.include benches/start.inc
.options method=gear reltol=1e-4
VEN en 0 {vdd}
VRANGE range 0 {vdd*rng}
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
ac dec 20 1k 100meg
let gain8 = db((v(out) - v(vref)) / (v(inp) - v(inn)))
meas ac g8_low find gain8 at=1k
let lim8 = g8_low - 3
meas ac f8 when gain8=lim8 fall=1
let bw8 = f8 / 1e6
echo "bw8_mhz = $&bw8"

alterparam rng=1
reset
optran 1 1 1 20n 60u 20u
ac dec 20 1k 100meg
let gain32 = db((v(out) - v(vref)) / (v(inp) - v(inn)))
meas ac g32_low find gain32 at=1k
let lim32 = g32_low - 3
meas ac f32 when gain32=lim32 fall=1
let bw32 = f32 / 1e6
echo "bw32_mhz = $&bw32"
.endc
.end
