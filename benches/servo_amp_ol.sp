Servo amplifier loop gain at unity feedback, Tian probe
.param vdd=3.3 vcm=1.25
.param vbridge={vcm+0.05}
.options method=gear reltol=1e-4

VDD vdd 0 {vdd}
VEN en 0 {vdd}
IBIAS ibias 0 10u
VCM cm 0 {vbridge}
RS cm inp 50

* loop broken between out and fb
XDUT inp fb out ibias en en vdd 0 servo_amp
VINJ fb out dc 0 ac 0
IINJ 0 out dc 0 ac 0

* VC gate load
CL out 0 2p

.control
op
let idd_ua = -i(vdd)*1e6
echo "idd_ua = $&idd_ua"

alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 1 1g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 1g
let tv = -ac1.v(out)/ac1.v(fb)
let ib = -i(vinj)
let ti = (1 - ib)/ib
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac a0 find tdb at=1
meas ac fu when tdb=0
meas ac phu find tph when tdb=0
let gbw = fu/1e6
let pm = 180 + phu
echo "a0_db = $&a0"
echo "gbw_mhz = $&gbw"
echo "pm_deg = $&pm"

.endc
.end
