import numpy as np
import pytest

from flovra.measure import MeasureError, phase_margin, tian_loop_gain
from flovra.raw import read_raw, trace

from conftest import CASES


def test_tian_probe_on_known_loop(tmp_path):
    import subprocess
    deck = (CASES / "tian.cir").read_text()
    deck = deck.replace("$rawfile_v", str(tmp_path / "v.raw")).replace("$rawfile_i", str(tmp_path / "i.raw"))
    (tmp_path / "tian.cir").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "tian.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout
    volt, curr = read_raw(tmp_path / "v.raw"), read_raw(tmp_path / "i.raw")
    loop = tian_loop_gain(trace(volt, "v(x)"), trace(volt, "i(vi)"), trace(curr, "v(x)"), trace(curr, "i(vi)"))
    assert loop[0].real == pytest.approx(0.9009, rel=1e-3)
    # pole of 10 kOhm || 1.1 kOhm with 1 nF at 160 kHz
    f = np.real(trace(volt, "frequency"))
    k = np.argmin(abs(f - 1e6))
    expected = 0.9009 / (1 + 1j * f[k] / 160.4e3)
    assert abs(loop[k]) == pytest.approx(abs(expected), rel=0.02)


def two_pole(f, a0, p1, p2):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_of_two_pole_loop():
    f = np.logspace(1, 9, 801)
    # a0 p1 = 10 MHz, second pole at 10 MHz: unity near 7.86 MHz, margin 51.8 degrees
    fc, pm = phase_margin(f, two_pole(f, 1e5, 100.0, 10e6))
    assert fc == pytest.approx(7.86e6, rel=0.01)
    assert pm == pytest.approx(51.8, abs=0.3)


def test_margin_moves_the_right_way():
    f = np.logspace(1, 9, 801)
    _, near = phase_margin(f, two_pole(f, 1e5, 100.0, 5e6))
    _, far = phase_margin(f, two_pole(f, 1e5, 100.0, 20e6))
    assert near < far


def test_positive_feedback_fails():
    f = np.logspace(1, 9, 801)
    with pytest.raises(MeasureError):
        phase_margin(f, -two_pole(f, 1e5, 100.0, 10e6))


def test_loop_that_never_crosses_fails():
    f = np.logspace(1, 5, 100)
    with pytest.raises(MeasureError):
        phase_margin(f, two_pole(f, 1e5, 100.0, 10e6))


def test_probes_cut_each_loop_at_its_driver():
    from flovra.loops import PROBES, probed_top
    top, nodes = probed_top((CASES / "probe_top.spice").read_text())
    lines = top.splitlines()
    assert "XA1 INP RA V1_D IBN1 EN VDD VSS opamp" in lines
    assert "XNULL RA RB XA XB VGNA_D VGNB_D VCASN VCASP VBN IBF EN ENB VDD VSS fres_nullator" in lines
    assert "XCTRL VC RA RB P Q RT PM_D RANGE EN IBC VCN VCP VCNB VCPB NW VDD VSS fres_ctrl" in lines
    assert "VI_a3 OUT OUT_D dc 0 ac 0" in lines
    assert "II_rt 0 PM dc 0 ac 0" in lines
    # a port of the top is seen by the bench under its outer name, an inner net through xdut
    assert nodes["a3"] == "out"
    assert nodes["servo"] == "xdut.VC"
    assert len(nodes) == len(PROBES)
    assert top.rstrip().endswith(".ends flovra")


def test_probe_on_a_missing_instance_fails():
    from flovra.loops import probed_top
    text = (CASES / "probe_top.spice").read_text().replace("XCTRL", "XCONTROL")
    with pytest.raises(SystemExit, match="XCTRL"):
        probed_top(text)


def test_inner_probe_cuts_the_device_terminal():
    from flovra.loops import probed_netlist
    text, nodes, paths = probed_netlist((CASES / "probe_netlist.spice").read_text())
    lines = text.splitlines()
    assert "XM123 nw_set NW_G trim_tail trim_tail sg13_hv_pmos w=2u l=8u" in lines
    assert "XM121 trim_tail IBC VDD VDD sg13_hv_pmos w=3.2u l=8u" in lines
    # the probe stays inside the subcircuit, between the cut terminal and its old net
    assert lines.index("VI_nw NW_G NW dc 0 ac 0") < lines.index(".ends fres_ctrl")
    assert nodes["nw"] == "xdut.xctrl.nw_g"
    assert paths["nw"] == "xdut.xctrl."
    # the reference loop is cut at its pass device's gate
    assert "XM212 ref_d ref_y_G ref_x VSS sg13_hv_nmos w=4u l=1u" in lines
    assert nodes["ref"] == "xdut.xctrl.ref_y_g"


def test_inner_probe_on_a_missing_device_fails():
    from flovra.loops import probed_netlist
    text = (CASES / "probe_netlist.spice").read_text().replace("XM123", "XM124")
    with pytest.raises(SystemExit, match="XM123"):
        probed_netlist(text)


def full_scale_deck(monkeypatch, group):
    from flovra.loops import INNER_PROBES, PROBES, deck
    monkeypatch.chdir(CASES.parent.parent)
    nets = {probe[0]: f"n_{probe[0]}" for probe in PROBES + INNER_PROBES}
    return deck("header.spice", "netlist.spice", "", nets, {loop: "xdut." for loop in nets}, 3.3, 1.25, 27, group)


def test_full_scale_runs_follow_each_range(monkeypatch):
    from flovra.loops import FULL_SCALE_RUNS, GROUPS, RUNS
    decks = {group: full_scale_deck(monkeypatch, group) for group in GROUPS}
    # the groups together run what one deck ran before
    assert sum(text.count("ac dec") for text in decks.values()) == 2 * 2 * (len(RUNS) + len(FULL_SCALE_RUNS))
    assert 'echo "loop_runs = 20"' in decks["amplifiers"] and 'echo "loop_runs = 8"' in decks["rt"]
    for group, run in (("amplifiers", "servo"), ("rt", "rt")):
        text = decks[group]
        # +100 mV at gain 8 and +25 mV at gain 32, after the zero-input runs of the range
        gain8 = text.index("alter @vseq[dc]=0.05\n")
        assert text.index(f"write loops_0_{run}_i.raw") < gain8 < text.index(f"write loops_0_{run}_fs_v.raw")
        assert text.index(f"write loops_0_{run}_fs_i.raw") < text.index("alterparam rng=1")
        gain32 = text.index("alter @vseq[dc]=0.0125\n")
        assert text.index(f"write loops_1_{run}_i.raw") < gain32 < text.index(f"write loops_1_{run}_fs_i.raw")
        assert text.count("alter @vseq[dc]=0\n") == 2
    # groups without a full-scale run leave the input alone
    assert "@vseq" not in decks["nullators"] and "@vseq" not in decks["nw"]


def test_full_scale_output_is_checked(capsys):
    from flovra.loops import full_scale_output
    full_scale_output("out_fs_1 = 7.9950e-01\n", 1, 32)
    assert "0.7995 V" in capsys.readouterr().out
    with pytest.raises(SystemExit, match="not 0.80 V"):
        full_scale_output("out_fs_0 = 1.0e-03\n", 0, 8)
    with pytest.raises(SystemExit, match="no operating point"):
        full_scale_output("out_fs_0 = 0.8\n", 1, 32)


def test_groups_cover_every_run_once():
    from flovra.loops import GROUPS, RUNS
    named = [run for runs in GROUPS.values() for run in runs]
    assert sorted(named) == sorted(run for run, _ in RUNS)


def test_group_deck_holds_its_own_runs_and_the_start(tmp_path):
    from flovra.loops import deck, probed_top
    top, nets = probed_top((CASES / "probe_top.spice").read_text())
    paths = {loop: "xdut." for loop in nets}
    nets["nw"], paths["nw"] = "xdut.xctrl.nw_g", "xdut.xctrl."
    text = deck("header.spice", "netlist.spice", top, nets, paths, "3.0", "1.25", "-40", "rt")
    assert "loops_0_rt_v.raw" in text and "loops_1_rt_fs_i.raw" in text
    assert "loops_0_dm_v.raw" not in text and "loops_0_servo_v.raw" not in text
    # two ranges, the rt run and its full-scale repeat, each a voltage and a current drive
    assert 'echo "loop_runs = 8"' in text
    assert "tc=-40" in text and ".nodeset" in text
    # every reset restores ngspice's operating-point defaults, so the start follows each one
    assert text.count("reset\noptran 1 1 1 20n 60u 20u") == 2


def test_unknown_group_fails():
    from flovra.loops import group_runs
    with pytest.raises(SystemExit, match="unknown group"):
        group_runs("servo_only")
