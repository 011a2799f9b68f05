* fres_core power-down current, far-node pulls and wake-up of the nullator loops
.include benches/fres_block.inc
.param vdd=3.3 vcm=1.25 vd=0.1
.csparam vdd={vdd}
.csparam vcm={vcm}
.csparam vd={vd}

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 2u 0 2.002u {vdd})
vra ra 0 {vcm+vd/2}
vrb rb 0 {vcm-vd/2}
vnw nw 0 {vcm}
vrq rpq 0 {vcm+0.05}
vrm rpm 0 {vcm-0.05}

* gates as fres_ctrl leaves them in power-down, then at the tt law point for 1/20 kOhm
vcn vcn 0 pwl(0 0 2u 0 2.002u 2.74)
vcp vcp 0 pwl(0 {vdd} 2u {vdd} 2.002u 0.16)
vcnb vcnb 0 0
vcpb vcpb 0 {vdd}

* the bias cell sinks nothing in power-down
iibf ibf 0 pwl(0 0 2u 0 2.002u 10u)
xdut ra rb vcn vcp vcnb vcpb nw rpq rpm ibf en vdd 0 fres_block

.options method=gear reltol=1e-4
.tran 2n 8u

.control
run
meas tran idd avg i(vdd) from=1.5u to=1.95u
meas tran xa avg v(xdut.xa) from=1.5u to=1.95u
meas tran xb avg v(xdut.xb) from=1.5u to=1.95u
meas tran ga max v(xdut.vgna) from=1.5u to=1.95u
meas tran gb max v(xdut.vgnb) from=1.5u to=1.95u
let ea = abs(v(xdut.xa) - v(rb))
let eb = abs(v(xdut.xb) - v(ra))
meas tran ta when ea=1m cross=last
meas tran tb when eb=1m cross=last
meas tran ef max ea from=7u to=8u
let idd_off_na = -idd * 1e9
let xpull_a_mv = abs(xa - (vcm + vd / 2)) * 1000
let xpull_b_mv = abs(xb - (vcm - vd / 2)) * 1000
let vgn_off_mv = ga * 1000
if gb > ga
  let vgn_off_mv = gb * 1000
end
let wake_us = (ta - 2u) * 1e6
if tb > ta
  let wake_us = (tb - 2u) * 1e6
end
echo "idd_off_na = $&idd_off_na"
echo "xpull_a_mv = $&xpull_a_mv"
echo "xpull_b_mv = $&xpull_b_mv"
echo "vgn_off_mv = $&vgn_off_mv"
if ef < 1m
  echo "wake_us = $&wake_us"
end
.endc
.end
