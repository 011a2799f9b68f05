Flovra linearity: DC sweeps over full scale in both ranges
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
* the differential drive follows the sweep source from zero input to -full scale, then across to
* +full scale; the post-processing keeps the 41 points from the third on
.param fs={0.05 / (1 + 3 * rng)}
VSWEEP sweep 0 dc 0
BSEQ seq cm v=pwl(v(sweep), 0, 0, 2, -{fs}, 42, {fs})
XDUT inp inn out vref en range vdd 0 flovra

.control
* the DC start (benches/start.inc) follows the corner's temperature, which only the reset reads
alterparam tc = $temp
reset
* Newton from that start; where it fails, gmin and source stepping, and last a 60 us transient with
* the supplies ramped over 20 us, as at power-up with EN high. A reset restores ngspice's own
* optran flags, so optran follows every reset.
optran 1 1 1 20n 60u 20u
save v(inp) v(inn) v(out) v(vref) v(xdut.nw) v(xdut.ra) v(xdut.rb)
* +-100 mV at gain 8
dc VSWEEP 0 42 1
write lin8.raw v(inp) v(inn) v(out) v(vref) v(xdut.nw) v(xdut.ra) v(xdut.rb)

alterparam rng=1
reset
optran 1 1 1 20n 60u 20u
save v(inp) v(inn) v(out) v(vref) v(xdut.nw) v(xdut.ra) v(xdut.rb)
* +-25 mV at gain 32
dc VSWEEP 0 42 1
write lin32.raw v(inp) v(inn) v(out) v(vref) v(xdut.nw) v(xdut.ra) v(xdut.rb)
echo "lin_sweeps = 2"
.endc
.end
