"""Command bench `model`: block runs at one corner, the model's parameters from them, the model's
figures, and gain 32 of the whole amplifier on transistors beside the model's (model.gain32_err_pct)."""
import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from flovra import model
from flovra.measure import edge_time, settling_time
from flovra.raw import read_raw, trace

ROOT = pathlib.Path.cwd()
VCM_DEFAULT = 1.25
VREF = 1.2
BIAS_CURRENT = 10e-6
SOURCE_OHMS = 50.0
FULL_SCALE_V = 0.8
NOMINAL = {0: 8, 1: 32}

# 75 % of full scale, as the gain testbench reads it, and the full scale of each range
GAIN_VD = {0: 0.075, 1: 0.01875}
FULL_VD = {0: 0.1, 1: 0.025}
LIN_POINTS = 41
VCM_POINTS = (1.1, 1.2, 1.3, 1.4)
NONLIN_VCM = (1.1, 1.4)

# servo search: a coarse sweep of VC finds the balance, then each point sweeps close around it
VC_COARSE_STEP = 0.02
VC_FINE_SPAN = 0.05
VC_FINE_STEP = 0.005

# the wake-up row's band, 1 % of the output, is 1 mV on the 100 mV bridge
SERVO_BAND_V = 1e-3
WAKE_BAND = 0.01
FIRST_STAGE_SWING_V = 0.6

# mismatch samples of the op-amp and the floating resistor, fixed seeds
SAMPLES = 20

# duty-cycled read: the ADC samples for this long once the output has settled
READ_WINDOW_S = 1e-6
ENABLE_AT = 0.1e-6
DISABLE_AT = 8e-6
STOP_AT = 14e-6

PLANT = """VDD vdd 0 {vdd}
VEN en 0 {enable}
VRANGE range 0 0
BIBC ibc 0 i = v(en) > {vdd} / 2 ? {ibias} : 0
BIBF ibf 0 i = v(en) > {vdd} / 2 ? {ibias} : 0
VCMS cmref 0 {vcm}
VRA ra 0 dc {vcm} ac 1
BRB rb 0 v = 2 * v(cmref) - v(ra)
VMA ra rac 0
VMB rb rbc 0
HIRA ira 0 VMA 1
HIRB irb 0 VMB 1
VN3 n3 0 {vref}
* VC is let go in power-down, where the servo's pulls would otherwise fight the source. Enabled it
* is held through 1 kOhm, which turns on smoothly with EN: a step of 1 S at the EN edge stopped the
* transient at ss_3v0_105 (timestep too small on VC).
VVC vcs 0 dc {vc} ac 1
BVC vcs vc i = v(vcs, vc) * (1e-12 + 1e-3 * (0.5 + 0.5 * tanh((v(en) - {vdd} / 2) / (0.02 * {vdd}))))
XCORE rac rbc xa xb vcn vcp vcnb vcpb nw q pm vgna vgnb vcasn vcasp vbn ibf en enb vdd 0 fres_core
XNULL rac rbc xa xb vgna vgnb vcasn vcasp vbn ibf en enb vdd 0 fres_nullator
XCTRL vc ra rb p q rt pm range en ibc vcn vcp vcnb vcpb nw run n3 vdd 0 fres_ctrl
XRNET ra rb ra rb n3 n3 n3 n3 p rt pm 0 rnet
.nodeset v(run)={{vdd}} v(xctrl.run_b)=0 v(xctrl.bias_low)=0 v(xctrl.bias_up)={{vdd}}
.nodeset v(xctrl.settle)={{vdd}} v(xctrl.bias_wait)=0 v(xctrl.bias_ok)={{vdd}} v(xctrl.ramp)={{vdd}}
"""

OPAMP = """VDD vdd 0 {vdd}
VEN en 0 {enable}
IIB ibias 0 {ibias}
VCMS cm 0 dc {vcm} ac 1
RS cm inp {source}
XDUT inp fb out ibias en vdd 0 opamp
* the loop is closed at DC and open in AC
LFB out fb 1e9
CFB fb 0 1
RL out cm 16k
CL out 0 5p
"""

FOLLOWER = """VDD vdd 0 {vdd}
VEN en 0 {enable}
BIB ibias 0 i = v(en) > {vdd} / 2 ? {ibias} : 0
VCMS inp 0 dc {vcm} ac 1
XDUT inp out out ibias en vdd 0 opamp
RL out cm 16k
CL out 0 5p
"""

SERVO = """VDD vdd 0 {vdd}
VEN en 0 {enable}
BIB ibias 0 i = v(en) > {vdd} / 2 ? {ibias} : 0
VQ inp 0 {bridge}
* INN follows OUT less the balance level, so OUT settles at VC
EFB inn_s 0 out 0 1
VSHIFT inn_s inn {shift}
XDUT inp inn out ibias en {run} vdd 0 servo_amp
CL out 0 2p
"""

SERVO_AC = """VDD vdd 0 {vdd}
VEN en 0 {vdd}
IIB ibias 0 {ibias}
VQ inp 0 dc {bridge} ac 1
VSHIFT out_s fb {shift}
XDUT inp fb out ibias en en vdd 0 servo_amp
LFB out out_s 1e9
CFB fb 0 1
CL out 0 2p
"""

BIAS = """VDD vdd 0 {vdd}
VEN en 0 {enable}
VLOAD load 0 1.5
VI1 load ibn1 0
VI2 load ibn2 0
VI3 load ibn3 0
VI4 load ibn4 0
VIF load ibf 0
VIC load ibc 0
XBIAS en ibn1 ibn2 ibn3 ibn4 0 ibf ibc vdd 0 bias
"""

RNET = """VV1 v1 0 {v1}
VV2 v2 0 {v2}
VRA ra 0 dc {vcm} ac 1
VRB rb 0 {vcm}
VN3 n3 0 {vref}
VN4 n4 0 {vref}
VOUT out 0 {out}
VREFS vref 0 {vref}
VP p 0 {bridge_top}
VPM pm 0 {bridge_bottom}
XRNET v1 v2 ra rb n3 n4 out vref p rt pm 0 rnet
"""


class Corner:
    def __init__(self):
        self.folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        self.vdd = os.environ.get("SIGNOFF_VDD")
        if not (self.folder.is_dir() and self.header and self.netlist and self.vdd):
            raise SystemExit("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
        self.vdd = float(self.vdd)
        self.temp = float(os.environ.get("SIGNOFF_TEMP", 27))
        self.vcm = float(os.environ.get("SIGNOFF_VCM", VCM_DEFAULT))
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.process = os.environ.get("SIGNOFF_PROCESS", "")
        self.ibias = BIAS_CURRENT

    def values(self, **more):
        values = dict(vdd=self.vdd, vcm=self.vcm, vref=VREF, ibias=self.ibias, source=SOURCE_OHMS,
                      enable=self.vdd)
        values.update(more)
        return values

    def enable_pulse(self):
        return (f"pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 2e-9} {self.vdd} "
                f"{DISABLE_AT} {self.vdd} {DISABLE_AT + 2e-9} 0)")

    def mismatch_header(self, seed):
        """The corner's header with the kit's mismatch sections and one fixed seed."""
        text = pathlib.Path(self.header).read_text()
        text = re.sub(r"^(\.lib \S+ (mos|res|cap|hbt)_\w+?)(_mismatch)?$", r"\1_mismatch", text,
                      flags=re.MULTILINE | re.IGNORECASE)
        text = re.sub(r"seed=\d+", f"seed={seed}", text)
        path = self.folder / f"header_seed{seed}.spice"
        path.write_text(text)
        return path

    def run(self, name, body, control, expect=(), header=None):
        """Write NAME.sp from the header, the netlist, the circuit and its control lines, run
        ngspice and return its figures; a failed run or a missing figure stops the bench.
        The block runs use ngspice's sparse solver rather than the sign-off options' KLU: ngspice 45
        has no noise analysis with KLU, and with KLU the plant's coarse VC sweep at ss_3v0_m40 found
        no operating point (CI run of commit 65c33e1). The transistor gain run keeps KLU."""
        deck = (f"Flovra model block run {name}\n.include {header or self.header}\n.include {self.netlist}\n"
                f".param vdd={self.vdd} vcm={self.vcm} vd=0 rng=0\n.options gmin=1e-11 sparse\n{body}\n"
                f".control\nset num_threads=1\n{control}\necho \"{name}_done = 1\"\n.endc\n.end\n")
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        figures = echoed(result.stdout)
        if result.returncode != 0 or f"{name}_done" not in figures:
            raise SystemExit(f"ngspice failed on {path}, see {name}.log")
        missing = [figure for figure in expect if figure not in figures]
        if missing:
            raise SystemExit(f"{name}.log lacks {', '.join(missing)}")
        return figures

    def raw(self, name):
        return read_raw(self.folder / name)


def echoed(text):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# blocks

def bias_current(corner):
    """bias: one output's current at this corner, which every other block then takes as its own."""
    figures = corner.run("bias_dc", BIAS.format(**corner.values()), "op\nlet ibn = i(vi1)\necho \"ibn_a = $&ibn\"",
                         ("ibn_a",))
    return figures["ibn_a"]


def resistors(corner):
    """rnet: both Rf, the difference-stage Rd and Rref, each from its own current at the voltages it sees."""
    v2 = corner.vcm - 0.15
    body = RNET.format(**corner.values(v1=corner.vcm + 0.15, v2=v2, out=VREF + 0.3,
                                       bridge_top=corner.vcm + 0.05, bridge_bottom=corner.vcm - 0.05))
    control = f"""op
let rf1 = 0.15 / abs(i(vra))
let rf2 = 0.15 / abs(i(vrb))
let rd4 = 0.3 / abs(i(vout))
let rref = 0.1 / abs(i(vp))
echo "rf1_ohm = $&rf1"
echo "rf2_ohm = $&rf2"
echo "rd4_ohm = $&rd4"
echo "rref_ohm = $&rref"
alter vout dc = {VREF}
op
let rd3 = {abs(v2 - VREF)} / abs(i(vn4))
echo "rd3_ohm = $&rd3"
"""
    figures = corner.run("rnet", body, control, ("rf1_ohm", "rf2_ohm", "rd4_ohm", "rref_ohm", "rd3_ohm"))
    return {"rf1": figures["rf1_ohm"], "rf2": figures["rf2_ohm"], "r3": figures["rd3_ohm"], "r4": figures["rd4_ohm"],
            "rref": figures["rref_ohm"]}


def plant_deck_values(corner, vc, enable=None):
    values = corner.values(vc=vc)
    if enable:
        values["enable"] = enable
    return values


def common_modes(corner):
    return sorted(set(VCM_POINTS) | {corner.vcm})


def coarse_balance(corner):
    """VC where the bridge balances with no offset, in each range and at each common mode, from one
    sweep of VC each."""
    lines = []
    for rng in (0, 1):
        for vcm in common_modes(corner):
            lines.append(f"alter vrange dc = {rng * corner.vdd}\nalter vcms dc = {vcm}\nalter vra dc = {vcm}\n"
                         f"dc VVC 0.6 {corner.vdd - 0.1:.3f} {VC_COARSE_STEP}\n"
                         f"write plant_coarse_{rng}_{vcm}.raw v(vc) v(p) v(q)")
    corner.run("plant_coarse", PLANT.format(**plant_deck_values(corner, 1.8)), "\n".join(lines))
    balance = {}
    for rng in (0, 1):
        for vcm in common_modes(corner):
            plot = corner.raw(f"plant_coarse_{rng}_{vcm}.raw")
            bridge = trace(plot, "v(p)") - trace(plot, "v(q)")
            if not bridge.min() < 0 < bridge.max():
                raise SystemExit(f"the bridge does not cross zero over the VC sweep, range {rng}, vcm {vcm}")
            balance[rng, vcm] = model.servo_balance(trace(plot, "v(vc)"), bridge, 0.0)
    return balance


def plant_grids(corner):
    """(name, range, vcm, largest input, number of RA points) of every plant sweep: over full scale
    at both common-mode ends for the nonlinearity, and at 75 % of full scale and zero at each common
    mode for the gain. RA and RB move about vcm in opposite directions."""
    grids = []
    for rng in (0, 1):
        for vcm in NONLIN_VCM:
            grids.append((f"{rng}_full_{vcm}", rng, vcm, FULL_VD[rng], LIN_POINTS))
        for vcm in common_modes(corner):
            grids.append((f"{rng}_{vcm}", rng, vcm, GAIN_VD[rng], 3))
    return grids


def plant_sweeps(corner, balance):
    """Bridge and terminal current on a grid of VC close to the balance and differential input."""
    lines = []
    for name, rng, vcm, vd_max, count in plant_grids(corner):
        low, high = balance[rng, vcm] - VC_FINE_SPAN, balance[rng, vcm] + VC_FINE_SPAN
        ra_low, ra_high = vcm - vd_max / 2, vcm + vd_max / 2
        lines.append(f"alter vrange dc = {rng * corner.vdd}\nalter vcms dc = {vcm}\n"
                     f"dc VVC {low:.4f} {high:.4f} {VC_FINE_STEP} VRA {ra_low:.6f} {ra_high:.6f} "
                     f"{(ra_high - ra_low) / (count - 1):.7f}\n"
                     f"write plant_{name}.raw v(vc) v(ra) v(rb) v(p) v(q) i(vma) i(vmb) v(vcn) v(vcp)")
    corner.run("plant", PLANT.format(**plant_deck_values(corner, 1.8)), "\n".join(lines))
    sweeps = {}
    for name, rng, vcm, vd_max, count in plant_grids(corner):
        plot = corner.raw(f"plant_{name}.raw")
        columns = {key: trace(plot, key).reshape(count, -1) for key in
                   ("v(vc)", "v(ra)", "v(rb)", "v(p)", "v(q)", "i(vma)", "i(vmb)", "v(vcn)", "v(vcp)")}
        vc = columns["v(vc)"]
        centre = balance[rng, vcm]
        if not (vc.min() < centre - 0.9 * VC_FINE_SPAN and vc.max() > centre + 0.9 * VC_FINE_SPAN):
            raise SystemExit(f"plant sweep {name} did not run over its whole VC span")
        sweeps[name] = [{"vc": vc[row], "bridge": columns["v(p)"][row] - columns["v(q)"][row],
                         "current_a": columns["i(vma)"][row], "current_b": -columns["i(vmb)"][row], "vcn": columns["v(vcn)"][row],
                         "vcp": columns["v(vcp)"][row], "vd": columns["v(ra)"][row][0] - columns["v(rb)"][row][0]}
                        for row in range(count)]
    return sweeps


def balanced(sweep, vos_s):
    """VC at balance for one plant sweep; a balance outside the swept span stops the bench."""
    bridge = sweep["bridge"]
    if not bridge.min() < vos_s < bridge.max():
        raise SystemExit("the servo's balance lies outside a plant sweep")
    return model.servo_balance(sweep["vc"], bridge, vos_s)


def servo_block(corner, balance):
    """servo_amp: its offset with OUT held at each range's balance level, its open-loop answer, its
    supply current, and the level it holds VC at until RUN."""
    bridge = corner.vcm + 0.05
    offsets = {}
    for rng in (0, 1):
        body = SERVO.format(**corner.values(bridge=bridge, shift=balance[rng, corner.vcm] - bridge, run="en"))
        figures = corner.run(f"servo_{rng}", body, "op\nlet vos = v(inn) - v(inp)\necho \"vos_v = $&vos\"\n"
                             "let idd = -i(vdd)\necho \"idd_a = $&idd\"", ("vos_v",))
        offsets[rng] = figures["vos_v"]
    control = """op
let idd = -i(vdd)
echo "idd_a = $&idd"
ac dec 20 1 100meg
write servo_ac.raw v(out) v(inp) v(fb)
let gain = abs(v(out) / (v(inp) - v(fb)))
meas ac gbw when gain=1 fall=1
echo "gbw_hz = $&gbw"
"""
    body = SERVO_AC.format(**corner.values(bridge=bridge, shift=balance[1, corner.vcm] - bridge))
    figures = corner.run("servo_ac", body, control, ("gbw_hz", "idd_a"))

    # the level VC is held at until RUN
    body = SERVO.format(**corner.values(bridge=bridge, shift=balance[1, corner.vcm] - bridge, run="0"))
    preset = corner.run("servo_preset", body, "op\nlet vc = v(out)\necho \"preset_v = $&vc\"", ("preset_v",))
    plot = corner.raw("servo_ac.raw")
    gain = trace(plot, "v(out)") / (trace(plot, "v(inp)") - trace(plot, "v(fb)"))
    return {"vos": offsets, "gbw": figures["gbw_hz"], "idd": figures["idd_a"], "preset": preset["preset_v"],
            "freq": np.real(trace(plot, "frequency")), "gain": gain}


def plant_ac(corner, balances):
    """The plant's AC answer, V(P) - V(Q) against VC, at the balance of each range and common mode."""
    lines = []
    for (rng, vcm), vc in balances.items():
        lines.append(f"alter vrange dc = {rng * corner.vdd}\nalter vcms dc = {vcm}\nalter vra dc = {vcm}\n"
                     f"alter vvc dc = {vc:.5f}\nac dec 20 1 100meg\nwrite plant_ac_{rng}_{vcm}.raw v(p) v(q)")
    corner.run("plant_ac", PLANT.format(**plant_deck_values(corner, 1.8)), "\n".join(lines))
    answers = {}
    for rng, vcm in balances:
        plot = corner.raw(f"plant_ac_{rng}_{vcm}.raw")
        answers[rng, vcm] = (np.real(trace(plot, "frequency")), trace(plot, "v(p)") - trace(plot, "v(q)"))
    return answers


def opamp_block(corner):
    """opamp on the first stage's load: open-loop gain, unity-gain frequency and supply current."""
    control = """op
let idd = -i(vdd)
echo "idd_a = $&idd"
ac dec 20 1 1g
let gain = abs(v(out) / (v(inp) - v(fb)))
meas ac a0 find gain at=1
meas ac gbw when gain=1 fall=1
echo "a0 = $&a0"
echo "gbw_hz = $&gbw"
"""
    figures = corner.run("opamp_ac", OPAMP.format(**corner.values()), control, ("a0", "gbw_hz", "idd_a"))
    return {"a0": figures["a0"], "gbw": figures["gbw_hz"], "idd": figures["idd_a"]}


def transistor_gain32(corner):
    """The gain testbench on the whole amplifier at this corner, its gain-32 figure as a gain."""
    text = (ROOT / "benches/gain.sp").read_text()
    for include in ("cells/flovra.spice", "benches/harness.inc", "benches/nodeset.inc", "benches/start.inc"):
        text = text.replace(f".include {include}", f".include {ROOT / include}")
    title, rest = text.split("\n", 1)
    deck = f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{rest}"
    deck = deck.replace(".param vdd=3.3 vcm=1.25", f".param vdd={corner.vdd} vcm={corner.vcm}")
    path = corner.folder / "gain.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, capture_output=True, text=True)
    (corner.folder / "gain.log").write_text(result.stdout + result.stderr)
    figures = echoed(result.stdout)
    if result.returncode != 0 or "err32_pct" not in figures:
        raise SystemExit(f"ngspice failed on {path}, see gain.log")
    return 32.0 * (1.0 + figures["err32_pct"] / 100.0)


# start-up, supply current and charge, from each block's own enable and power-down

def supply_record(corner, name, body, saves=""):
    """A block through one enable pulse: supply current on and off, the charge drawn above them
    after each edge, and the record for the caller's own readings."""
    corner.run(name, body, f"tran 5n {STOP_AT}\nwrite {name}.raw i(vdd) v(en) {saves}")
    plot = corner.raw(f"{name}.raw")
    t, idd = trace(plot, "time"), -trace(plot, "i(vdd)")
    on = (t > DISABLE_AT - 1e-6) & (t < DISABLE_AT)
    off = t > STOP_AT - 2e-6
    i_active = float(np.mean(idd[on]))
    i_off = float(np.mean(idd[off]))
    rising = (t >= ENABLE_AT) & (t <= DISABLE_AT)
    falling = t >= DISABLE_AT
    return plot, {"i_active": i_active, "i_off": i_off,
                  "q_enable": float(np.trapezoid(idd[rising] - i_active, t[rising])),
                  "q_off": float(np.trapezoid(idd[falling] - i_off, t[falling]))}


def bias_wake(corner):
    """bias: time from enable to 90 % of an output's current, and its own supply record."""
    body = BIAS.format(**corner.values(enable=corner.enable_pulse()))
    plot, record = supply_record(corner, "bias_tran", body, "i(vi1)")
    t, out = trace(plot, "time"), trace(plot, "i(vi1)")
    final = np.mean(out[(t > DISABLE_AT - 1e-6) & (t < DISABLE_AT)])
    record["t_bias"] = edge_time(t, out / final, 0.9) - ENABLE_AT
    return record


def opamp_wake(corner):
    """opamp follower from enable: settling within 1 % of the first stage's swing."""
    body = FOLLOWER.format(**corner.values(enable=corner.enable_pulse()))
    plot, record = supply_record(corner, "opamp_tran", body, "v(out)")
    t, out = trace(plot, "time"), trace(plot, "v(out)")
    window = t <= DISABLE_AT
    record["t_amp"] = settling_time(t[window], out[window], ENABLE_AT, WAKE_BAND * FIRST_STAGE_SWING_V)
    return record


def servo_wake(corner, balance):
    body = SERVO.format(**corner.values(bridge=corner.vcm + 0.05, shift=balance[1, corner.vcm] - corner.vcm - 0.05,
                                        enable=corner.enable_pulse(), run="en"))
    return supply_record(corner, "servo_tran", body)[1]


def plant_wake(corner, vc_preset):
    """The resistor plant from enable with VC at the servo's preset, as it is until RUN: the time to
    RUN, and the plant's supply record."""
    body = PLANT.format(**plant_deck_values(corner, vc_preset, corner.enable_pulse()))
    plot, record = supply_record(corner, "plant_tran", body, "v(run)")
    record["t_run"] = edge_time(trace(plot, "time"), trace(plot, "v(run)"), corner.vdd / 2) - ENABLE_AT
    return record


# noise

def opamp_noise(corner):
    corner.run("opamp_noise", FOLLOWER.format(**corner.values()),
               "op\nnoise v(out) VCMS dec 10 100 10meg\nsetplot noise1\nwrite opamp_noise.raw inoise_spectrum")
    plot = corner.raw("opamp_noise.raw")
    return np.real(trace(plot, "frequency")), np.abs(trace(plot, "inoise_spectrum"))


def plant_noise(corner, vc_balance):
    """The floating resistor's noise referred to the difference RA - RB: RB mirrors RA about vcm,
    so the input source carries half the difference, and the output is I(RA) - I(RB)."""
    corner.run("plant_noise", PLANT.format(**plant_deck_values(corner, vc_balance)),
               "alter vrange dc = {}\nop\nnoise v(ira, irb) VRA dec 10 100 10meg\nsetplot noise1\n"
               "write plant_noise.raw inoise_spectrum".format(corner.vdd))
    plot = corner.raw("plant_noise.raw")
    return np.real(trace(plot, "frequency")), 2.0 * np.abs(trace(plot, "inoise_spectrum"))


# mismatch

def opamp_offsets(corner):
    offsets = []
    for seed in range(1, SAMPLES + 1):
        figures = corner.run(f"opamp_seed{seed}", FOLLOWER.format(**corner.values()),
                             "op\nlet vos = v(out) - v(inp)\necho \"vos_v = $&vos\"", ("vos_v",),
                             corner.mismatch_header(seed))
        offsets.append(figures["vos_v"])
    return np.array(offsets)


def plant_offsets(corner, vc_balance, conductance):
    """Input-referred offset of the floating resistor: half the difference of its terminal currents
    at zero input, over g."""
    offsets = []
    for seed in range(1, SAMPLES + 1):
        figures = corner.run(f"plant_seed{seed}", PLANT.format(**plant_deck_values(corner, vc_balance)),
                             f"alter vrange dc = {corner.vdd}\nop\nlet idiff = i(vma) - i(vmb)\n"
                             "echo \"idiff_a = $&idiff\"", ("idiff_a",), corner.mismatch_header(seed))
        offsets.append(-figures["idiff_a"] / (2.0 * conductance))
    return np.array(offsets)


# the model

def conductances(row, vos_s):
    """g_a = I(RA) / vd and g_b = -I(RB) / vd where the servo balances."""
    balanced(row, vos_s)
    return tuple(model.conductance_at_balance(row["vc"], row["bridge"], row[key], row["vd"], vos_s)
                 for key in ("current_a", "current_b"))


def output(row, vos_s, resistor, amp):
    return model.amplifier_gain(resistor["rf1"], resistor["rf2"], *conductances(row, vos_s), resistor["r3"],
                                resistor["r4"], amp["a0"]) * row["vd"]


def row_gain(rows, vd, vos_s, resistor, amp):
    """Model gain between -vd and +vd, the gain testbench's two points."""
    outputs = []
    for sign in (-1, 1):
        row = min(rows, key=lambda row: abs(row["vd"] - sign * vd))
        if abs(row["vd"] - sign * vd) > 1e-6:
            raise SystemExit(f"no plant point at {sign * vd} V")
        outputs.append(output(row, vos_s, resistor, amp))
    return (outputs[1] - outputs[0]) / (2.0 * vd)


def nonlinearity(rows, vos_s, resistor, amp, rng):
    """The cubic through the model's transfer over full scale, and its error against its best line."""
    vd, vout = [], []
    for row in rows:
        if abs(row["vd"]) < 1e-9:
            continue
        vd.append(row["vd"])
        vout.append(output(row, vos_s, resistor, amp))
    coefficients = model.cubic_fit(np.array(vd), np.array(vout))
    x = np.linspace(-FULL_VD[rng], FULL_VD[rng], LIN_POINTS)
    y = np.polynomial.polynomial.polyval(x, coefficients)
    line = np.polyfit(x, y, 1)
    curve = [[1e3 * xi, 100.0 * (yi - np.polyval(line, xi)) / FULL_SCALE_V] for xi, yi in zip(x, y)]
    return coefficients, model.cubic_nonlinearity_pct(coefficients, FULL_VD[rng], FULL_SCALE_V), curve


def zero_row(rows):
    return min(rows, key=lambda row: abs(row["vd"]))


def small_signal_conductance(rows, vos_s):
    """g from the inputs nearest zero on either side; the standing current cancels in their mean."""
    steps = sorted((row for row in rows if abs(row["vd"]) > 1e-9), key=lambda row: abs(row["vd"]))[:2]
    return float(np.mean([conductances(row, vos_s) for row in steps]))


def plant_gain(row, vc_balance):
    """k_p, the bridge's slope against VC at the balance."""
    return float(np.interp(vc_balance, row["vc"], np.gradient(row["bridge"], row["vc"])))


def main():
    corner = Corner()
    parameters, figures, curves, nonlin_vcm = {}, {}, {}, {}

    def parameter(name, value, unit, block, about):
        parameters[name] = {"value": float(value), "unit": unit, "block": block, "about": about}

    # blocks; the bias block's output current feeds the others, as it does in the amplifier
    corner.ibias = bias_current(corner)
    parameter("ibias_ua", 1e6 * corner.ibias, "uA", "bias", "output current of each bias branch")
    resistor = resistors(corner)
    balance = coarse_balance(corner)
    servo = servo_block(corner, balance)
    amp = opamp_block(corner)
    sweeps = plant_sweeps(corner, balance)
    parameter("rf1_ohm", resistor["rf1"], "Ohm", "rnet", "feedback resistor of A1")
    parameter("rf2_ohm", resistor["rf2"], "Ohm", "rnet", "feedback resistor of A2")
    parameter("rd3_ohm", resistor["r3"], "Ohm", "rnet", "difference-stage input resistor")
    parameter("rd4_ohm", resistor["r4"], "Ohm", "rnet", "difference-stage feedback resistor")
    parameter("rref_ohm", resistor["rref"], "Ohm", "rnet", "servo reference resistor")
    parameter("a0_db", 20 * np.log10(amp["a0"]), "dB", "opamp", "open-loop gain on 16 kOhm")
    parameter("gbw_amp_mhz", amp["gbw"] / 1e6, "MHz", "opamp", "unity-gain frequency")
    parameter("gbw_servo_mhz", servo["gbw"] / 1e6, "MHz", "servo_amp", "unity-gain frequency with 2 pF")
    for rng, gain in NOMINAL.items():
        parameter(f"vos_servo{gain}_mv", 1e3 * servo["vos"][rng], "mV", "servo_amp",
                  f"offset V(P) - V(Q) with OUT at the balance of gain {gain}")

    # gain at the corner's common mode, nonlinearity at both common-mode ends
    for rng, gain in NOMINAL.items():
        vos_s = servo["vos"][rng]
        rows = sweeps[f"{rng}_{corner.vcm}"]
        vc_balance = balanced(zero_row(rows), vos_s)
        parameter(f"vc{gain}_v", vc_balance, "V", "plant", f"VC at the servo's balance, gain {gain}")
        parameter(f"g{gain}_us", 1e6 * small_signal_conductance(rows, vos_s), "uS", "plant",
                  f"floating resistor conductance at 75 % of full scale, gain {gain}")
        parameter(f"k_plant{gain}", plant_gain(zero_row(rows), vc_balance), "V/V", "plant",
                  f"bridge slope against VC at the balance, gain {gain}")
        figures[f"gain{gain}"] = row_gain(rows, GAIN_VD[rng], vos_s, resistor, amp)
        figures[f"gain{gain}_err_pct"] = model.gain_error_pct(figures[f"gain{gain}"], gain)
        ends = []
        for vcm in NONLIN_VCM:
            coefficients, figure, curve = nonlinearity(sweeps[f"{rng}_full_{vcm}"], vos_s, resistor, amp, rng)
            ends.append((figure, vcm, curve))
            for order in (2, 3):
                parameter(f"cubic{gain}_c{order}_vcm{vcm}", coefficients[order], f"1/V^{order - 1}", "plant",
                          f"order-{order} coefficient of the output against input, gain {gain}, vcm {vcm} V")
            parameter(f"nonlin{gain}_vcm{vcm}_pct_fs", figure, "%FS", "plant",
                      f"nonlinearity of the cubic, gain {gain}, vcm {vcm} V")
        # the figure is the mean of the two ends, as the datasheet holds it against the rows' mean
        figures[f"nonlin{gain}_pct_fs"] = float(np.mean([figure for figure, _, _ in ends]))
        worst = max(ends, key=lambda end: end[0])
        curves[f"nonlin{gain}"] = worst[2]
        nonlin_vcm[str(gain)] = worst[1]
    curves["gain_vs_vcm"] = [
        [vcm] + [model.gain_error_pct(row_gain(sweeps[f"{rng}_{vcm}"], GAIN_VD[rng], servo["vos"][rng],
                                               resistor, amp), gain) for rng, gain in NOMINAL.items()]
        for vcm in VCM_POINTS]

    # offset, at gain 32
    g1 = model.first_stage_gain(resistor["rf1"], resistor["rf2"], *2 * [parameters["g32_us"]["value"] * 1e-6])
    sigma_amp = float(np.std(opamp_offsets(corner), ddof=1))
    sigma_core = float(np.std(plant_offsets(corner, parameters["vc32_v"]["value"],
                                            parameters["g32_us"]["value"] * 1e-6), ddof=1))
    parameter("sigma_opamp_mv", 1e3 * sigma_amp, "mV", "opamp", f"offset sigma over {SAMPLES} samples")
    parameter("sigma_core_mv", 1e3 * sigma_core, "mV", "plant",
              f"floating resistor offset sigma over {SAMPLES} samples, gain 32")
    figures["offset_sigma_mv"] = 1e3 * model.offset_sigma(sigma_amp, sigma_amp, sigma_core, sigma_amp, g1)

    # noise, at gain 32
    freq, e_amp = opamp_noise(corner)
    freq_core, e_core = plant_noise(corner, parameters["vc32_v"]["value"])
    if not np.allclose(freq, freq_core):
        raise SystemExit("the noise runs do not share their frequencies")
    density = model.input_noise(e_amp, e_core, resistor["rf1"], resistor["rf2"], resistor["r3"], resistor["r4"],
                                SOURCE_OHMS, g1, corner.temp)
    white, corner_hz = model.flicker_fit(freq, density)
    parameter("noise_white_nv", 1e9 * white, "nV/rtHz", "opamp, plant", "white input noise of the fit")
    parameter("noise_corner_khz", corner_hz / 1e3, "kHz", "opamp, plant", "1/f corner of the fit")
    figures["noise_100k_nv"] = 1e9 * float(np.interp(1e5, freq, density))
    curves["noise"] = [[float(f), 1e9 * float(d)] for f, d in zip(freq, density)]

    # wake-up and current
    bias = bias_wake(corner)
    opamp = opamp_wake(corner)
    servo_record = servo_wake(corner, balance)
    plant = plant_wake(corner, servo["preset"])
    parameter("t_bias_us", 1e6 * bias["t_bias"], "us", "bias", "enable to 90 % of an output current")
    parameter("t_run_us", 1e6 * plant["t_run"], "us", "plant", "enable to RUN in the start-up sequence")
    parameter("t_amp_us", 1e6 * opamp["t_amp"], "us", "opamp", "follower from enable to 1 % of 0.6 V")
    parameter("vc_preset_v", servo["preset"], "V", "servo_amp", "VC held until RUN")
    # the wake rows run at both common-mode ends, so the model does too and gives their mean
    balances = {(rng, vcm): balanced(zero_row(sweeps[f"{rng}_{vcm}"]), servo["vos"][rng])
                for rng in NOMINAL for vcm in NONLIN_VCM}
    answers = plant_ac(corner, balances)
    for rng, gain in NOMINAL.items():
        times = []
        for vcm in NONLIN_VCM:
            freq, k_p = answers[rng, vcm]
            if not np.allclose(freq, servo["freq"]):
                raise SystemExit("the servo amplifier's and the plant's AC runs do not share their frequencies")
            f_c = model.servo_crossover(freq, servo["gain"], k_p)
            k_dc = plant_gain(zero_row(sweeps[f"{rng}_{vcm}"]), balances[rng, vcm])
            t_servo = model.servo_settling(balances[rng, vcm] - servo["preset"], k_dc, f_c, SERVO_BAND_V)
            parameter(f"fc_servo{gain}_vcm{vcm}_mhz", f_c / 1e6, "MHz", "servo_amp, plant",
                      f"servo crossover, gain {gain}, vcm {vcm} V")
            parameter(f"t_servo{gain}_vcm{vcm}_us", 1e6 * t_servo, "us", "servo_amp, plant",
                      f"servo settling from its preset to 1 mV, gain {gain}, vcm {vcm} V")
            times.append(model.wake_time(bias["t_bias"], plant["t_run"], t_servo, opamp["t_amp"]))
        figures[f"wake{gain}_us"] = 1e6 * float(np.mean(times))
    blocks = {"bias": (bias, 1), "opamp": (opamp, 3), "servo_amp": (servo_record, 1), "plant": (plant, 1)}
    for key in ("i_active", "i_off", "q_enable", "q_off"):
        total = sum(count * record[key] for record, count in blocks.values())
        figures[key] = total
    for block, (record, count) in blocks.items():
        parameter(f"idd_{block}_ua", 1e6 * record["i_active"], "uA", block, f"active supply current, {count} in all")
    figures["idd_active_ma"] = 1e3 * figures.pop("i_active")
    figures["idd_powerdown_ua"] = 1e6 * figures.pop("i_off")
    figures["q_enable_nc"] = 1e9 * figures.pop("q_enable")
    figures["q_powerdown_nc"] = 1e9 * figures.pop("q_off")
    t_on = 1e-6 * figures["wake32_us"] + READ_WINDOW_S
    rates = np.logspace(0, np.log10(1.0 / t_on), 61)
    currents = model.average_current(rates, 1e-3 * figures["idd_active_ma"], 1e-6 * figures["idd_powerdown_ua"],
                                     1e-9 * figures["q_enable_nc"], 1e-9 * figures["q_powerdown_nc"], t_on)
    curves["current_vs_rate"] = [[float(r), 1e6 * float(i)] for r, i in zip(rates, currents)]

    # the transistors
    transistor = transistor_gain32(corner)
    error = model.gain_error_pct(figures["gain32"], transistor)

    for name, value in sorted(parameters.items()):
        print(f"parameter {name} = {value['value']:.6g} {value['unit']} ({value['block']}: {value['about']})")
    for name, value in figures.items():
        print(f"model {name}: {value:.6g}")
    print(f"transistor gain32: {transistor:.6g}")
    report = {"corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
              "vcm": corner.vcm, "parameters": parameters, "model": figures,
              "transistor": {"gain32": transistor}, "gain32_err_pct": error, "curves": curves,
              "nonlin_curve_vcm": nonlin_vcm}
    (corner.folder / "model.json").write_text(json.dumps(report, indent=1))
    if not np.isfinite(error):
        raise SystemExit("gain32_err_pct is not a number")
    print(f"gain32_err_pct = {error:.6g}")


if __name__ == "__main__":
    sys.exit(main())
