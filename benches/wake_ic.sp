Flovra wake-up from internal nodes started at each rail, gain 32
.param vdd=3.3 vcm=1.25 start=0
.include cells/flovra.spice
.include benches/harness.inc
.options method=gear reltol=1e-4
VEN en 0 pwl(0 0 0.5u 0 0.502u {vdd})
VRANGE range 0 {vdd}
VSEQ seq cm 0
XDUT inp inn out vref en range vdd 0 flovra

* the power-down pulls must take these nodes from either rail before enable
.ic v(xdut.q)={start} v(xdut.vc)={start} v(xdut.xa)={start} v(xdut.xb)={start}

.control
alter VDP dc = 0.009375
save v(out) v(vref) v(en)
tran 5n 12u
write wake_ic_low.raw v(out) v(vref) v(en)

alterparam start=3.3
reset
alter VDP dc = 0.009375
save v(out) v(vref) v(en)
tran 5n 12u
write wake_ic_high.raw v(out) v(vref) v(en)
echo "wake_ic_runs = 2"
.endc
.end
