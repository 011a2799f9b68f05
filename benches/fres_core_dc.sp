* fres_core DC review: X error, r_x, section-to-replica ratios, headroom, standing currents
.include cells/fres_nullator.spice
.include benches/fres_block.inc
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
xdut ra rb vcn vcp vcnb vcpb nw rpq rpm ibf en vdd 0 fres_block

* starting point for the many operating points below
.nodeset v(xdut.vcasn)=1.28 v(xdut.vcasp)={vdd-1.57} v(xdut.vbn)=0.91 v(xdut.xnull.vbt)={vdd-1.2}
.nodeset v(xdut.vgna)=0.98 v(xdut.vgnb)=0.98 v(xdut.xnull.ta)={vcm+0.65} v(xdut.xnull.tb)={vcm+0.65}
.nodeset v(xdut.xcore.ma)={vdd-0.89} v(xdut.xcore.mb)={vdd-0.89} v(xdut.xnull.da)={vdd-1.1} v(xdut.xnull.db)={vdd-1.1}
.nodeset v(xdut.xa)={vcm} v(xdut.xb)={vcm} v(ibf)={vdd-1} v(xdut.xnull.fa1)=0.45 v(xdut.xnull.fa2)=0.45 v(xdut.xnull.fb1)=0.45 v(xdut.xnull.fb2)=0.45

* r_x probes on both far nodes
ixa 0 xdut.xa dc 0 ac 0
ixb 0 xdut.xb dc 0 ac 0

.control

* worst figures over the common-mode sweep
set rerr = 0
set vcmlist = ( $&vcm 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45 )
set first = 1
set failed = 0

foreach vc $vcmlist
  * common mode and replica span
  let t = $vc + 0.05
  alter vrq dc = $&t
  let t = $vc - 0.05
  alter vrm dc = $&t
  alter vnw dc = $vc
  alter vra dc = $vc
  alter vrb dc = $vc
  alter vcnb dc = 0
  alter vcpb dc = $&vdd

  * bisection on VCN so that the replica holds 1/20 kOhm, near the last point once there is one
  let t = $&vsum
  if t > $&vdd
    let t = $&vdd
  end
  set top = "$&t"
  let t = $vc + 0.3
  set lo = "$&t"
  set hi = "$top"
  set steps = 12
  if $first = 0
    let t = $vcnx - 0.1
    set lo = "$&t"
    let t = $vcnx + 0.1
    if t < $top
      set hi = "$&t"
    end
    set steps = 8
  end
  alter vcn dc = $hi
  let t = $&vsum - $hi
  alter vcp dc = $&t
  op
  let g = -i(vrq) / 0.1
  if g < 5e-5
    set hi = "$top"
    set steps = 12
    alter vcn dc = $hi
    let t = $&vsum - $hi
    alter vcp dc = $&t
    destroy all
    op
    let g = -i(vrq) / 0.1
    if g < 5e-5
      echo "fres_core_dc: replica cannot reach 1/20 kOhm at vcm $vc"
      set failed = 1
    end
  end
  destroy all
  set step = 0
  while $step < $steps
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

  * gain 8 chord over +-100 mV, against the replica
  let t = $vc + 0.05
  alter vra dc = $&t
  let t = $vc - 0.05
  alter vrb dc = $&t
  op
  let ip = -i(vra)
  let gr = -i(vrq) / 0.1
  set ip8 = "$&ip"
  set grep = "$&gr"
  if abs(gr * 20k - 1) > 0.01
    echo "fres_core_dc: replica search missed 1/20 kOhm at vcm $vc"
    set failed = 1
  end
  destroy all
  let t = $vc - 0.05
  alter vra dc = $&t
  let t = $vc + 0.05
  alter vrb dc = $&t
  op
  let in = -i(vra)
  let r = ($ip8 - in) / 0.2 / (2 * $grep)
  let e = abs(r - 1) * 100
  if e > $rerr
    set rerr = "$&e"
  end
  set ratio8 = "$&r"
  destroy all

  if $first = 1
    set vcn0 = "$vcnx"
    set vcp0 = "$vcpx"
    set ratio8_0 = "$ratio8"

    * standing currents and supply, zero input, gain 8
    alter vra dc = $vc
    alter vrb dc = $vc
    op
    let ira = -i(vra) * 1e9
    let irb = -i(vrb) * 1e9
    let idd = -i(vdd) * 1e6
    let xoa = (v(xdut.xa) - v(rb)) * 1000
    let xob = (v(xdut.xb) - v(ra)) * 1000
    set xoa_mv = "$&xoa"
    set xob_mv = "$&xob"
    set ira_na = "$&ira"
    set irb_na = "$&irb"
    set idd_ua = "$&idd"
    destroy all

    * X error over the input range, both gains
    set xerr = 0
    foreach range 8 32
      if $range = 32
        alter vcnb dc = $vcnx
        alter vcpb dc = $vcpx
        set vdlist = ( -0.025 -0.01875 -0.0125 -0.00625 0 0.00625 0.0125 0.01875 0.025 )
      else
        set vdlist = ( -0.1 -0.075 -0.05 -0.025 0 0.025 0.05 0.075 0.1 )
      end
      foreach vd $vdlist
        let t = $vc + $vd / 2
        alter vra dc = $&t
        let t = $vc - $vd / 2
        alter vrb dc = $&t
        op
        let ea = abs(v(xdut.xa) - v(rb)) * 1000
        let eb = abs(v(xdut.xb) - v(ra)) * 1000
        if ea > $xerr
          set xerr = "$&ea"
        end
        if eb > $xerr
          set xerr = "$&eb"
        end
        destroy all
      end
    end

    * conductance at +-25 mV in both gains
    foreach range 8 32
      if $range = 32
        alter vcnb dc = $vcnx
        alter vcpb dc = $vcpx
      else
        alter vcnb dc = 0
        alter vcpb dc = $&vdd
      end
      let t = $vc + 0.0125
      alter vra dc = $&t
      let t = $vc - 0.0125
      alter vrb dc = $&t
      op
      let ip = -i(vra)
      set ipx = "$&ip"
      destroy all
      let t = $vc - 0.0125
      alter vra dc = $&t
      let t = $vc + 0.0125
      alter vrb dc = $&t
      op
      let gx = ($ipx + i(vra)) / 0.025
      set g$range = "$&gx"
      destroy all
    end

    * r_x from a 1 A AC current into each far node, both gains
    alter vra dc = $vc
    alter vrb dc = $vc
    alter ixa ac = 1
    alter ixb ac = 1
    set rx = 0
    foreach range 8 32
      if $range = 32
        alter vcnb dc = $vcnx
        alter vcpb dc = $vcpx
      else
        alter vcnb dc = 0
        alter vcpb dc = $&vdd
      end
      ac lin 1 1k 1k
      let za = mag(v(xdut.xa))
      let zb = mag(v(xdut.xb))
      if za > $rx
        set rx = "$&za"
      end
      if zb > $rx
        set rx = "$&zb"
      end
      destroy all
    end
    alter ixa ac = 0
    alter ixb ac = 0
    set first = 0
  end

  if $vc = 1.05
    * headroom with both terminals at 1.05 V
    alter vra dc = $vc
    alter vrb dc = $vc
    alter vcnb dc = 0
    alter vcpb dc = $&vdd
    op
    * The drawn core's devices are renumbered by extraction, so Vdsat is read on the matched
    * reference devices of fres_nullator, which carry the same 10 uA at the same gate voltage.
    let vn = abs(@n.xdut.xnull.xmn5.nsg13_hv_nmos[vdss])
    let vnc = abs(@n.xdut.xnull.xmn4.nsg13_hv_nmos[vdss])
    let vp = abs(@n.xdut.xnull.xmp4.nsg13_hv_pmos[vdss])
    let vpc = abs(@n.xdut.xnull.xmp5.nsg13_hv_pmos[vdss])
    let hn = vector(12)
    let hp = vector(12)

    * shunt, copy and sink with their cascodes
    let hn[0] = v(xdut.xcore.sa) - vn
    let hn[1] = v(xdut.xa) - v(xdut.xcore.sa) - vnc
    let hn[2] = v(xdut.xcore.ya) - vn
    let hn[3] = v(xdut.xcore.mb) - v(xdut.xcore.ya) - vnc
    let hn[4] = v(xdut.xcore.ua) - vn
    let hn[5] = v(ra) - v(xdut.xcore.ua) - vnc
    let hn[6] = v(xdut.xcore.sb) - vn
    let hn[7] = v(xdut.xb) - v(xdut.xcore.sb) - vnc
    let hn[8] = v(xdut.xcore.yb) - vn
    let hn[9] = v(xdut.xcore.ma) - v(xdut.xcore.yb) - vnc
    let hn[10] = v(xdut.xcore.ub) - vn
    let hn[11] = v(rb) - v(xdut.xcore.ub) - vnc

    * standing bias and both mirror devices with their cascodes
    let hp[0] = v(vdd) - v(xdut.xcore.ba) - vp
    let hp[1] = v(xdut.xcore.ba) - v(xdut.xa) - vpc
    let hp[2] = v(vdd) - v(xdut.xcore.ha1) - vp
    let hp[3] = v(xdut.xcore.ha1) - v(xdut.xcore.ma) - vpc
    let hp[4] = v(vdd) - v(xdut.xcore.ha2) - vp
    let hp[5] = v(xdut.xcore.ha2) - v(ra) - vpc
    let hp[6] = v(vdd) - v(xdut.xcore.bb) - vp
    let hp[7] = v(xdut.xcore.bb) - v(xdut.xb) - vpc
    let hp[8] = v(vdd) - v(xdut.xcore.hb1) - vp
    let hp[9] = v(xdut.xcore.hb1) - v(xdut.xcore.mb) - vpc
    let hp[10] = v(vdd) - v(xdut.xcore.hb2) - vp
    let hp[11] = v(xdut.xcore.hb2) - v(rb) - vpc
    print hn hp
    let h = vecmin(hn) * 1000
    if vecmin(hp) < vecmin(hn)
      let h = vecmin(hp) * 1000
    end
    set headroom = "$&h"
    destroy all
  end
end

if $failed = 0
  echo "xerr_mv = $xerr"
  echo "rx_ohm = $rx"
  let r = $ratio8_0
  echo "ratio8 = $&r"
  let r = $g32 / $g8 / (31 / 7)
  echo "ratio32_8 = $&r"
  echo "headroom_mv = $headroom"
  echo "rerr_vcm_pct = $rerr"
  echo "idd_ua = $idd_ua"
  echo "xoff_a_mv = $xoa_mv"
  echo "xoff_b_mv = $xob_mv"
  echo "ira_na = $ira_na"
  echo "irb_na = $irb_na"
  echo "vcn_v = $vcn0"
  echo "vcp_v = $vcp0"
end
.endc
.end
