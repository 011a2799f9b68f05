Flovra supply current: active, range toggles, then powered down until settled
.param vdd=3.3 vcm=1.25
.include cells/flovra.spice
.include benches/harness.inc
.options method=gear reltol=1e-4
VEN en 0 pwl(0 0 0.2u 0 0.202u {vdd} 9u {vdd} 9.002u 0)
VRANGE range 0 pwl(0 {vdd} 5u {vdd} 5.002u 0 7u 0 7.002u {vdd})
VSEQ seq cm 0
XDUT inp inn out vref en range vdd 0 flovra

.control
save i(vsup) v(en) v(vdd) v(xdut.nw) v(xdut.ra) v(xdut.rb) v(xdut.q) v(xdut.p) v(xdut.pm)
tran 5n 40u
write supply.raw i(vsup) v(en) v(vdd) v(xdut.nw) v(xdut.ra) v(xdut.rb) v(xdut.q) v(xdut.p) v(xdut.pm)
meas tran ion avg i(vsup) from=4u to=5u
meas tran ioff avg i(vsup) from=35u to=40u
let idd_on = -ion * 1e3
let idd_off = -ioff * 1e6
echo "idd_on_ma = $&idd_on"
echo "idd_off_ua = $&idd_off"
.endc
.end
