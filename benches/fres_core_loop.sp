* fres_core nullator loop gain and phase margin, both ranges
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
iibf2 ibf2 0 10u
xdut ra rb vcn vcp vcnb vcpb nw rpq rpm ibf en vdd 0 fres_block

* A second copy with both VGN nodes held at AC ground gives the impedance at X with the
* loop dead. Blackman's relation then gives the loop gain T = Zdead / Zlive - 1, since
* shorting X stops the loop.
xdead ra rb vcn vcp vcnb vcpb nw rpq2 rpm2 ibf2 en vdd 0 fres_block
vrq2 rpq2 0 {vcm+0.05}
vrm2 rpm2 0 {vcm-0.05}
cdeada xdead.vgna 0 1
cdeadb xdead.vgnb 0 1

ixa 0 xdut.xa dc 0 ac 1
ixb 0 xdut.xb dc 0 ac 1
ixa2 0 xdead.xa dc 0 ac 1
ixb2 0 xdead.xb dc 0 ac 1

.control
* replica at 1/20 kOhm
let t = vcm + 0.3
set lo = "$&t"
let t = vsum
if t > vdd
  let t = vdd
end
set hi = "$&t"
set failed = 0
alter vcn dc = $hi
let t = vsum - $hi
alter vcp dc = $&t
op
let g = -i(vrq) / 0.1
if g < 5e-5
  echo "fres_core_loop: replica cannot reach 1/20 kOhm"
  set failed = 1
end
destroy all
repeat 12
  let t = ($lo + $hi) / 2
  set mid = "$&t"
  alter vcn dc = $&t
  let t = vsum - $mid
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
let t = vsum - $vcnx
set vcpx = "$&t"
alter vcp dc = $&t

set pmworst = 180
foreach range 8 32
  if $range = 32
    alter vcnb dc = $vcnx
    alter vcpb dc = $vcpx
  end
  ac dec 40 100 1g
  foreach side a b
    let tl = v(xdead.x$side) / v(xdut.x$side) - 1
    let tm = mag(tl)
    let tp = 180 / pi * cph(tl)
    * first fall of |T| through 1, interpolated in log frequency
    let n = length(tm)
    set found = 0
    let k = 1
    while k < n
      if tm[k] < 1
        let w = log(tm[k-1]) / (log(tm[k-1]) - log(tm[k]))
        let fc = exp(log(real(frequency[k-1])) + w * (log(real(frequency[k])) - log(real(frequency[k-1]))))
        let pm = 180 + tp[k-1] + w * (tp[k] - tp[k-1])
        let t0 = tm[0]
        set pm$range$side = "$&pm"
        set fc$range$side = "$&fc"
        set t0$range$side = "$&t0"
        if pm < $pmworst
          set pmworst = "$&pm"
        end
        set found = 1
        break
      end
      let k = k + 1
    end
    if $found = 0
      echo "fres_core_loop: no crossover found, range $range side $side"
      set failed = 1
    end
  end
  destroy all
end

if $failed = 0
  let f = $fc8a / 1e6
  echo "fc8_mhz = $&f"
  echo "pm8_deg = $pm8a"
  let f = $fc32a / 1e6
  echo "fc32_mhz = $&f"
  echo "pm32_deg = $pm32a"
  echo "pm_deg = $pmworst"
  echo "t0_8 = $t08a"
  echo "t0_32 = $t032a"
end
.endc
.end
