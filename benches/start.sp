Flovra DC start: the settled operating point in both ranges, every named node, for scripts/gen_start.py
.param vdd=3.3 vcm=1.25 rng=0
.include cells/flovra.spice
.include benches/harness.inc
.include benches/nodeset.inc
.options method=gear reltol=1e-4
.options gmin=1e-11 cshunt=1e-15
VEN en 0 {vdd}
VRANGE range 0 {vdd*rng}
VSEQ seq cm 0
XDUT inp inn out vref en range vdd 0 flovra

.control
* no table of starts here: Newton from the sequence's nodesets, then gmin and source stepping and
* last a transient with the supplies ramped. The ramp is 40 us over 80 us, twice the DC testbenches',
* because at ss_3v0_m40, vcm 1.4, gain 32 the 20 us ramp stopped with a time step too small.
optran 1 1 1 10n 80u 40u
op
set width=200
print all > start8.txt
alterparam rng=1
reset
optran 1 1 1 10n 80u 40u
op
print all > start32.txt
echo "start_runs = 2"
.endc
.end
