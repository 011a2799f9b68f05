Flovra wake-up from a supply ramp with EN tied to VDD, both ranges, slow and fast ramps
.param vdd=3.3 vcm=1.25 rng=0 tramp=10u
.include cells/flovra.spice
.include benches/harness.inc
.options method=gear reltol=1e-4

* The amplifier runs from its own ramped node, supply. The harness source on vdd is left unloaded.
VRAMP supply 0 pwl(0 0 {tramp} {vdd})
VRANGE range 0 pwl(0 0 {tramp} {vdd*rng})
VSEQ seq cm 0
XDUT inp inn out vref supply range supply 0 flovra

.control
set num_threads=1

* slow ramp, 75 % of full scale in each range
alter VDP dc = 0.0375
save v(out) v(vref) v(supply) v(xdut.run) v(xdut.vc) v(xdut.vcn) v(xdut.vcp) v(xdut.nw) v(xdut.ra) v(xdut.rb) v(xdut.v1) v(xdut.v2) v(xdut.q) v(xdut.pm) v(xdut.xa) v(xdut.xb) v(xdut.xctrl.bias_ok)
tran 5n 20u
write wake_ramp8_slow.raw v(out) v(vref) v(supply) v(xdut.run) v(xdut.vc) v(xdut.vcn) v(xdut.vcp) v(xdut.nw) v(xdut.ra) v(xdut.rb) v(xdut.v1) v(xdut.v2) v(xdut.q) v(xdut.pm) v(xdut.xa) v(xdut.xb) v(xdut.xctrl.bias_ok)

alterparam rng=1
reset
alter VDP dc = 0.009375
save v(out) v(vref) v(supply) v(xdut.run) v(xdut.vc) v(xdut.vcn) v(xdut.vcp) v(xdut.nw) v(xdut.ra) v(xdut.rb) v(xdut.v1) v(xdut.v2) v(xdut.q) v(xdut.pm) v(xdut.xa) v(xdut.xb) v(xdut.xctrl.bias_ok)
tran 5n 20u
write wake_ramp32_slow.raw v(out) v(vref) v(supply) v(xdut.run) v(xdut.vc) v(xdut.vcn) v(xdut.vcp) v(xdut.nw) v(xdut.ra) v(xdut.rb) v(xdut.v1) v(xdut.v2) v(xdut.q) v(xdut.pm) v(xdut.xa) v(xdut.xb) v(xdut.xctrl.bias_ok)

* fast ramp
alterparam rng=0
alterparam tramp=1e-6
reset
alter VDP dc = 0.0375
save v(out) v(vref) v(supply) v(xdut.run) v(xdut.vc) v(xdut.vcn) v(xdut.vcp) v(xdut.nw) v(xdut.ra) v(xdut.rb) v(xdut.v1) v(xdut.v2) v(xdut.q) v(xdut.pm) v(xdut.xa) v(xdut.xb) v(xdut.xctrl.bias_ok)
tran 5n 12u
write wake_ramp8_fast.raw v(out) v(vref) v(supply) v(xdut.run) v(xdut.vc) v(xdut.vcn) v(xdut.vcp) v(xdut.nw) v(xdut.ra) v(xdut.rb) v(xdut.v1) v(xdut.v2) v(xdut.q) v(xdut.pm) v(xdut.xa) v(xdut.xb) v(xdut.xctrl.bias_ok)

alterparam rng=1
reset
alter VDP dc = 0.009375
save v(out) v(vref) v(supply) v(xdut.run) v(xdut.vc) v(xdut.vcn) v(xdut.vcp) v(xdut.nw) v(xdut.ra) v(xdut.rb) v(xdut.v1) v(xdut.v2) v(xdut.q) v(xdut.pm) v(xdut.xa) v(xdut.xb) v(xdut.xctrl.bias_ok)
tran 5n 12u
write wake_ramp32_fast.raw v(out) v(vref) v(supply) v(xdut.run) v(xdut.vc) v(xdut.vcn) v(xdut.vcp) v(xdut.nw) v(xdut.ra) v(xdut.rb) v(xdut.v1) v(xdut.v2) v(xdut.q) v(xdut.pm) v(xdut.xa) v(xdut.xb) v(xdut.xctrl.bias_ok)
echo "wake_ramp_runs = 4"
.endc
.end
