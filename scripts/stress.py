#!/usr/bin/env python3
import argparse
import fnmatch
import os
import re
import sys

import numpy as np


HV_DEVICES = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
ANTIFUSE_DEVICE = "sg13_lv_nmos"
FILAMENT_CELL = "af_filament"     # ports F SL, latched state node 'lat'
FILAMENT_STATE = "lat"
INTACT_BELOW = 0.5                # lat < 0.5: intact
MOS_TERMINALS = ("d", "g", "s", "b")
HV_PAIRS = [(0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3)]
OXIDE_PAIRS = [(1, 0), (1, 2), (1, 3)]           # gate against d, s, b

# Subcircuits the kit defines in its .lib files (which are not parsed).
KIT_SUBCKTS = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
    "dpantenna", "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2",
    "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t",
    "ntap1", "pnpmpa", "ptap1", "rhigh", "rparasitic", "rppd", "rsil",
    "schottky_nbl1", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
    "sg13_lv_nmos", "sg13_lv_pmos",
}
KIT_PORTS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
             "sg13_lv_nmos": 4, "sg13_lv_pmos": 4}

# Dot lines that do not change the circuit's connectivity.
IGNORED_DOTS = {
    ".param", ".params", ".option", ".options", ".opt", ".temp", ".tran",
    ".op", ".dc", ".ac", ".noise", ".pz", ".sens", ".tf", ".disto", ".four",
    ".meas", ".measure", ".ic", ".nodeset", ".save", ".print", ".plot",
    ".probe", ".model", ".func", ".csparam", ".title", ".width", ".endl",
    ".spiceinit", ".data", ".enddata",
}
ELEMENT_LETTERS = set("abcdefghijklmnopqrstuvwyz")   # 'x' is handled apart


class StressError(Exception):
    pass


# NETLIST

def strip_comment(line):
    """Drop a trailing ';' comment or a '$ ' comment (ngspice's)."""
    cut = line.find(";")
    if cut >= 0:
        line = line[:cut]
    m = re.search(r"(^|\s)\$(\s|$)", line)
    if m:
        line = line[:m.start()]
    return line.rstrip()


def resolve_include(name, including_dir, deck_dir, search_dirs, where):
    name = os.path.expandvars(name.strip().strip("'\""))
    if os.path.isabs(name):
        candidates = [name]
    else:
        candidates = []
        for d in [including_dir, deck_dir] + list(search_dirs):
            c = os.path.join(os.path.abspath(d), name)
            if c not in candidates:
                candidates.append(c)
    for c in candidates:
        if os.path.isfile(c):
            return os.path.abspath(c)
    raise StressError(f"{where}: include file '{name}' not found "
                      f"(looked in: {', '.join(candidates)})")


def read_lines(path, deck_dir, search_dirs, is_top, stack=()):
    """Logical lines of a file and of every file it includes, in order:
    comments dropped, '+' continuations joined, .control blocks skipped,
    .lib lines skipped. Each item is (text, 'file:line')."""
    path = os.path.abspath(path)
    if path in stack:
        raise StressError(f"{path}: includes itself")
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            raw = f.read().splitlines()
    except OSError as e:
        raise StressError(f"cannot read netlist {path}: {e.strerror}")
    joined = []                      # [text, 'file:line']
    for i, line in enumerate(raw, 1):
        if is_top and i == 1:
            continue                 # the title line
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not joined:
                raise StressError(f"{path}:{i}: continuation line with nothing before it")
            joined[-1][0] += " " + strip_comment(s[1:])
            continue
        joined.append([strip_comment(s), f"{path}:{i}"])
    out = []
    in_control = False
    for text, where in joined:
        low = text.lower()
        word = low.split()[0] if low.split() else ""
        if in_control:
            if word == ".endc":
                in_control = False
            continue
        if word == ".control":
            in_control = True
            continue
        if not word:
            continue
        if word == ".end":
            if is_top:
                break
            continue
        if word == ".lib":
            continue                 # kit models are not parsed
        if word in (".include", ".inc"):
            rest = text.split(None, 1)
            if len(rest) < 2:
                raise StressError(f"{where}: include with no file name")
            inc = resolve_include(rest[1], os.path.dirname(path), deck_dir,
                                  search_dirs, where)
            out += read_lines(inc, deck_dir, search_dirs, False, stack + (path,))
            continue
        out.append((low, where))
    if in_control:
        raise StressError(f"{path}: .control without .endc")
    return out


def tokens(text):
    """Split a lowercased line into tokens, keeping {...} and '...' whole and
    joining 'a = b' into 'a=b'."""
    toks = re.findall(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s=]+|=", text)
    out = []
    i = 0
    while i < len(toks):
        t = toks[i]
        if t == "=" and out and i + 1 < len(toks):
            out[-1] = out[-1] + "=" + toks[i + 1]
            i += 2
            continue
        if t == "=":
            raise StressError(f"stray '=' in: {text}")
        out.append(t)
        i += 1
    return out


def split_instance(toks, where):
    """An X line: name, nets, subcircuit name (parameters dropped)."""
    body = [t for t in toks[1:] if t != "params:"]
    head = []
    for t in body:
        if "=" in t:
            break
        head.append(t)
    if len(head) < 1:
        raise StressError(f"{where}: instance {toks[0]} names no subcircuit")
    return toks[0], head[:-1], head[-1]


def parse_netlist(deck, search_dirs):
    """Subcircuit definitions, top-level instances and .global nets."""
    if not os.path.isfile(deck):
        raise StressError(f"netlist {deck} not found")
    deck_dir = os.path.dirname(os.path.abspath(deck))
    lines = read_lines(deck, deck_dir, search_dirs, True)
    subckts = {}                     # name -> (ports, [(inst, nets, sub, where)])
    top = []
    globals_ = {"0"}
    current = None                   # (name, ports, body)
    for text, where in lines:
        toks = tokens(text)
        word = toks[0]
        if word == ".subckt":
            if current is not None:
                raise StressError(f"{where}: nested .subckt inside {current[0]}")
            if len(toks) < 2:
                raise StressError(f"{where}: .subckt with no name")
            ports = []
            for t in toks[2:]:
                if t == "params:" or "=" in t:
                    break
                ports.append(t)
            current = (toks[1], ports, [])
            continue
        if word == ".ends":
            if current is None:
                raise StressError(f"{where}: .ends with no .subckt")
            if current[0] in subckts:
                raise StressError(f"{where}: subcircuit {current[0]} defined twice")
            subckts[current[0]] = (current[1], current[2])
            current = None
            continue
        if word == ".global":
            globals_.update(toks[1:])
            continue
        if word.startswith("."):
            if word in IGNORED_DOTS:
                continue
            raise StressError(f"{where}: cannot handle the line '{text}'")
        if word[0] == "x":
            inst = split_instance(toks, where) + (where,)
            (current[2] if current else top).append(inst)
            continue
        if word[0] in ELEMENT_LETTERS:
            continue                 # a primitive element: no subcircuit below it
        raise StressError(f"{where}: cannot parse the line '{text}'")
    if current is not None:
        raise StressError(f".subckt {current[0]} has no .ends")
    return subckts, top, globals_


def flatten(subckts, top, globals_, antifuse_cell):
    """Walk the hierarchy from the top. Returns hv devices, antifuses and
    filaments, each with its path and the hierarchical names of its nets."""
    hv, antifuses, filaments = [], [], []

    def walk(instances, prefix, netmap, cell, depth):
        if depth > 50:
            raise StressError(f"hierarchy deeper than 50 levels at {prefix}")

        def node(n):
            if n in globals_:
                return n
            if n in netmap:
                return netmap[n]
            return prefix + n
        for name, nets, sub, where in instances:
            path = prefix + name
            hnets = [node(n) for n in nets]
            if sub in KIT_PORTS and len(nets) != KIT_PORTS[sub]:
                raise StressError(f"{where}: {name} has {len(nets)} nets, "
                                  f"{sub} has {KIT_PORTS[sub]} terminals")
            if sub in HV_DEVICES:
                hv.append((path, HV_DEVICES[sub], hnets))
            elif sub == ANTIFUSE_DEVICE and cell == antifuse_cell:
                antifuses.append((path, prefix[:-1], hnets))
            if sub == FILAMENT_CELL:
                if len(nets) < 2:
                    raise StressError(f"{where}: filament {name} needs F and SL")
                filaments.append((path, hnets[0], hnets[1]))
            if sub in subckts:
                ports, body = subckts[sub]
                if len(ports) != len(nets):
                    raise StressError(f"{where}: {name} connects {len(nets)} nets, "
                                      f"{sub} has {len(ports)} ports")
                walk(body, path + ".", dict(zip(ports, hnets)), sub, depth + 1)
            elif sub not in KIT_SUBCKTS:
                raise StressError(f"{where}: instance {name} of unknown subcircuit {sub}")

    walk(top, "", {}, None, 0)
    return hv, antifuses, filaments


# RAW FILE

RAW_KEYS = {"title", "date", "command", "plotname", "flags", "no. variables",
            "no. points", "dimensions", "option", "offset"}


def raw_node_name(name):
    """'v(x1.n)' and 'x1.n' are the same node; None for a non-voltage."""
    n = name.strip().lower()
    m = re.fullmatch(r"v\((.*)\)", n)
    if m:
        return m.group(1)
    if "(" in n or "#" in n:
        return None
    return n


def read_plot(buf, pos, path):
    """One plot starting at byte pos. Returns (header, names, data, next pos),
    data shaped (points, variables)."""
    head = {}
    names = []
    while True:
        end = buf.find(b"\n", pos)
        if end < 0:
            raise StressError(f"raw file {path}: header ends without data")
        line = buf[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        if not line.strip():
            continue
        key, sep, val = line.partition(":")
        k = key.strip().lower()
        if k == "variables":
            break
        if not sep or k not in RAW_KEYS:
            raise StressError(f"raw file {path}: unknown header line '{line}'")
        head[k] = val.strip()
    try:
        nvar = int(head["no. variables"])
        npt = int(head["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"raw file {path}: no valid 'No. Variables'/'No. Points'")
    flags = head.get("flags", "").lower().split()
    if "complex" in flags or "real" not in flags:
        raise StressError(f"raw file {path}: flags '{head.get('flags', '')}' "
                          f"(only real data is read)")
    for i in range(nvar):
        end = buf.find(b"\n", pos)
        if end < 0:
            raise StressError(f"raw file {path}: variable list cut short")
        f = buf[pos:end].decode("latin-1").split()
        pos = end + 1
        if len(f) < 3 or f[0] != str(i):
            raise StressError(f"raw file {path}: bad variable line {i}: {' '.join(f)}")
        names.append(f[1])
    end = buf.find(b"\n", pos)
    if end < 0:
        raise StressError(f"raw file {path}: no data section")
    marker = buf[pos:end].decode("latin-1").strip().lower()
    pos = end + 1
    if marker == "binary:":
        nbytes = nvar * npt * 8
        if len(buf) - pos < nbytes:
            raise StressError(f"raw file {path}: truncated ({len(buf) - pos} of "
                              f"{nbytes} data bytes)")
        data = np.frombuffer(buf, dtype="<f8", count=nvar * npt, offset=pos)
        pos += nbytes
    elif marker == "values:":
        nxt = buf.find(b"\nTitle:", pos)
        stop = len(buf) if nxt < 0 else nxt + 1
        toks = buf[pos:stop].split()
        if len(toks) != npt * (nvar + 1):
            raise StressError(f"raw file {path}: {len(toks)} values, expected "
                              f"{npt * (nvar + 1)} (truncated or garbled)")
        try:
            arr = np.array(toks, dtype=np.float64).reshape(npt, nvar + 1)
        except ValueError:
            raise StressError(f"raw file {path}: a value is not a number")
        if not np.array_equal(arr[:, 0], np.arange(npt)):
            raise StressError(f"raw file {path}: point indices out of order")
        data = arr[:, 1:].ravel()
        pos = stop
    else:
        raise StressError(f"raw file {path}: unknown data format '{marker}'")
    return head, names, data.reshape(npt, nvar), pos


def read_raw(path):
    """The transient plot of an ngspice raw file: (time, {node: column}, data)."""
    try:
        with open(path, "rb") as f:
            buf = f.read()
    except OSError as e:
        raise StressError(f"cannot read raw file {path}: {e.strerror}")
    plots = []
    pos = 0
    while pos < len(buf):
        if not buf[pos:].strip():
            break
        if not buf.startswith(b"Title:", pos):
            raise StressError(f"raw file {path}: garbled at byte {pos}")
        head, names, data, pos = read_plot(buf, pos, path)
        plots.append((head, names, data))
    tran = [p for p in plots
            if p[0].get("plotname", "").lower().startswith("transient")]
    if len(tran) != 1:
        raise StressError(f"raw file {path}: {len(tran)} transient plots, need one")
    head, names, data = tran[0]
    if not names or names[0].lower() != "time":
        raise StressError(f"raw file {path}: variable 0 is not time")
    if data.shape[0] == 0:
        raise StressError(f"raw file {path}: no time points")
    if not np.all(np.isfinite(data)):
        raise StressError(f"raw file {path}: holds NaN or infinite values")
    columns = {}
    for i, n in enumerate(names[1:], 1):
        key = raw_node_name(n)
        if key is not None and key not in columns:
            columns[key] = i
    return data[:, 0], columns, data


class Waves:
    """Node voltages over the window, one row per node, '0' is 0 V."""

    def __init__(self, raw_path, nodes, windows):
        time, columns, data = read_raw(raw_path)
        keep = np.ones(time.shape, dtype=bool)
        if windows:
            keep = np.zeros(time.shape, dtype=bool)
            for t0, t1 in windows:
                keep |= (time >= t0) & (time <= t1)
        if not keep.any():
            spans = ", ".join(f"{t0}..{t1}" for t0, t1 in windows)
            raise StressError(f"no time point in the window {spans} s")
        missing = sorted(n for n in nodes if n != "0" and n not in columns)
        if missing:
            more = f" and {len(missing) - 10} more" if len(missing) > 10 else ""
            raise StressError(f"raw file {raw_path} has no waveform for node(s) "
                              f"{', '.join(missing[:10])}{more}")
        self.names = sorted(set(nodes) - {"0"})
        self.row = {n: i for i, n in enumerate(self.names)}
        self.row["0"] = len(self.names)
        cols = [columns[n] for n in self.names]
        self.time = time[keep]
        v = np.empty((len(self.names) + 1, self.time.size))
        if cols:
            sel = data[:, cols]
            v[:-1] = (sel if keep.all() else sel[keep]).T
        v[-1] = 0.0
        self.v = v

    def rows(self, nets):
        return [self.row[n] for n in nets]


# FIGURES

def pair_maxima(w, a, b, chunk_bytes=256 << 20):
    """For rows a[k], b[k]: max over t of |V(a) - V(b)| and its time index,
    and whether V(a) >= V(b) there. Vectorised in chunks of pairs."""
    a = np.asarray(a, dtype=np.int64)
    b = np.asarray(b, dtype=np.int64)
    peak = np.empty(a.size)
    at = np.empty(a.size, dtype=np.int64)
    a_high = np.empty(a.size, dtype=bool)
    step = max(1, chunk_bytes // (8 * w.v.shape[1]))
    for k in range(0, a.size, step):
        d = w.v[a[k:k + step]] - w.v[b[k:k + step]]
        i = np.abs(d).argmax(axis=1)
        r = np.arange(i.size)
        peak[k:k + step] = np.abs(d[r, i])
        at[k:k + step] = i
        a_high[k:k + step] = d[r, i] >= 0
    return peak, at, a_high


def worst_of(items, w):
    """items: [(label, term_a, term_b, row_a, row_b)]. Returns
    (value, label, 'hi-lo', time) of the largest |V(a) - V(b)|; the first in
    netlist order wins a tie."""
    # many devices share nets: judge each distinct pair of nodes once
    keys = sorted({(min(it[3], it[4]), max(it[3], it[4])) for it in items})
    index = {key: n for n, key in enumerate(keys)}
    peak, at, lo_high = pair_maxima(w, [k[0] for k in keys], [k[1] for k in keys])
    best = None
    for label, ta, tb, ra, rb in items:
        n = index[(min(ra, rb), max(ra, rb))]
        if best is None or peak[n] > best[0]:
            # lo_high: the lower-numbered row is the higher voltage
            a_high = lo_high[n] == (ra <= rb)
            pair = f"{ta}-{tb}" if a_high else f"{tb}-{ta}"
            best = (peak[n], label, pair, w.time[at[n]])
    return best


def hv_max_v(hv, w):
    items = []
    for path, kind, nets in hv:
        r = w.rows(nets)
        for i, j in HV_PAIRS:
            items.append((path, MOS_TERMINALS[i], MOS_TERMINALS[j], r[i], r[j]))
    return worst_of(items, w)


def fwd_max_v(hv, w, keep=None):
    """Signed: the largest Vp - Vn over every bulk junction (p side first),
    over the time points where keep is true (all when keep is None)."""
    best = None
    for path, kind, nets in hv:
        v = {t: w.v[w.row[n]] for t, n in zip(MOS_TERMINALS, nets)}
        junctions = ([("b", "s"), ("b", "d")] if kind == "n"
                     else [("s", "b"), ("d", "b")])
        for p, n in junctions:
            f = v[p] - v[n]
            if keep is not None:
                f = np.where(keep, f, -np.inf)
            i = int(f.argmax())
            if best is None or f[i] > best[0]:
                best = (f[i], path, f"{p}-{n}", w.time[i])
    return best


def breakdown_windows(filaments, w, settle):
    """True at the time points within settle seconds after any filament's
    state crosses INTACT_BELOW upwards."""
    inside = np.zeros(w.time.size, dtype=bool)
    for path, _, _ in filaments:
        lat = w.v[w.row[path + "." + FILAMENT_STATE]]
        up = np.nonzero((lat[:-1] < INTACT_BELOW) & (lat[1:] >= INTACT_BELOW))[0] + 1
        for k in up:
            inside |= (w.time >= w.time[k - 1]) & (w.time <= w.time[k] + settle)
    return inside


def oxide_items(antifuses, w):
    items = []
    for path, bit, nets in antifuses:
        r = w.rows(nets)
        for i, j in OXIDE_PAIRS:
            items.append((path, MOS_TERMINALS[i], MOS_TERMINALS[j], r[i], r[j]))
    return items


def selected_match(af_path, patterns):
    return any(fnmatch.fnmatchcase(af_path, p) or fnmatch.fnmatchcase(af_path, p + ".*")
               for p in patterns)


def unsel_ox_max_v(antifuses, selected, w):
    patterns = [p.lower() for p in selected]
    chosen = [a for a in antifuses if selected_match(a[0], patterns)]
    if not chosen:
        raise StressError(f"--selected {' '.join(selected)} matches no antifuse")
    rest = [a for a in antifuses if not selected_match(a[0], patterns)]
    if not rest:
        raise StressError("every antifuse is selected: no unselected one to judge")
    return worst_of(oxide_items(rest, w), w)


def find_filament(af, filaments):
    path, bit, nets = af
    g, sd = nets[1], {nets[0], nets[2]}
    found = [f for f in filaments if f[1] == g and f[2] in sd]
    if len(found) != 1:
        what = "no filament" if not found else f"{len(found)} filaments"
        raise StressError(f"antifuse {path} (gate {g}) has {what} "
                          f"({FILAMENT_CELL} on its gate and source/drain nets)")
    return found[0][0] + "." + FILAMENT_STATE


def intact_ox_max_v(antifuses, filaments, intact_all, w):
    best = None
    for af in antifuses:
        path, bit, nets = af
        r = w.rows(nets)
        intact = (np.ones(w.time.size, dtype=bool) if intact_all
                  else w.v[w.row[find_filament(af, filaments)]] < INTACT_BELOW)
        if not intact.any():
            continue
        for i, j in OXIDE_PAIRS:
            d = w.v[r[i]] - w.v[r[j]]
            mag = np.where(intact, np.abs(d), -np.inf)
            k = int(mag.argmax())
            if best is None or mag[k] > best[0]:
                hi, lo = (i, j) if d[k] >= 0 else (j, i)
                best = (mag[k], path, f"{MOS_TERMINALS[hi]}-{MOS_TERMINALS[lo]}", w.time[k])
    if best is None:
        raise StressError("no antifuse is intact at any time in the window")
    return best


# MAIN

FIGURES = ("hv_max_v", "unsel_ox_max_v", "intact_ox_max_v", "fwd_max_v")


def needed_nodes(figures, hv, antifuses, filaments, intact_all, settle=0.0):
    nodes = set()
    if {"hv_max_v", "fwd_max_v"} & set(figures):
        for _, _, nets in hv:
            nodes.update(nets)
    if "fwd_max_v" in figures and settle > 0:
        nodes.update(f[0] + "." + FILAMENT_STATE for f in filaments)
    if {"unsel_ox_max_v", "intact_ox_max_v"} & set(figures):
        for af in antifuses:
            nodes.update(af[2])
            if "intact_ox_max_v" in figures and not intact_all:
                nodes.add(find_filament(af, filaments))
    return nodes


def run(args):
    sdir = os.environ.get("SIGNOFF_DIR")
    netlist = args.netlist or (os.path.join(sdir, "run.sp") if sdir else None)
    raw = args.raw or (os.path.join(sdir, "stress.raw") if sdir else None)
    if not netlist or not (raw or args.list_nodes):
        raise StressError("no --netlist/--raw given and SIGNOFF_DIR is not set")
    search = []
    for p in args.path or [os.environ.get("ROOT") or os.getcwd()]:
        search += [d for d in p.split(os.pathsep) if d]
    figures = []
    for f in args.figure:
        figures += [x.strip() for x in f.split(",") if x.strip()]
    for f in figures:
        if f not in FIGURES:
            raise StressError(f"unknown figure {f} (one of {', '.join(FIGURES)})")
    if "unsel_ox_max_v" in figures and not args.selected:
        raise StressError("unsel_ox_max_v needs --selected")
    for t0, t1 in args.window or []:
        if not t0 <= t1:
            raise StressError("--window T0 T1 needs T0 <= T1")
    if not args.breakdown_settle >= 0:
        raise StressError("--breakdown-settle needs a time of 0 s or more")

    subckts, top, globals_ = parse_netlist(netlist, search)
    hv, antifuses, filaments = flatten(subckts, top, globals_, args.antifuse_cell.lower())
    if args.device:
        patterns = [p.lower() for p in args.device]
        hv = [h for h in hv if any(fnmatch.fnmatchcase(h[0], p) for p in patterns)]
        if not hv:
            raise StressError(f"--device {' '.join(args.device)} matches no hv device")
    if {"hv_max_v", "fwd_max_v"} & set(figures) and not hv:
        raise StressError(f"no sg13_hv_nmos/sg13_hv_pmos device in {netlist}")
    if {"unsel_ox_max_v", "intact_ox_max_v"} & set(figures) and not antifuses:
        raise StressError(f"no {ANTIFUSE_DEVICE} antifuse inside a "
                          f"{args.antifuse_cell} instance in {netlist}")
    settle = args.breakdown_settle
    if "fwd_max_v" in figures and settle > 0 and not filaments:
        raise StressError(f"--breakdown-settle needs {FILAMENT_CELL} instances in {netlist}")
    nodes = needed_nodes(figures, hv, antifuses, filaments, args.intact_all, settle)
    if args.list_nodes:
        # for the bench's 'save'/'write' line: every node the figures read
        return [" ".join(f"v({n})" for n in sorted(nodes - {"0"}))]
    w = Waves(raw, nodes, args.window)

    lines = []
    for f in figures:
        if f == "hv_max_v":
            val, path, pair, t = hv_max_v(hv, w)
            kind = "device"
        elif f == "fwd_max_v" and settle > 0:
            inside = breakdown_windows(filaments, w, settle)
            if inside.all():
                raise StressError("every time point lies within a breakdown's settling time")
            val, path, pair, t = fwd_max_v(hv, w, ~inside)
            lines.append(f"{f} = {val:.6f}")
            lines.append(f"worst: device {path} terminals {pair} at {t:.6e} s")
            if inside.any():
                val, path, pair, t = fwd_max_v(hv, w, inside)
                lines.append(f"fwd_bd_max_v = {val:.6f}")
                lines.append(f"worst: device {path} terminals {pair} at {t:.6e} s")
            continue
        elif f == "fwd_max_v":
            val, path, pair, t = fwd_max_v(hv, w)
            kind = "device"
        elif f == "unsel_ox_max_v":
            val, path, pair, t = unsel_ox_max_v(antifuses, args.selected, w)
            kind = "antifuse"
        else:
            val, path, pair, t = intact_ox_max_v(antifuses, filaments, args.intact_all, w)
            kind = "antifuse"
        lines.append(f"{f} = {val:.6f}")
        lines.append(f"worst: {kind} {path} terminals {pair} at {t:.6e} s")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="stress.py",
        description="Stress figures (hv terminal voltages, antifuse oxide) "
                    "from an ngspice netlist and raw file.")
    ap.add_argument("--figure", action="append", required=True,
                    help="hv_max_v, unsel_ox_max_v, intact_ox_max_v or fwd_max_v; "
                         "repeat or separate with commas for several")
    ap.add_argument("--netlist", help="top deck (default $SIGNOFF_DIR/run.sp)")
    ap.add_argument("--raw", help="ngspice raw file (default $SIGNOFF_DIR/stress.raw)")
    ap.add_argument("--path", action="append",
                    help="include search folder, after the including file's and "
                         "the deck's folder (default: $ROOT or the current folder)")
    ap.add_argument("--antifuse-cell", default="af_bit",
                    help="subcircuit whose sg13_lv_nmos is the antifuse (default af_bit)")
    ap.add_argument("--selected", action="append",
                    help="instance path (or glob) of the selected bit(s), e.g. "
                         "xmacro.xarr.xr5.xb5")
    ap.add_argument("--device", action="append",
                    help="judge hv_max_v and fwd_max_v on the hv devices whose instance path "
                         "matches this glob only, e.g. 'xsh*' or 'xdet.*'; repeat for several")
    ap.add_argument("--intact-all", action="store_true",
                    help="treat every antifuse as intact (benches with no filament)")
    ap.add_argument("--window", nargs=2, type=float, metavar=("T0", "T1"), action="append",
                    help="judge only T0 <= t <= T1 (s); repeat for a union of windows")
    ap.add_argument("--breakdown-settle", type=float, default=0.0, metavar="S",
                    help="fwd_max_v leaves out the S seconds after each filament's "
                         "breakdown and prints their own worst as fwd_bd_max_v")
    ap.add_argument("--list-nodes", action="store_true",
                    help="print the nodes that the figures need, as v(...) for a "
                         "'write' line, and read no raw file")
    args = ap.parse_args(argv)
    try:
        lines = run(args)
    except StressError as e:
        print(f"stress.py: error: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
