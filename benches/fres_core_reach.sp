* fres_core unit reach and common-mode slope, read on the replica
.include benches/fres_block.inc
.param vdd=3.3 vcm=1.25
.csparam vdd={vdd}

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
xdut ra rb vcn vcp vcnb vcpb nw rpq rpm ibf en vdd 0 fres_block

.control
* 7 units, 100 mV across: g_u = I / 0.7
set failed = 0
set nalone = 0
set palone = 0

* law point for 1/140 kOhm at three common modes
foreach tag 110 125 140
  let t = $tag / 100
  set vc = "$&t"
  let t = $vc + 0.05
  alter vrq dc = $&t
  let t = $vc - 0.05
  alter vrm dc = $&t
  alter vnw dc = $vc
  let t = $vc + 0.3
  set lo = "$&t"
  let t = $&vsum
  if t > $&vdd
    let t = $&vdd
  end
  set hi = "$&t"
  alter vcn dc = $hi
  let t = $&vsum - $hi
  alter vcp dc = $&t
  op
  let gu = -i(vrq) / 0.7
  if gu < 1 / 140k
    echo "fres_core_reach: 1/140 kOhm out of reach at vcm $vc"
    set failed = 1
  end
  destroy all
  repeat 14
    let t = ($lo + $hi) / 2
    set mid = "$&t"
    alter vcn dc = $&t
    let t = $&vsum - $mid
    alter vcp dc = $&t
    op
    let gu = -i(vrq) / 0.7
    if gu < 1 / 140k
      set lo = "$mid"
    else
      set hi = "$mid"
    end
    destroy all
  end
  let t = ($lo + $hi) / 2
  set vcn$tag = "$&t"
  let t = $&vsum - t
  set vcp$tag = "$&t"
end

* common-mode slope of g_u at the 1.25 V law point, gates held
alter vcn dc = $vcn125
alter vcp dc = $vcp125
foreach tag 120 130
  let t = $tag / 100
  set vc = "$&t"
  let t = $vc + 0.05
  alter vrq dc = $&t
  let t = $vc - 0.05
  alter vrm dc = $&t
  alter vnw dc = $vc
  op
  let gu = -i(vrq) / 0.7
  set g$tag = "$&gu"
  destroy all
end
let s = ($g130 - $g120) / 0.1 / (($g130 + $g120) / 2) * 100
set cmslope = "$&s"

* stronger half alone against 1/126 kOhm: NMOS at VCM 1.1, PMOS at VCM 1.4
alter vrq dc = 1.15
alter vrm dc = 1.05
alter vnw dc = 1.1
alter vcp dc = $&vdd
let t = vdd - 0.25
alter vcn dc = $&t
op
let r = -i(vrq) / 0.7 * 126k
set reachn = "$&r"
if r >= 1
  set nalone = 1
end
destroy all
set lo = 1.4
let t = $&vdd
set hi = "$&t"
repeat 14
  let t = ($lo + $hi) / 2
  set mid = "$&t"
  alter vcn dc = $&t
  op
  let gu = -i(vrq) / 0.7
  if gu < 1 / 126k
    set lo = "$mid"
  else
    set hi = "$mid"
  end
  destroy all
end
set vcnalone = "$hi"

alter vrq dc = 1.45
alter vrm dc = 1.35
alter vnw dc = 1.4
alter vcn dc = 0
alter vcp dc = 0.1
op
let r = -i(vrq) / 0.7 * 126k
set reachp = "$&r"
if r >= 1
  set palone = 1
end
destroy all
set lo = 0
set hi = 1.0
repeat 14
  let t = ($lo + $hi) / 2
  set mid = "$&t"
  alter vcp dc = $&t
  op
  let gu = -i(vrq) / 0.7
  if gu > 1 / 126k
    set lo = "$mid"
  else
    set hi = "$mid"
  end
  destroy all
end
set vcpalone = "$lo"

* both halves at their limits against 1/126 kOhm, VCM 1.1 and 1.4
let t = vdd - 0.25
alter vcn dc = $&t
alter vcp dc = 0.1
foreach tag 110 140
  let t = $tag / 100
  set vc = "$&t"
  let t = $vc + 0.05
  alter vrq dc = $&t
  let t = $vc - 0.05
  alter vrm dc = $&t
  alter vnw dc = $vc
  op
  let r = -i(vrq) / 0.7 * 126k
  set both$tag = "$&r"
  destroy all
end

if $failed = 0
  echo "vcn_1v10 = $vcn110"
  echo "vcp_1v10 = $vcp110"
  echo "vcn_1v25 = $vcn125"
  echo "vcp_1v25 = $vcp125"
  echo "vcn_1v40 = $vcn140"
  echo "vcp_1v40 = $vcp140"
  echo "cm_slope_pct_v = $cmslope"
end
echo "reach_n_1v10 = $reachn"
echo "reach_p_1v40 = $reachp"
echo "reach_both_1v10 = $both110"
echo "reach_both_1v40 = $both140"
if $nalone = 1
  echo "vcn_alone_1v10 = $vcnalone"
else
  echo "fres_core_reach: the NMOS half alone cannot reach 1/126 kOhm at vcm 1.1"
end
if $palone = 1
  echo "vcp_alone_1v40 = $vcpalone"
else
  echo "fres_core_reach: the PMOS half alone cannot reach 1/126 kOhm at vcm 1.4"
end
.endc
.end
