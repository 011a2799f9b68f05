Flovra worked example: gain 8 operating point at zero and +75 mV
.param vdd=3.3 vcm=1.25
.include cells/flovra.spice
.include benches/harness.inc
.include benches/nodeset.inc
.options method=gear reltol=1e-4
VEN en 0 {vdd}
VRANGE range 0 0

* zero input at sweep point 0, +75 mV at point 2
VSWEEP sweep 0 dc 0
BSEQ seq cm v=pwl(v(sweep), 0, 0, 2, 0.0375)
XDUT inp inn out vref en range vdd 0 flovra

.control
set num_threads=1

* Rf's last unit on each side carries the terminal current; Q's bridge source feeds the replica,
* P's the reference
save all @n.xdut.xrnet.xrf1_6.nr1[ibody] @n.xdut.xrnet.xrf2_6.nr1[ibody]
save @n.xdut.xrnet.xrref1_0.nr1[ibody] @n.xdut.xctrl.xm33.nsg13_hv_pmos[ids]
optran 1 1 1 20n 60u 20u
dc VSWEEP 0 2 1

let vd = v(inp) - v(inn)
let ira = -@n.xdut.xrnet.xrf1_6.nr1[ibody]
let irb = -@n.xdut.xrnet.xrf2_6.nr1[ibody]
let vt = v(xdut.ra) - v(xdut.rb)
let iq = abs(@n.xdut.xctrl.xm33.nsg13_hv_pmos[ids])
let ip = abs(@n.xdut.xrnet.xrref1_0.nr1[ibody])
let g_replica = iq / (v(xdut.q) - v(xdut.pm))
let r_ref = (v(xdut.p) - v(xdut.pm)) / ip

* per half; at zero input from the slope to +75 mV
let g_half = ira[2] / (2 * vt[2])
let g_half_slope = (ira[2] - ira[0]) / (2 * (vt[2] - vt[0]))

foreach k 0 2
  set tag = zero
  if $k = 2
    set tag = plus75
  end
  let x = vd[$k] * 1000
  echo "vd_{$tag}_mv = $&x"
  let x = v(xdut.ra)[$k]
  echo "ra_{$tag}_v = $&x"
  let x = v(xdut.rb)[$k]
  echo "rb_{$tag}_v = $&x"
  let x = (v(xdut.xa)[$k] - v(xdut.rb)[$k]) * 1e6
  echo "xa_err_{$tag}_uv = $&x"
  let x = (v(xdut.xb)[$k] - v(xdut.ra)[$k]) * 1e6
  echo "xb_err_{$tag}_uv = $&x"
  let x = ira[$k] * 1e6
  echo "ira_{$tag}_ua = $&x"
  let x = irb[$k] * 1e6
  echo "irb_{$tag}_ua = $&x"
  let x = v(xdut.vc)[$k]
  echo "vc_{$tag}_v = $&x"
  let x = v(xdut.vcn)[$k]
  echo "vcn_{$tag}_v = $&x"
  let x = v(xdut.vcp)[$k]
  echo "vcp_{$tag}_v = $&x"
  let x = v(xdut.vcnb)[$k]
  echo "vcnb_{$tag}_v = $&x"
  let x = v(xdut.vcpb)[$k]
  echo "vcpb_{$tag}_v = $&x"
  let x = v(xdut.nw)[$k]
  echo "nw_{$tag}_v = $&x"
  let x = v(xdut.p)[$k]
  echo "p_{$tag}_v = $&x"
  let x = v(xdut.q)[$k]
  echo "q_{$tag}_v = $&x"
  let x = v(xdut.rt)[$k]
  echo "rt_{$tag}_v = $&x"
  let x = v(xdut.pm)[$k]
  echo "pm_{$tag}_v = $&x"
  let x = (v(xdut.p)[$k] - v(xdut.q)[$k]) * 1000
  echo "pq_{$tag}_mv = $&x"
  let x = iq[$k] * 1e6
  echo "iq_{$tag}_ua = $&x"
  let x = g_replica[$k] * 1e6
  echo "g_replica_{$tag}_us = $&x"
  let x = r_ref[$k] / 1000
  echo "r_ref_{$tag}_kohm = $&x"
  let x = v(xdut.v1)[$k]
  echo "v1_{$tag}_v = $&x"
  let x = v(xdut.v2)[$k]
  echo "v2_{$tag}_v = $&x"
  let x = (v(inp)[$k] + v(inn)[$k]) / 2
  echo "cm_{$tag}_v = $&x"
  let x = v(out)[$k]
  echo "out_{$tag}_v = $&x"
  let x = v(vref)[$k]
  echo "vref_{$tag}_v = $&x"
end

let x = g_half * 1e6
echo "g_half_us = $&x"
let x = g_half_slope * 1e6
echo "g_half_slope_us = $&x"
let x = g_half / g_replica[2]
echo "half_over_replica = $&x"
let x = (v(out)[2] - v(vref)[2]) / vd[2]
echo "gain_point = $&x"
let x = (v(out)[2] - v(out)[0]) / (vd[2] - vd[0])
echo "gain_slope = $&x"
.endc
.end
