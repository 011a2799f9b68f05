Flovra wake-up: enable to 1 % of final output in both ranges
.param vdd=3.3 vcm=1.25 rng=0 vdrive=0.075
.include cells/flovra.spice
.include benches/harness.inc
.options method=gear reltol=1e-4
VEN en 0 pwl(0 0 0.5u 0 0.502u {vdd})
VRANGE range 0 {vdd*rng}
VSEQ seq cm 0
XDUT inp inn out vref en range vdd 0 flovra

.control
* 75 % of full scale in each range
alter VDP dc = 0.0375
save v(out) v(vref) v(en) v(xdut.nw) v(inp) v(inn) v(xdut.ra) v(xdut.rb) v(xdut.q) v(xdut.pm) v(xdut.xa) v(xdut.xb)
tran 5n 12u
write wake8.raw v(out) v(vref) v(en) v(xdut.nw) v(inp) v(inn) v(xdut.ra) v(xdut.rb) v(xdut.q) v(xdut.pm) v(xdut.xa) v(xdut.xb)

alterparam rng=1
reset
alter VDP dc = 0.009375
save v(out) v(vref) v(en) v(xdut.nw) v(inp) v(inn) v(xdut.ra) v(xdut.rb) v(xdut.q) v(xdut.pm) v(xdut.xa) v(xdut.xb)
tran 5n 12u
write wake32.raw v(out) v(vref) v(en) v(xdut.nw) v(inp) v(inn) v(xdut.ra) v(xdut.rb) v(xdut.q) v(xdut.pm) v(xdut.xa) v(xdut.xb)
echo "wake_runs = 2"
.endc
.end
