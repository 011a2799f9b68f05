Servo amplifier input offset, unity-gain follower
.param vdd=3.3 vcm=1.25
.param vbridge={vcm+0.05}

VDD vdd 0 {vdd}
VEN en 0 {vdd}
IBIAS ibias 0 10u
VQ q 0 {vbridge}
RS q inp 5k

XDUT inp out out ibias en en vdd 0 servo_amp
CL out 0 2p

.control
op
let vos_mv = (v(out) - v(inp))*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
