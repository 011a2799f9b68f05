* fres_core gain-32 to gain-8 conductance ratio, with the replica held at 1/20 kOhm
.include cells/fres_nullator.spice
.param vdd=3.3 vcm=1.25
.csparam vdd={vdd}
.csparam vcm={vcm}

* VCN + VCP is held at vsum, as the complementary levels of fres_ctrl hold it
.param vsum=2.9
.csparam vsum={vsum}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vra ra 0 {vcm}
vrb rb 0 {vcm}
vcn vcn 0 2.4
vcp vcp 0 0.5
vcnb vcnb 0 0
vcpb vcpb 0 {vdd}
vnw nw 0 {vcm}
vrq rpq 0 {vcm+0.05}
vrm rpm 0 {vcm-0.05}
iibf ibf 0 10u
xcore ra rb xa xb vcn vcp vcnb vcpb nw rpq rpm vgna vgnb vcasn vcasp vbn ibf en enb vdd 0 fres_core
xnull ra rb xa xb vgna vgnb vcasn vcasp vbn ibf en enb vdd 0 fres_nullator

.nodeset v(vcasn)=1.28 v(vcasp)={vdd-1.57} v(vbn)=0.91 v(xnull.vbt)={vdd-1.2}
.nodeset v(vgna)=0.98 v(vgnb)=0.98 v(xnull.ta)={vcm+0.65} v(xnull.tb)={vcm+0.65}
.nodeset v(xnull.da)={vdd-1.1} v(xnull.db)={vdd-1.1}
.nodeset v(xa)={vcm} v(xb)={vcm} v(ibf)={vdd-1} v(xnull.fa1)=0.45 v(xnull.fa2)=0.45 v(xnull.fb1)=0.45 v(xnull.fb2)=0.45

.control
* bisection on VCN until the replica holds 1/20 kOhm
let t = $&vsum
if t > $&vdd
  let t = $&vdd
end
set hi = "$&t"
let t = $&vcm + 0.6
set lo = "$&t"
set step = 0
while $step < 10
  let t = $step + 1
  set step = "$&t"
  let t = ($lo + $hi) / 2
  set mid = "$&t"
  alter vcn dc = $&t
  let t = $&vsum - $mid
  alter vcp dc = $&t
  op
  let g = -i(vrq) / 0.1
  if g < 5e-5
    set lo = "$mid"
  else
    set hi = "$mid"
  end
  destroy all
end
let t = ($lo + $hi) / 2
set vcnx = "$&t"
alter vcn dc = $&t
let t = $&vsum - $vcnx
set vcpx = "$&t"
alter vcp dc = $&t

* conductance at +-12.5 mV on each terminal, gain 8 then gain 32
set failed = 0
foreach range 8 32
  if $range = 32
    alter vcnb dc = $vcnx
    alter vcpb dc = $vcpx
  end
  let t = $&vcm + 0.0125
  alter vra dc = $&t
  let t = $&vcm - 0.0125
  alter vrb dc = $&t
  op
  let gr = -i(vrq) / 0.1
  if abs(gr * 20k - 1) > 0.01
    echo "fres_core_ratio: replica search missed 1/20 kOhm"
    set failed = 1
  end
  let ip = -i(vra)
  set ipx = "$&ip"
  destroy all
  let t = $&vcm - 0.0125
  alter vra dc = $&t
  let t = $&vcm + 0.0125
  alter vrb dc = $&t
  op
  let gx = ($ipx + i(vra)) / 0.025
  set g$range = "$&gx"
  destroy all
end

if $failed = 0
  let r = $g32 / $g8 / (31 / 7)
  echo "ratio32_8 = $&r"
  echo "vcn_v = $vcnx"
end
.endc
.end
