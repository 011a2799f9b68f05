Flovra start-up sequence and range change at +18.75 mV
.param vdd=3.3 vcm=1.25
.csparam vdd={vdd}
.include cells/flovra.spice
.include benches/harness.inc
.options method=gear reltol=1e-4

* enable at 0.5 us at gain 8, gain 32 from 8.5 us
VEN en 0 pwl(0 0 0.5u 0 0.502u {vdd})
VRANGE range 0 pwl(0 0 8.5u 0 8.502u {vdd})
VSEQ seq cm 0
XDUT inp inn out vref en range vdd 0 flovra

.control
set num_threads=1
alter VDP dc = 0.009375
save v(out) v(vref) v(xdut.xctrl.bias_low) v(xdut.xctrl.bias_ok) v(xdut.run)
save v(xdut.vc) v(xdut.vcn) v(xdut.vcp) v(xdut.vcnb) v(xdut.vcpb) v(xdut.nw) v(xdut.p) v(xdut.q)
tran 5n 16.5u

* sequence edges, from EN
let half = $&vdd / 2
set half = "$&half"
meas tran t_bias_low when v(xdut.xctrl.bias_low)=$half fall=1
meas tran t_bias_ok when v(xdut.xctrl.bias_ok)=$half rise=1
meas tran t_run when v(xdut.run)=$half rise=1
let x = (t_bias_low - 0.501e-6) * 1e6
echo "bias_low_us = $&x"
let x = (t_bias_ok - 0.501e-6) * 1e6
echo "bias_ok_us = $&x"
let x = (t_run - 0.501e-6) * 1e6
echo "run_us = $&x"

* levels held at RUN and settled in each range
meas tran vc_run find v(xdut.vc) at=t_run
meas tran vcn_run find v(xdut.vcn) at=t_run
meas tran vcp_run find v(xdut.vcp) at=t_run
echo "vc_run_v = $&vc_run"
echo "vcn_run_v = $&vcn_run"
echo "vcp_run_v = $&vcp_run"
foreach point 8.4 16.4
  meas tran vc_end find v(xdut.vc) at={$point}u
  meas tran vcn_end find v(xdut.vcn) at={$point}u
  meas tran vcp_end find v(xdut.vcp) at={$point}u
  meas tran vcnb_end find v(xdut.vcnb) at={$point}u
  meas tran vcpb_end find v(xdut.vcpb) at={$point}u
  meas tran nw_end find v(xdut.nw) at={$point}u
  meas tran out_end find v(out) at={$point}u
  meas tran vref_end find v(vref) at={$point}u
  echo "vc_at_{$point}us_v = $&vc_end"
  echo "vcn_at_{$point}us_v = $&vcn_end"
  echo "vcp_at_{$point}us_v = $&vcp_end"
  echo "vcnb_at_{$point}us_v = $&vcnb_end"
  echo "vcpb_at_{$point}us_v = $&vcpb_end"
  echo "nw_at_{$point}us_v = $&nw_end"
  echo "out_at_{$point}us_v = $&out_end"
  echo "vref_at_{$point}us_v = $&vref_end"
end

* time to within 1 % of each range's final output step
meas tran out8 find v(out) at=8.4u
meas tran out32 find v(out) at=16.4u
meas tran ref8 find v(vref) at=8.4u
let band = 0.01 * abs(out8 - ref8)
set band = "$&band"
let error8 = abs(v(out) - out8)
meas tran t_wake8 when error8=$band cross=last from=0.5u to=8.5u
let x = (t_wake8 - 0.501e-6) * 1e6
echo "wake8_us = $&x"
let band = 0.01 * abs(out32 - ref8)
set band = "$&band"
let error32 = abs(v(out) - out32)
meas tran t_range when error32=$band cross=last from=8.5u to=16.5u
let x = (t_range - 8.501e-6) * 1e6
echo "range_change_us = $&x"
meas tran nw_min min v(xdut.nw) from=8.5u to=16.5u
meas tran nw_max max v(xdut.nw) from=8.5u to=16.5u
echo "nw_min_after_range_v = $&nw_min"
echo "nw_max_after_range_v = $&nw_max"
.endc
.end
