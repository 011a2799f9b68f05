"""Loop stability on the real top level: Tian probes cut into a copy of cells/flovra.spice at run time."""
import os
import pathlib
import subprocess
import sys

import numpy as np

from flovra.measure import phase_margin, tian_loop_gain
from flovra.raw import read_raw, trace

TOP = pathlib.Path("cells/flovra.spice")
START = (pathlib.Path("benches/nodeset.inc"), pathlib.Path("benches/start.inc"))
DUT = "XDUT inp inn out vref en range vdd 0 flovra"
HARNESS = pathlib.Path("benches/harness.inc")
VCM_DEFAULT = 1.25

# loop, driving instance, port (from 0) whose net the probe cuts
PROBES = (
    ("a1", "XA1", 2),
    ("a2", "XA2", 2),
    ("a3", "XA3", 2),
    ("servo", "XSERVO", 2),
    ("null_a", "XNULL", 4),
    ("null_b", "XNULL", 5),
    ("rt", "XCTRL", 6),
)

# loops that close inside a block: loop, instance, its subcircuit, device, terminal (from 0) cut
INNER_PROBES = (
    ("nw", "XCTRL", "fres_ctrl", "XM123", 2),
    ("ref", "XCTRL", "fres_ctrl", "XM212", 2),
)

# runs: name, {loop: AC phase of its drive}; A1 and A2 are driven together, in antiphase for
# the differential mode, so their readings are referred to their own drive
RUNS = (
    ("dm", {"a1": 0, "a2": 180}),
    ("cm", {"a1": 0, "a2": 0}),
    ("a3", {"a3": 0}),
    ("servo", {"servo": 0}),
    ("null_a", {"null_a": 0}),
    ("null_b", {"null_b": 0}),
    ("rt", {"rt": 0}),
    ("nw", {"nw": 0}),
    ("ref", {"ref": 0}),
)

# the servo and RT loops again at full-scale input, where the RT pairs' gain falls; VSEQ carries
# half the differential input, +100 mV at gain 8 and +25 mV at gain 32
FULL_SCALE_RUNS = ("servo", "rt")
FULL_SCALE_SEQ = {0: 0.05, 1: 0.0125}

# each group of runs is a bench of its own, so that signoff runs them side by side; the locked
# rows read the amplifiers' and the servo's margins from the bench named loops
GROUPS = {
    "amplifiers": ("dm", "cm", "a3", "servo"),
    "nullators": ("null_a", "null_b"),
    "rt": ("rt",),
    "nw": ("nw", "ref"),
}

# the operating point: Newton from the DC start table (benches/start.inc), else gmin and source
# stepping and a 60 us transient with the supplies ramped over 20 us; every ac analysis finds it
# again, so the start counts once an analysis. A reset restores ngspice's optran flags.
OPTRAN = "optran 1 1 1 20n 60u 20u"


def probed_top(text):
    """The top level with each probed net split into a driver side NET_D and the load side NET,
    and the node name of each load side as the bench sees it."""
    lines = text.splitlines()
    probes = []
    for loop, instance, port in PROBES:
        for index, line in enumerate(lines):
            fields = line.split()
            if fields and fields[0].upper() == instance:
                net = fields[1 + port]
                fields[1 + port] = f"{net}_D"
                lines[index] = " ".join(fields)
                probes.append((loop, net))
                break
        else:
            raise SystemExit(f"instance {instance} not found in {TOP}")
    ports = next(line.split()[2:] for line in lines if line.lower().startswith(".subckt"))
    outer = dict(zip((port.upper() for port in ports), DUT.split()[1:-1]))
    probes = [(loop, net, outer.get(net.upper(), f"xdut.{net}")) for loop, net in probes]
    body = [f"VI_{loop} {net} {net}_D dc 0 ac 0\nII_{loop} 0 {net} dc 0 ac 0" for loop, net, _ in probes]
    text = "\n".join(lines)
    end = text.rindex(".ends")
    return text[:end] + "\n".join(body) + "\n" + text[end:], {loop: node for loop, _, node in probes}


def probed_netlist(text):
    """The netlist with each inner probe cut at one terminal of its device: the terminal moves to
    NET_G, the load side, and the probe sits between NET_G and NET; returns each load side's node
    and each probe's instance path."""
    lines = text.splitlines()
    nodes, paths = {}, {}
    for loop, instance, subcircuit, device, terminal in INNER_PROBES:
        start = next((index for index, line in enumerate(lines)
                      if line.lower().split()[:2] == [".subckt", subcircuit.lower()]), None)
        if start is None:
            raise SystemExit(f"subcircuit {subcircuit} not found in the netlist")
        end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
        for index in range(start, end):
            fields = lines[index].split()
            if fields and fields[0].upper() == device.upper():
                net = fields[terminal]
                fields[terminal] = f"{net}_G"
                lines[index] = " ".join(fields)
                break
        else:
            raise SystemExit(f"device {device} not found in {subcircuit}")
        lines.insert(end, f"VI_{loop} {net}_G {net} dc 0 ac 0\nII_{loop} 0 {net}_G dc 0 ac 0")
        nodes[loop] = f"xdut.{instance}.{net}_G".lower()
        paths[loop] = f"xdut.{instance}.".lower()
    return "\n".join(lines) + "\n", nodes, paths


def ac_runs(rng, run, drives, nets, paths):
    saves = " ".join(f"v({nets[loop]}) i(v.{paths[loop]}vi_{loop})".lower() for loop in drives)
    runs = []
    for kind in ("v", "i"):
        probe = "vi" if kind == "v" else "ii"
        source = {loop: f"{kind}.{paths[loop]}{probe}_{loop}" for loop in drives}
        on = "\n".join(f"alter @{source[loop]}[acmag]=1\nalter @{source[loop]}[acphase]={phase}"
                       for loop, phase in drives.items())
        off = "\n".join(f"alter @{source[loop]}[acmag]=0" for loop in drives)
        runs.append(f"{on}\nac dec 10 10 1g\nwrite loops_{rng}_{run}_{kind}.raw {saves}\n{off}")
    return runs


def group_runs(group):
    """The runs of one group, and those of its runs that are repeated at full-scale input."""
    if group not in GROUPS:
        raise SystemExit(f"unknown group {group}; the groups are {', '.join(GROUPS)}")
    return [(run, loops) for run, loops in RUNS if run in GROUPS[group]], \
        [run for run in FULL_SCALE_RUNS if run in GROUPS[group]]


def deck(header, netlist, top, nets, paths, vdd, vcm, temp, group):
    runs = []
    chosen, full_scale = group_runs(group)
    drives = dict(RUNS)
    for rng in (0, 1):
        runs.append(f"alterparam rng={rng}\nreset\n{OPTRAN}\nalter @vdp[acmag]=0")
        for run, loops in chosen:
            runs += ac_runs(rng, run, loops, nets, paths)
        if full_scale:
            runs.append(f"alter @vseq[dc]={FULL_SCALE_SEQ[rng]}\nop\nlet out_fs = v(out) - v(vref)\n"
                        f"echo \"out_fs_{rng} = $&out_fs\"")
            for run in full_scale:
                runs += ac_runs(rng, f"{run}_fs", drives[run], nets, paths)
            runs.append("alter @vseq[dc]=0")
    count = 2 * 2 * (len(chosen) + len(full_scale))
    control = "\n".join(runs)
    return f"""Flovra loop stability, Tian probes on the top level
.include {header}
.include {netlist}
.param vdd={vdd} vcm={vcm} rng=0 tc={temp}
* ngspice's sparse solver with up to 500 Newton iterations: with KLU, the sign-off options' solver,
* Newton, gmin and source stepping all failed on this probed netlist at tt_3v3_27 (doc/failures.md)
.options sparse itl1=500 itl2=500
{top}
{HARNESS.read_text()}
{START[0].read_text()}
{START[1].read_text()}
VEN en 0 {{vdd}}
VRANGE range 0 {{vdd*rng}}
VSEQ seq cm 0
{DUT}

.control
set num_threads=1
{control}
echo "loop_runs = {count}"
.endc
.end
"""


def loop_gain(folder, rng, run, loop, nets, paths, drive):
    node = f"v({nets[loop]})".lower()
    probe = f"i(v.{paths[loop]}vi_{loop})"
    volt = read_raw(folder / f"loops_{rng}_{run}_v.raw")
    curr = read_raw(folder / f"loops_{rng}_{run}_i.raw")
    loop_t = tian_loop_gain(drive * trace(volt, node), drive * trace(volt, probe),
                            drive * trace(curr, node), drive * trace(curr, probe))
    return np.real(trace(volt, "frequency")), loop_t


def report(name, value):
    if not np.isfinite(value):
        raise SystemExit(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def full_scale_output(log, rng, gain):
    """The output's operating point in the full-scale runs; it must sit at the nominal 0.8 V."""
    values = [line.split("=")[1] for line in log.splitlines() if line.startswith(f"out_fs_{rng} =")]
    if len(values) != 1:
        raise SystemExit(f"no operating point of the full-scale runs at gain {gain} in loops.log")
    out = float(values[0])
    nominal = 2 * gain * FULL_SCALE_SEQ[rng]
    if abs(out - nominal) > 0.05 * nominal:
        raise SystemExit(f"output at {out:.3f} V in the full-scale runs at gain {gain}, not {nominal:.2f} V")
    print(f"full-scale runs at gain {gain}: output {out:.4f} V")


def figures(folder, nets, paths, group):
    chosen, full_scale_runs = group_runs(group)
    full_scale = [(f"{run}_fs", drives) for run, drives in chosen if run in full_scale_runs]
    log = (folder / "loops.log").read_text()
    for rng, gain in ((0, 8), (1, 32)):
        if full_scale:
            full_scale_output(log, rng, gain)
        for run, drives in chosen + full_scale:
            for loop, phase in drives.items():
                drive = -1.0 if phase == 180 else 1.0
                freq, loop_t = loop_gain(folder, rng, run, loop, nets, paths, drive)
                crossover, margin = phase_margin(freq, loop_t)
                name = loop.split("_")[0]
                where = ", full-scale input" if run.endswith("_fs") else ""
                print(f"{loop} {run} at gain {gain}{where}: crossover {crossover / 1e6:.3g} MHz, "
                      f"margin {margin:.3g} deg")
                report(f"pm_{name}_deg", margin)
                if name in ("servo", "rt"):
                    report(f"fc_{name}_mhz", crossover / 1e6)
                if loop == "a1" and run == "cm":
                    # the common-mode loop runs at unity feedback, so T is A1's own gain on its load
                    report("a1_ol_db", 20 * np.log10(abs(loop_t[0])))


def main():
    if len(sys.argv) != 2:
        raise SystemExit(f"usage: python3 -m flovra.loops GROUP, GROUP one of {', '.join(GROUPS)}")
    group = sys.argv[1]
    group_runs(group)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not (folder.is_dir() and header and netlist and vdd and temp):
        raise SystemExit("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP must be set")
    vcm = os.environ.get("SIGNOFF_VCM", VCM_DEFAULT)
    top, nets = probed_top(TOP.read_text())
    paths = {loop: "xdut." for loop in nets}
    cut, inner, inner_paths = probed_netlist(pathlib.Path(netlist).read_text())
    (folder / "probed_netlist.spice").write_text(cut)
    nets.update(inner)
    paths.update(inner_paths)
    path = folder / "loops.sp"
    path.write_text(deck(header, folder / "probed_netlist.spice", top, nets, paths, vdd, vcm, temp, group))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "loops.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "loop_runs" not in result.stdout:
        raise SystemExit(f"ngspice failed on {path}, see loops.log")
    figures(folder, nets, paths, group)


if __name__ == "__main__":
    sys.exit(main())
