"""Tests of scripts/stress.py, the stress post script.

The netlists are hand-written in tests/cases/stress/. The raw files are
written by the tests themselves (write_raw below, in ngspice's binary and
ascii formats) into pytest's temporary folder, with known waveforms; one is
made by ngspice itself from tests/cases/stress/ngspice/sim.sp.
"""

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "scripts", "stress.py")
CASES = os.path.join(HERE, "cases", "stress")


# HELPERS

def write_raw(path, time, waves, fmt="binary", flags="real", marker=None):
    """A raw file as ngspice's 'write' makes it: header, then the points,
    each point time followed by every variable (float64 little-endian in
    binary; index and tab-separated values in ascii)."""
    names = list(waves)
    time = np.asarray(time, dtype=float)
    cols = [time] + [np.broadcast_to(np.asarray(waves[n], dtype=float), time.shape)
                     for n in names]
    data = np.column_stack(cols)
    head = ["Title: * test deck", "Date: Thu Jan  1 00:00:00  2026",
            "Command: ngspice-45", "Plotname: Transient Analysis",
            f"Flags: {flags}", f"No. Variables: {len(names) + 1}",
            f"No. Points: {time.size}", "Variables:", "\t0\ttime\ttime"]
    head += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names, 1)]
    head.append(marker or ("Binary:" if fmt == "binary" else "Values:"))
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\n").encode())
        if fmt == "binary":
            f.write(data.astype("<f8").tobytes())
        else:
            for k, row in enumerate(data):
                f.write(f" {k}\t{row[0]:.15e}\n".encode())
                for v in row[1:]:
                    f.write(f"\t{v:.15e}\n".encode())
                f.write(b"\n")
    return path


def run(*args, cwd=ROOT):
    p = subprocess.run([sys.executable, SCRIPT, *args], cwd=cwd,
                       capture_output=True, text=True)
    return p


def figure(p, name):
    assert p.returncode == 0, p.stderr
    m = re.search(rf"^{name} = (\S+)$", p.stdout, re.M)
    assert m, p.stdout
    worst = re.search(r"^worst: (\w+) (\S+) terminals (\S+) at (\S+) s$", p.stdout, re.M)
    assert worst, p.stdout
    return float(m.group(1)), worst.group(2), worst.group(3), float(worst.group(4))


def fails(p, *words):
    assert p.returncode != 0, p.stdout
    assert "error" in p.stderr
    for w in words:
        assert w in p.stderr, p.stderr


def case(*parts):
    return os.path.join(CASES, *parts)


# KNOWN ANSWERS

@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_known_answer_drain_source(tmp_path, fmt):
    # d 5.0, s 1.5: 3.5 V exactly; d-b 3.4 and d-g 3.0 are smaller
    raw = write_raw(tmp_path / "k.raw", [0, 1e-9],
                    {"v(d)": 5.0, "v(g)": 2.0, "v(s)": 1.5, "v(b)": 1.6}, fmt)
    val, dev, pair, t = figure(run("--figure", "hv_max_v", "--netlist", case("known.sp"),
                                   "--raw", str(raw)), "hv_max_v")
    assert abs(val - 3.5) < 1e-6
    assert (dev, pair) == ("xm1", "d-s")


def test_known_answer_reversed_sign_names_higher_first(tmp_path):
    raw = write_raw(tmp_path / "k.raw", [0, 1e-9],
                    {"v(d)": 1.5, "v(g)": 2.0, "v(s)": 5.0, "v(b)": 1.6})
    val, dev, pair, t = figure(run("--figure", "hv_max_v", "--netlist", case("known.sp"),
                                   "--raw", str(raw)), "hv_max_v")
    assert abs(val - 3.5) < 1e-6 and pair == "s-d"


# fwd_max_v is signed: positive is forward bias, negative means every bulk
# junction stayed reverse biased by at least that much.
@pytest.mark.parametrize("nb, expect, pair", [(1.3, 0.3, "b-s"), (0.7, -0.3, "b-s")])
def test_fwd_sign_nmos(tmp_path, nb, expect, pair):
    # nmos: s 1.0, d 2.0, bulk 0.3 above or below the source; the pmos is
    # reverse biased by 1 V on both junctions
    raw = write_raw(tmp_path / "f.raw", [0, 1e-9],
                    {"nd": 2.0, "ng": 0.0, "ns": 1.0, "nb": nb,
                     "pd": 2.0, "pg": 0.0, "ps": 2.0, "pb": 3.0})
    val, dev, got_pair, t = figure(run("--figure", "fwd_max_v", "--netlist", case("fwd.sp"),
                                       "--raw", str(raw)), "fwd_max_v")
    assert abs(val - expect) < 1e-6
    assert (dev, got_pair) == ("xmn", pair)


def test_fwd_sign_pmos(tmp_path):
    # pmos well 0.3 V below its source: forward 0.3 (s-b); nmos reversed by 1 V
    raw = write_raw(tmp_path / "f.raw", [0, 1e-9],
                    {"nd": 2.0, "ng": 0.0, "ns": 1.0, "nb": 0.0,
                     "pd": 1.0, "pg": 0.0, "ps": 3.0, "pb": 2.7})
    val, dev, pair, t = figure(run("--figure", "fwd_max_v", "--netlist", case("fwd.sp"),
                                   "--raw", str(raw)), "fwd_max_v")
    assert abs(val - 0.3) < 1e-6
    assert (dev, pair) == ("xmp", "s-b")


@pytest.mark.parametrize("deck", ["order_ab.sp", "order_ba.sp"])
@pytest.mark.parametrize("high", ["xma", "xmb"])
@pytest.mark.parametrize("when", [1, 2])
def test_worst_in_both_orders(tmp_path, deck, high, when):
    # the high device has 3.4 V at time point `when` and 3.1 V at the other;
    # the low one has 3.1 V at both
    hi = [0.0, 3.1, 3.1]
    hi[when] = 3.4
    lo = [0.0, 3.1, 3.1]
    waves = {"v(da)": hi if high == "xma" else lo, "v(db)": lo if high == "xma" else hi}
    raw = write_raw(tmp_path / "o.raw", [0, 1e-9, 2e-9], waves)
    val, dev, pair, t = figure(run("--figure", "hv_max_v", "--netlist", case(deck),
                                   "--raw", str(raw)), "hv_max_v")
    assert abs(val - 3.4) < 1e-6
    assert dev == high and pair in ("d-g", "d-s", "d-b")
    assert abs(t - when * 1e-9) < 1e-15


def test_bulk_to_drain_only(tmp_path):
    # well 6.6, drain 2.5: 4.1 V; s 6.0 and g 5.0 keep every other pair smaller
    raw = write_raw(tmp_path / "b.raw", [0, 1e-9],
                    {"v(well)": 6.6, "v(d)": 2.5, "v(s)": 6.0, "v(g)": 5.0})
    val, dev, pair, t = figure(run("--figure", "hv_max_v", "--netlist", case("bulk.sp"),
                                   "--raw", str(raw)), "hv_max_v")
    assert abs(val - 4.1) < 1e-6
    assert (dev, pair) == ("xmp", "b-d")


def test_window_restricts_time(tmp_path):
    raw = write_raw(tmp_path / "w.raw", [0, 1e-9, 2e-9],
                    {"v(well)": [6.6, 3.0, 3.0], "v(d)": [2.5, 2.5, 2.0],
                     "v(s)": 3.0, "v(g)": 3.0})
    val, dev, pair, t = figure(run("--figure", "hv_max_v", "--netlist", case("bulk.sp"),
                                   "--raw", str(raw), "--window", "0.5e-9", "3e-9"),
                               "hv_max_v")
    assert abs(val - 1.0) < 1e-6 and abs(t - 2e-9) < 1e-15
    fails(run("--figure", "hv_max_v", "--netlist", case("bulk.sp"), "--raw", str(raw),
              "--window", "5e-9", "6e-9"), "window")
    fails(run("--figure", "hv_max_v", "--netlist", case("bulk.sp"), "--raw", str(raw),
              "--window", "2e-9", "1e-9"), "T0 <= T1")


@pytest.mark.parametrize("first, second, expect, when", [
    (("0", "0.5e-9"), ("1.5e-9", "3e-9"), 4.1, 0.0),
    (("1.5e-9", "3e-9"), ("0", "0.5e-9"), 4.1, 0.0),
    (("0.5e-9", "1.5e-9"), ("1.9e-9", "3e-9"), 1.0, 2e-9)])
def test_windows_make_a_union(tmp_path, first, second, expect, when):
    # well to drain 4.1 V at 0 ns, 0.5 V at 1 ns, 1.0 V at 2 ns
    raw = write_raw(tmp_path / "u.raw", [0, 1e-9, 2e-9],
                    {"v(well)": [6.6, 3.0, 3.0], "v(d)": [2.5, 2.5, 2.0],
                     "v(s)": 3.0, "v(g)": 3.0})
    val, dev, pair, t = figure(run("--figure", "hv_max_v", "--netlist", case("bulk.sp"),
                                   "--raw", str(raw), "--window", *first, "--window", *second),
                               "hv_max_v")
    assert abs(val - expect) < 1e-6 and abs(t - when) < 1e-15


# HIERARCHY

HIER_WAVES = {"v(top_p)": 1.0, "x2.x1.n": 4.0, "V(X2.MID)": 0.5, "v(vw)": 0.1}


def hier_args(raw):
    return ("--figure", "hv_max_v", "--netlist", case("hier", "top.sp"),
            "--raw", str(raw), "--path", case("pathdir"))


def test_hierarchy_nested_net_and_ports(tmp_path):
    # x2.x1.xm1: d = top_p (port a -> p -> top_p), g = x2.x1.n (inside the
    # nested instance), s = x2.mid (outer's own net), b = vw (port w -> w -> vw)
    raw = write_raw(tmp_path / "h.raw", [0, 1e-9], HIER_WAVES)
    val, dev, pair, t = figure(run(*hier_args(raw)), "hv_max_v")
    assert abs(val - 3.9) < 1e-6
    assert (dev, pair) == ("x2.x1.xm1", "g-b")


def test_hierarchy_port_not_named_inside(tmp_path):
    # if the drain were named x2.x1.a (the port) instead of top_p, the node
    # would be missing; with top_p at 5.0 the drain pair wins
    waves = dict(HIER_WAVES, **{"v(top_p)": 5.0})
    raw = write_raw(tmp_path / "h.raw", [0, 1e-9], waves)
    val, dev, pair, t = figure(run(*hier_args(raw)), "hv_max_v")
    assert abs(val - 4.9) < 1e-6 and (dev, pair) == ("x2.x1.xm1", "d-b")


@pytest.mark.parametrize("pattern, expect, dev, pair", [
    ("x2.xm2", 0.5, "x2.xm2", "d-g"),
    ("X2.X1.*", 3.9, "x2.x1.xm1", "g-b"),
    ("xlone", 0.1, "xlone", "d-g")])
def test_device_glob_restricts_devices(tmp_path, pattern, expect, dev, pair):
    # x2.xm2: d = x2.mid 0.5, g = s = 0, b = vw 0.1; xlone: d = vw 0.1, the rest at 0
    raw = write_raw(tmp_path / "h.raw", [0, 1e-9], HIER_WAVES)
    val, got_dev, got_pair, t = figure(run(*hier_args(raw), "--device", pattern), "hv_max_v")
    assert abs(val - expect) < 1e-6
    assert (got_dev, got_pair) == (dev, pair)


def test_device_glob_matches_nothing(tmp_path):
    raw = write_raw(tmp_path / "h.raw", [0, 1e-9], HIER_WAVES)
    fails(run(*hier_args(raw), "--device", "xnone*"), "--device", "no hv device")


def test_include_needs_path(tmp_path):
    raw = write_raw(tmp_path / "h.raw", [0, 1e-9], HIER_WAVES)
    p = run("--figure", "hv_max_v", "--netlist", case("hier", "top.sp"), "--raw", str(raw),
            "--path", str(tmp_path))
    fails(p, "lib_only.spice")


def test_signoff_defaults(tmp_path):
    # under the sign-off tool: $SIGNOFF_DIR/run.sp and $SIGNOFF_DIR/stress.raw
    shutil.copy(case("bulk.sp"), tmp_path / "run.sp")
    write_raw(tmp_path / "stress.raw", [0, 1e-9],
              {"v(well)": 6.6, "v(d)": 2.5, "v(s)": 6.0, "v(g)": 5.0})
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    p = subprocess.run([sys.executable, SCRIPT, "--figure", "hv_max_v,fwd_max_v"],
                       cwd=ROOT, capture_output=True, text=True, env=env)
    assert abs(figure(p, "hv_max_v")[0] - 4.1) < 1e-6
    assert abs(figure(p, "fwd_max_v")[0] - (-0.6)) < 1e-6   # s 6.0 - well 6.6
    assert "=" not in "".join(l for l in p.stdout.splitlines() if l.startswith("worst"))


# ANTIFUSES

AF_T = [0, 1e-9, 2e-9, 3e-9]


def af_waves(**over):
    w = {"sl0": 0.0, "sl1": 0.0, "vpp": 6.6, "wl0": 6.6, "wl1": 6.6,
         "xr0.f0": 0.5, "xr0.f1": 0.5, "xr1.f0": 0.5, "xr1.f1": 0.5,
         "xr0.xfil0.lat": 0.0, "xr0.xfil1.lat": 0.0,
         "xr1.xfil0.lat": 0.0, "xr1.xfil1.lat": 0.0}
    w.update({k.replace("_", "."): v for k, v in over.items()})
    return w


def test_unselected_oxide(tmp_path):
    # selected xr0.xb0 at 6.6 V oxide, unselected xr1.xb1 at 3.8 V
    raw = write_raw(tmp_path / "a.raw", AF_T,
                    af_waves(xr0_f0=6.6, xr1_f1=3.8, xr0_f1=1.0, xr1_f0=2.0))
    for sel in ("xr0.xb0", "XR0.XB0", "xr0.xb0*", "xr0.xb0.xaf"):
        val, dev, pair, t = figure(run("--figure", "unsel_ox_max_v", "--netlist",
                                       case("af", "top.sp"), "--raw", str(raw),
                                       "--selected", sel), "unsel_ox_max_v")
        assert abs(val - 3.8) < 1e-6, sel
        assert (dev, pair) == ("xr1.xb1.xaf", "g-d"), sel
    # with another bit selected, the 6.6 V one counts
    val, dev, pair, t = figure(run("--figure", "unsel_ox_max_v", "--netlist",
                                   case("af", "top.sp"), "--raw", str(raw),
                                   "--selected", "xr1.xb1"), "unsel_ox_max_v")
    assert abs(val - 6.6) < 1e-6 and dev == "xr0.xb0.xaf"


def test_selected_matches_nothing(tmp_path):
    raw = write_raw(tmp_path / "a.raw", AF_T, af_waves())
    fails(run("--figure", "unsel_ox_max_v", "--netlist", case("af", "top.sp"),
              "--raw", str(raw), "--selected", "xr0.xb9"), "matches no antifuse")
    # a prefix is matched on whole names: xr0.xb is not xr0.xb0
    fails(run("--figure", "unsel_ox_max_v", "--netlist", case("af", "top.sp"),
              "--raw", str(raw), "--selected", "xr0.xb"), "matches no antifuse")


def test_intact_oxide_until_latch(tmp_path):
    # xr0.xb0's filament latches at 2 ns; its oxide is 2.0 before, 5.0 after
    raw = write_raw(tmp_path / "i.raw", AF_T,
                    af_waves(xr0_f0=[2.0, 1.2, 5.0, 5.0],
                             xr0_xfil0_lat=[0.0, 0.2, 1.0, 1.0]))
    args = ("--figure", "intact_ox_max_v", "--netlist", case("af", "top.sp"),
            "--raw", str(raw))
    val, dev, pair, t = figure(run(*args), "intact_ox_max_v")
    assert abs(val - 2.0) < 1e-6 and dev == "xr0.xb0.xaf" and t == 0.0
    val, dev, pair, t = figure(run(*args, "--intact-all"), "intact_ox_max_v")
    assert abs(val - 5.0) < 1e-6 and abs(t - 2e-9) < 1e-15


def test_intact_needs_filament(tmp_path):
    raw = write_raw(tmp_path / "n.raw", AF_T,
                    {"f0": 1.0, "sl0": 0.0, "wl0": 3.3, "vpp": 3.3})
    args = ("--figure", "intact_ox_max_v", "--netlist", case("af", "nofil.sp"),
            "--raw", str(raw))
    fails(run(*args), "xb0.xaf", "no filament")
    val, dev, pair, t = figure(run(*args, "--intact-all"), "intact_ox_max_v")
    assert abs(val - 1.0) < 1e-6


def test_intact_missing_state_node(tmp_path):
    w = af_waves()
    del w["xr1.xfil1.lat"]
    raw = write_raw(tmp_path / "i.raw", AF_T, w)
    fails(run("--figure", "intact_ox_max_v", "--netlist", case("af", "top.sp"),
              "--raw", str(raw)), "xr1.xfil1.lat")


# INPUTS THAT MUST FAIL

def test_no_raw_file(tmp_path):
    fails(run("--figure", "hv_max_v", "--netlist", case("known.sp"),
              "--raw", str(tmp_path / "none.raw")), "none.raw")


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_raw_truncated(tmp_path, fmt):
    raw = write_raw(tmp_path / "t.raw", np.linspace(0, 1e-9, 50),
                    {"v(d)": 5.0, "v(g)": 2.0, "v(s)": 1.5, "v(b)": 1.6}, fmt)
    data = raw.read_bytes()
    raw.write_bytes(data[:len(data) - 100])
    fails(run("--figure", "hv_max_v", "--netlist", case("known.sp"), "--raw", str(raw)),
          "truncated")


def test_raw_trailing_garbage(tmp_path):
    raw = write_raw(tmp_path / "g.raw", [0, 1e-9],
                    {"v(d)": 5.0, "v(g)": 2.0, "v(s)": 1.5, "v(b)": 1.6})
    raw.write_bytes(raw.read_bytes() + b"\x00\x01garbage")
    fails(run("--figure", "hv_max_v", "--netlist", case("known.sp"), "--raw", str(raw)),
          "garbled")


@pytest.mark.parametrize("kw, words", [({"marker": "Packed:"}, "unknown data format"),
                                       ({"flags": "complex"}, "flags")])
def test_raw_unknown_format(tmp_path, kw, words):
    raw = write_raw(tmp_path / "u.raw", [0, 1e-9],
                    {"v(d)": 5.0, "v(g)": 2.0, "v(s)": 1.5, "v(b)": 1.6}, **kw)
    fails(run("--figure", "hv_max_v", "--netlist", case("known.sp"), "--raw", str(raw)),
          words)


def test_missing_include():
    fails(run("--figure", "hv_max_v", "--netlist", case("missing_include.sp"),
              "--raw", "unused.raw"), "no_such_cells.spice")


def test_needed_node_absent(tmp_path):
    waves = dict(HIER_WAVES)
    del waves["x2.x1.n"]
    raw = write_raw(tmp_path / "h.raw", [0, 1e-9], waves)
    fails(run(*hier_args(raw)), "x2.x1.n")


def test_unknown_subckt(tmp_path):
    raw = write_raw(tmp_path / "k.raw", [0, 1e-9],
                    {"v(d)": 5.0, "v(g)": 2.0, "v(s)": 1.5, "v(b)": 1.6})
    fails(run("--figure", "hv_max_v", "--netlist", case("unknown_subckt.sp"),
              "--raw", str(raw)), "mystery_cell")


def test_no_hv_device(tmp_path):
    raw = write_raw(tmp_path / "k.raw", [0, 1e-9], {"v(a)": 1.0})
    fails(run("--figure", "hv_max_v", "--netlist", case("pathdir", "lib_only.spice"),
              "--raw", str(raw)), "no sg13_hv")


# A REAL NGSPICE RAW FILE

def test_real_ngspice_raw(tmp_path):
    # fails, not skips, where ngspice is missing: the post script's format
    # must be checked against the simulator itself
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(case("ngspice", "sim.sp"), tmp_path / "sim.sp")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    p = subprocess.run([ngspice, "-b", "sim.sp"], cwd=tmp_path,
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    # the same node names as hier/top.sp: x2.x1.n peaks at 4.0 V at 1 ns
    val, dev, pair, t = figure(run(*hier_args(tmp_path / "sim.raw")), "hv_max_v")
    assert abs(val - 3.9) < 1e-6
    assert (dev, pair) == ("x2.x1.xm1", "g-b")
    assert abs(t - 1e-9) < 1e-13


def test_global_net_keeps_its_name(tmp_path):
    # xm1 inside x1: d = top (port), g = vg (.global, not x1.vg), s = x1.q
    raw = write_raw(tmp_path / "g.raw", [0, 1e-9], {"v(top)": 1.0, "v(vg)": 5.0, "v(x1.q)": 0.5})
    val, dev, pair, t = figure(run("--figure", "hv_max_v", "--netlist", case("global.sp"),
                                   "--raw", str(raw)), "hv_max_v")
    assert abs(val - 5.0) < 1e-6 and (dev, pair) == ("x1.xm1", "g-b")


def test_list_nodes():
    # the nodes a bench must write for the figures, hierarchical names
    p = run("--figure", "hv_max_v,intact_ox_max_v", "--netlist", case("af", "top.sp"),
            "--list-nodes")
    assert p.returncode == 0, p.stderr
    nodes = set(p.stdout.split())
    assert {"v(xr0.f0)", "v(sl0)", "v(vpp)", "v(wl1)", "v(xr1.xfil1.lat)"} <= nodes
    assert "v(0)" not in nodes and "v(in)" not in nodes


# BREAKDOWN SETTLING

BD_T = [0, 1e-9, 2e-9, 2.5e-9, 4e-9, 5e-9]


@pytest.mark.parametrize("inside, outside", [(0.5, 0.2), (0.2, 0.5)])
def test_breakdown_settle_splits_forward_bias(tmp_path, inside, outside):
    # xr0.xfil0 breaks at 2 ns; the pmos of xr0.xb0 (drain f0, well vpp) is
    # forward biased by `inside` at 2.5 ns and by `outside` at 5 ns
    raw = write_raw(tmp_path / "b.raw", BD_T,
                    af_waves(vpp=3.0, wl0=3.0, wl1=3.0,
                             xr0_f0=[1.0, 1.0, 1.0, 3.0 + inside, 1.0, 3.0 + outside],
                             xr0_xfil0_lat=[0.0, 0.0, 1.0, 1.0, 1.0, 1.0]))
    args = ("--figure", "fwd_max_v", "--netlist", case("af", "top.sp"), "--raw", str(raw))
    val, dev, pair, t = figure(run(*args, "--breakdown-settle", "1e-9"), "fwd_max_v")
    assert abs(val - outside) < 1e-6 and t == 5e-9
    assert (dev, pair) == ("xr0.xb0.xmp1", "d-b")
    p = run(*args, "--breakdown-settle", "1e-9")
    m = re.search(r"^fwd_bd_max_v = (\S+)$", p.stdout, re.M)
    assert m and abs(float(m.group(1)) - inside) < 1e-6
    val, dev, pair, t = figure(run(*args), "fwd_max_v")
    assert abs(val - max(inside, outside)) < 1e-6


def test_breakdown_settle_no_breakdown(tmp_path):
    raw = write_raw(tmp_path / "b.raw", BD_T,
                    af_waves(vpp=3.0, wl0=3.0, wl1=3.0,
                             xr0_f0=[1.0, 1.0, 1.0, 3.4, 1.0, 1.0]))
    p = run("--figure", "fwd_max_v", "--netlist", case("af", "top.sp"), "--raw", str(raw),
            "--breakdown-settle", "1e-9")
    val, dev, pair, t = figure(p, "fwd_max_v")
    assert abs(val - 0.4) < 1e-6 and "fwd_bd_max_v" not in p.stdout


def test_breakdown_settle_bad_input(tmp_path):
    raw = write_raw(tmp_path / "b.raw", BD_T, af_waves())
    args = ("--figure", "fwd_max_v", "--netlist", case("af", "top.sp"), "--raw", str(raw))
    fails(run(*args, "--breakdown-settle", "-1e-9"), "--breakdown-settle")
    fails(run(*args, "--breakdown-settle", "nan"), "--breakdown-settle")
    w = af_waves()
    del w["xr1.xfil1.lat"]
    raw = write_raw(tmp_path / "m.raw", BD_T, w)
    fails(run("--figure", "fwd_max_v", "--netlist", case("af", "top.sp"), "--raw", str(raw),
              "--breakdown-settle", "1e-9"), "xr1.xfil1.lat")
    fails(run("--figure", "fwd_max_v", "--netlist", case("fwd.sp"), "--raw", str(raw),
              "--breakdown-settle", "1e-9"), "af_filament")
