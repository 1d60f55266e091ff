#!/usr/bin/env python3
"""Sigma allocation study"""

import argparse
import fnmatch
import math
import os
import statistics
import subprocess
import sys
import threading
from collections import namedtuple
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import frequency

NETLIST = ROOT / "build" / "netlist" / "channel.spice"
RUNS = ROOT / "build" / "sigma"

Corner = namedtuple("Corner", "process vdd temp")
CORNERS = {
    "tt": Corner("tt", 3.3, 27),
    "ss_cold": Corner("ss", 3.0, -40),
    "ff_hot": Corner("ff", 3.6, 85),
}

# Channel bench
TOP = "channel"
TOP_NETS = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "iref": "iref", "en": "en",
            "outa_p": "outa_p", "outa_n": "outa_n", "outb_p": "outb_p", "outb_n": "outb_n"}
KIT_PREFIX = "sky130_fd_pr__"
FETS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
COMMON_MODE_DROP = 0.3
EN_RISE = 0.1e-6
STEP = 0.5e-9
STOP = 3e-6
LOAD = 10e-15
IREF = 1e-6

# Detector counts
FLOOR = 0.5
SETTLE = 3
PERIODS = 7

# Sensitivity runs, long enough to measure again after 12 settling periods
LATE_SETTLE = 12
SENSITIVITY_STOP = 4.5e-6

# Mismatch switched off by a huge mult
OFF = 1e8

# Kit threshold mismatch, V times um
AVT = {"sky130_fd_pr__nfet_g5v0d10v5": 8.2e-3, "sky130_fd_pr__pfet_g5v0d10v5": 12e-3}

Group = namedtuple("Group", "key label patterns")
GROUPS = [
    Group("gm_tail", "transconductor tails",
          ["xgm.xmta1", "xgm.xmta2", "xgm.xmtb1", "xgm.xmtb2"]),
    Group("gm_pair", "input pair", ["xgm.xmina", "xgm.xminb"]),
    Group("diode", "output diodes", ["xgm.xmda?", "xgm.xmdb?"]),
    Group("stage_tail", "tail units of the stages", ["xringa.x?.xm5", "xringb.x?.xm5"]),
    Group("replica", "replicas", ["xringa.xmrep?", "xringb.xmrep?"]),
    Group("replica_mirror", "replica mirror devices", ["xringa.xmmr?", "xringb.xmmr?"]),
    Group("stage_load", "stage loads", ["xringa.x?.xm3", "xringa.x?.xm4", "xringb.x?.xm3", "xringb.x?.xm4"]),
    Group("stage_pair", "stage pairs", ["xringa.x?.xm1", "xringa.x?.xm2", "xringb.x?.xm1", "xringb.x?.xm2"]),
    Group("gm_diode", "transconductor bias diode", ["xgm.xmpd1", "xgm.xmpd2"]),
    Group("bias", "bias mirror", ["xbias.*"]),
    Group("switch", "enable switches, load switches, pull-downs, balance devices and the EN inverter",
          ["xringa.xms?", "xringa.xmsl?", "xringa.xmpd?", "xringa.xmbl?", "xringa.xmin?",
           "xringb.xms?", "xringb.xmsl?", "xringb.xmpd?", "xringb.xmbl?", "xringb.xmin?"]),
]
ALL_ON = "all_on"

Device = namedtuple("Device", "name nodes cell params")
Subcircuit = namedtuple("Subcircuit", "ports instances")


class StudyError(Exception):
    pass


# Netlist reading

def logical_lines(text):
    """Join continuation lines and drop comments, keeping the first line number of each."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StudyError(f"netlist line {number} continues nothing: {raw!r}")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def parse_instance(number, line):
    tokens = line.split()
    params = []
    position = len(tokens)
    while position and "=" in tokens[position - 1]:
        position -= 1
    for token in tokens[position:]:
        key, _, value = token.partition("=")
        if not key or not value or "=" in value:
            raise StudyError(f"netlist line {number}: parameter {token!r} does not parse")
        params.append((key.lower(), value))
    head = tokens[:position]
    if any("=" in token for token in head):
        raise StudyError(f"netlist line {number}: parameters must follow the cell name: {line!r}")
    if len(head) < 3:
        raise StudyError(f"netlist line {number}: an instance needs a name, nodes and a cell: {line!r}")
    return Device(head[0].lower(), [node.lower() for node in head[1:-1]], head[-1].lower(), params)


def read_netlist(text):
    """Return the subcircuits of an xschem netlist by name."""
    subcircuits = {}
    current = None
    for number, line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = line.split()
            if current is not None:
                raise StudyError(f"netlist line {number}: .subckt inside {current}")
            if len(tokens) < 2 or any("=" in token for token in tokens[1:]):
                raise StudyError(f"netlist line {number}: subcircuit line does not parse: {line!r}")
            current = tokens[1].lower()
            if current in subcircuits:
                raise StudyError(f"netlist line {number}: subcircuit {current} is defined twice")
            subcircuits[current] = Subcircuit([port.lower() for port in tokens[2:]], [])
        elif word == ".ends":
            if current is None:
                raise StudyError(f"netlist line {number}: .ends without .subckt")
            current = None
        elif word == ".end":
            break
        elif word.startswith("x"):
            if current is None:
                raise StudyError(f"netlist line {number}: instance outside a subcircuit: {line!r}")
            subcircuits[current].instances.append(parse_instance(number, line))
        else:
            raise StudyError(f"netlist line {number} is not a subcircuit instance, "
                             f"which the study cannot flatten: {line!r}")
    if current is not None:
        raise StudyError(f"subcircuit {current} has no .ends")
    return subcircuits


def flatten(subcircuits, top=TOP, nets=TOP_NETS):
    """Return the kit devices of the top cell with flattened names and nodes."""
    if top not in subcircuits:
        raise StudyError(f"the netlist has no subcircuit {top}")
    ports = subcircuits[top].ports
    if sorted(ports) != sorted(nets):
        raise StudyError(f"{top} has ports {' '.join(ports)}, the bench drives {' '.join(sorted(nets))}")
    devices = []
    expand(subcircuits, top, "", dict(nets), devices, [top])
    return devices


def expand(subcircuits, name, prefix, mapping, devices, path):
    for instance in subcircuits[name].instances:
        nodes = [mapping.get(node, "0" if node == "0" else prefix + node) for node in instance.nodes]
        flat = prefix + instance.name
        if instance.cell.startswith(KIT_PREFIX):
            if instance.cell in FETS and len(nodes) != 4:
                raise StudyError(f"{flat}: a fet needs 4 nodes, not {len(nodes)}")
            devices.append(Device(flat, nodes, instance.cell, instance.params))
            continue
        if instance.cell not in subcircuits:
            raise StudyError(f"{flat}: cell {instance.cell} is neither in the netlist nor in the kit")
        if instance.cell in path:
            raise StudyError(f"{flat}: cell {instance.cell} contains itself")
        inner = subcircuits[instance.cell]
        if len(inner.ports) != len(nodes):
            raise StudyError(f"{flat}: {len(nodes)} nodes for the {len(inner.ports)} ports of {instance.cell}")
        if instance.params:
            raise StudyError(f"{flat}: parameters on a subcircuit instance are not supported")
        expand(subcircuits, instance.cell, flat + ".", dict(zip(inner.ports, nodes)),
               devices, path + [instance.cell])


# Groups

def group_members(devices, groups=GROUPS):
    """Map each group key to its fets, and fail unless the groups split the fets exactly."""
    fets = [device.name for device in devices if device.cell in FETS]
    members = {}
    owner = {}
    for group in groups:
        names = []
        for pattern in group.patterns:
            matched = [name for name in fets if fnmatch.fnmatchcase(name, pattern)]
            if not matched:
                raise StudyError(f"group {group.key}: pattern {pattern} matches no fet of the netlist")
            names += [name for name in matched if name not in names]
        for name in names:
            if name in owner:
                raise StudyError(f"{name} is in groups {owner[name]} and {group.key}")
            owner[name] = group.key
        members[group.key] = names
    missing = [name for name in fets if name not in owner]
    if missing:
        raise StudyError(f"fets in no group: {' '.join(missing)}")
    return members


# Deck building

def multiplier(device):
    value = dict(device.params).get("m", "1")
    try:
        count = float(value)
    except ValueError:
        raise StudyError(f"{device.name}: m={value} is not a number") from None
    if count < 1 or count != int(count):
        raise StudyError(f"{device.name}: m={value} is not a whole count")
    return int(count)


def with_mult(device, factor=1):
    """Return the device line with mult = m times factor placed right after m."""
    count = multiplier(device)
    mult = str(count) if factor == 1 else f"{count * factor:.6g}"
    params = []
    placed = False
    for key, value in device.params:
        if key == "mult":
            try:
                same = float(value) == count
            except ValueError:
                same = False
            if not same:
                raise StudyError(f"{device.name}: mult={value} differs from m={count}")
            continue
        params.append(f"{key}={value}")
        if key == "m":
            params.append(f"mult={mult}")
            placed = True
    if not placed:
        params.append(f"mult={mult}")
    return " ".join([device.name] + device.nodes + [device.cell] + params)


def device_lines(devices, factors=None):
    """Write every kit device, fets with mult and their group factor."""
    factors = factors or {}
    names = {device.name for device in devices}
    unknown = sorted(set(factors) - names)
    if unknown:
        raise StudyError(f"factor for devices not in the netlist: {' '.join(unknown)}")
    lines = []
    for device in devices:
        if device.cell in FETS:
            lines.append(with_mult(device, factors.get(device.name, 1)))
        else:
            if device.name in factors:
                raise StudyError(f"{device.name} is not a fet, so a group factor cannot apply")
            lines.append(" ".join([device.name] + device.nodes + [device.cell]
                                  + [f"{key}={value}" for key, value in device.params]))
    return lines


def group_factors(devices, members, on):
    """Give OFF to every fet outside the groups that carry mismatch."""
    keep = set()
    for key in on:
        keep.update(members[key])
    return {device.name: (1 if device.name in keep else OFF) for device in devices if device.cell in FETS}


def deck(title, corner, devices_text, section, seed=None, extra=(), offset=0.0, stop=STOP,
         pdk_root=None, supply=False):
    """Return a channel deck that starts from the disabled state."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set")
    lines = [
        f"* {title}",
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {section}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        ".options reltol=1e-4 rshunt=1e12",
        "",
        *devices_text,
        "",
        "vdd vdd 0 {vdd}",
        f"iref vdd iref {IREF:g}",
        f"vinp inp 0 {{vdd/2 - {COMMON_MODE_DROP:g} + {offset / 2:g}}}",
        f"vinn inn 0 {{vdd/2 - {COMMON_MODE_DROP:g} - {offset / 2:g}}}",
        f"ven en 0 pwl(0 0 {EN_RISE:g} 0 {EN_RISE + 1e-9:g} {{vdd}})",
        f"caload_p outa_p 0 {LOAD:g}",
        f"caload_n outa_n 0 {LOAD:g}",
        f"cbload_p outb_p 0 {LOAD:g}",
        f"cbload_n outb_n 0 {LOAD:g}",
        *extra,
        "",
        ".control",
        "set num_threads=1",
    ]
    if seed is not None:
        lines += [f"setseed {seed}", "mc_source"]
    vectors = "v(outa_p) v(outa_n) v(outb_p) v(outb_n)" + (" i(vdd)" if supply else "")
    lines += [
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        "set wr_singlescale",
        f"wrdata waves.txt {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Simulation

def simulate(folder, text):
    """Run one deck in its own folder and return the path of its waveforms."""
    folder.mkdir(parents=True, exist_ok=True)
    waves = folder / "waves.txt"
    if waves.exists():
        waves.unlink()
    (folder / "deck.sp").write_text(text)
    with open(folder / "ngspice.log", "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise StudyError(f"ngspice cannot run: {error}") from None
    if status != 0:
        raise StudyError(f"ngspice failed with status {status}, see {folder / 'ngspice.log'}")
    check_log((folder / "ngspice.log").read_text(errors="replace"), folder / "ngspice.log")
    if not waves.exists():
        raise StudyError(f"ngspice wrote no waveforms, see {folder / 'ngspice.log'}")
    return waves


def check_log(text, path):
    """Fail on any error line, because ngspice goes on past some of them."""
    for line in text.splitlines():
        if line.strip().lower().startswith("error"):
            raise StudyError(f"{path}: {line.strip()}")


def check_length(times, stop, waves):
    if not times or times[-1] < stop * (1 - 1e-6):
        end = times[-1] if times else 0
        raise StudyError(f"{waves}: the run ends at {end:g} s, before {stop:g} s")


def ring_frequencies(waves, stop=STOP, settle=SETTLE):
    """Measure both rings from one run; a ring that reads 0 is an error."""
    try:
        times, ring_a = frequency.read_wrdata(str(waves), 1, 2)
        _, ring_b = frequency.read_wrdata(str(waves), 3, 4)
    except frequency.MeasurementError as error:
        raise StudyError(str(error)) from None
    check_length(times, stop, waves)
    results = []
    for name, vd in (("A", ring_a), ("B", ring_b)):
        try:
            result = frequency.measure(times, vd, FLOOR, settle, PERIODS)
        except frequency.MeasurementError as error:
            raise StudyError(f"{waves}: {error}") from None
        if result.frequency <= 0:
            raise StudyError(f"ring {name} does not oscillate in {waves} ({result.note})")
        results.append(result.frequency)
    return tuple(results)


# Statistics

def error_pct(fa, fb):
    return 100 * (fa - fb) / ((fa + fb) / 2)


def mean_sigma(values):
    """Return the mean and the sample standard deviation (n - 1)."""
    values = list(values)
    if len(values) < 2:
        raise StudyError(f"{len(values)} samples, a sigma needs at least 2")
    for value in values:
        if not math.isfinite(value):
            raise StudyError(f"sample {value!r} is not a finite number")
    return statistics.fmean(values), statistics.stdev(values)


def root_sum_square(values):
    values = list(values)
    if not values:
        raise StudyError("no shares to add")
    return math.sqrt(sum(value * value for value in values))


# Mismatch study

def run_study(keys, seeds, run, workers, report=print):
    """Run every key and seed through run(key, seed) -> (fA, fB) and return the errors by key.

    The first failure stops the study: runs not yet started are cancelled
    and the error is raised.
    """
    jobs = [(key, seed) for key in keys for seed in seeds]
    errors = {key: {} for key in keys}
    lock = threading.Lock()
    failed = threading.Event()

    def one(job):
        key, seed = job
        if failed.is_set():
            return
        try:
            fa, fb = run(key, seed)
            if not (fa > 0 and fb > 0):
                raise StudyError(f"{key} seed {seed}: ring {'A' if not fa > 0 else 'B'} reads "
                                 f"{fa if not fa > 0 else fb} Hz")
        except Exception:
            failed.set()
            raise
        value = error_pct(fa, fb)
        with lock:
            errors[key][seed] = value
            report(f"{key} seed {seed}: fA {fa / 1e6:.5f} MHz, fB {fb / 1e6:.5f} MHz, {value:+.4f}%")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            if future.done() and future.exception() is not None:
                pool.shutdown(wait=True, cancel_futures=True)
                raise future.exception()
    return {key: [errors[key][seed] for seed in seeds] for key in keys}


def study_runner(corner_name, devices, members, stop=STOP):
    corner = CORNERS[corner_name]

    def run(key, seed):
        on = list(members) if key == ALL_ON else [key]
        factors = group_factors(devices, members, on)
        text = deck(f"sigma study, {key} at {corner_name}, seed {seed}", corner,
                    device_lines(devices, factors), corner.process + "_mm", seed=seed, stop=stop)
        folder = RUNS / corner_name / key / f"seed_{seed:02d}"
        return ring_frequencies(simulate(folder, text), stop)

    return run


def summarise(results, keys):
    lines = []
    shares = []
    for key in keys:
        mean, sigma = mean_sigma(results[key])
        lines.append(f"{key}_mean_pct = {mean:.4f}")
        lines.append(f"{key}_sigma_pct = {sigma:.4f}")
        if key != ALL_ON:
            shares.append(sigma)
    if shares:
        lines.append(f"rss_of_shares_pct = {root_sum_square(shares):.4f}")
    if ALL_ON in results:
        mean, sigma = mean_sigma(results[ALL_ON])
        lines.append(f"all_on_3sigma_pct = {3 * sigma:.4f}")
        lines.append(f"all_on_abs_mean_plus_3sigma_pct = {abs(mean) + 3 * sigma:.4f}")
    if ALL_ON in results and all(group.key in results for group in GROUPS):
        rms, largest = superposition(results)
        lines.append(f"superposition_rms_pct = {rms:.4f}")
        lines.append(f"superposition_max_pct = {largest:.4f}")
    return lines


def superposition(results):
    """Compare each seed's all-on error with the sum of its group errors.

    Every device keeps its draw from run to run of one seed, so the two agree
    as far as the rings respond linearly.
    """
    keys = [group.key for group in GROUPS]
    counts = {len(results[key]) for key in keys + [ALL_ON]}
    if len(counts) != 1:
        raise StudyError("the groups and the all-on run hold different numbers of samples")
    residuals = [results[ALL_ON][index] - sum(results[key][index] for key in keys)
                 for index in range(counts.pop())]
    if not residuals:
        raise StudyError("no samples to compare")
    return math.sqrt(sum(value * value for value in residuals) / len(residuals)), max(map(abs, residuals))


# Sensitivities

Knob = namedtuple("Knob", "key label unit")
KNOBS = [
    Knob("replica_feed", "current in parallel with ring A's replica mirror", "%"),
    Knob("tail_current", "current in parallel with each of ring A's four tail units", "%"),
    Knob("one_tail_current", "current in parallel with the tail unit of ring A's stage 1", "%"),
    Knob("common_current", "current into ring A's output diode (I0)", "%"),
    Knob("gm_tail_current", "current in parallel with the transconductor tail of side A", "%"),
    Knob("replica_vt", "every load gate of ring A below VBIAS, as a replica |VT| larger by this would", "mV"),
    Knob("one_load_vt", "gate of stage 1's load XM3 in ring A below VBIAS, as a load |VT| smaller by this would",
         "mV"),
    Knob("input_offset", "differential input, INP above INN", "mV"),
]

# Operating-point currents the knobs scale
PROBES = {
    "replica_feed": "xringa.xmmr1",
    "tail_current": "xringa.x1.xm5",
    "one_tail_current": "xringa.x1.xm5",
    "common_current": "xgm.xmda1",
    "gm_tail_current": "xgm.xmta1",
}


def find(devices, name):
    for device in devices:
        if device.name == name:
            return device
    raise StudyError(f"the netlist has no device {name}")


def matching(devices, pattern):
    found = [device for device in devices if fnmatch.fnmatchcase(device.name, pattern)]
    if not found:
        raise StudyError(f"the netlist has no device {pattern}")
    return found


def inner_model(device):
    return f"@m.{device.name}.m{device.cell}"


def parallel_source(name, top, bottom, amps):
    """Return a current source from the top device's drain to the bottom device's source."""
    return f"{name} {top.nodes[0]} {bottom.nodes[2]} {amps:.6e}"


def shift_gates(devices, names, amount):
    """Move the gates of the named devices amount mV below the replica's VBIAS of ring A."""
    vbias = find(devices, "xringa.xmrep1").nodes[1]
    shifted = vbias + "_shifted"
    changed = []
    for device in devices:
        if device.name in names:
            if device.nodes[1] != vbias:
                raise StudyError(f"{device.name}: gate on {device.nodes[1]}, not on the replica's {vbias}")
            device = device._replace(nodes=[device.nodes[0], shifted] + device.nodes[2:])
        changed.append(device)
    return changed, [f"vknob {vbias} {shifted} {amount * 1e-3:.6e}"]


def switched_source(name, tail, amps, vdd):
    """Return a current source across a tail unit that follows EN.

    An ideal source that kept flowing while EN is low would charge the tail's
    source node above the open switch, and the kick it gives the tail gates
    when EN rises takes more than the settling count to die away.
    """
    return f"{name} {tail.nodes[0]} {tail.nodes[2]} i={amps:.6e}*v(en)/{vdd:g}"


def knob_changes(devices, knob, amount, currents, vdd=3.0):
    """Return the devices, the extra lines and the input offset that set one knob to amount."""
    share = amount / 100 * currents.get(knob, 0.0)
    if knob == "replica_feed":
        top, bottom = find(devices, "xringa.xmmr1"), find(devices, "xringa.xmmr4")
        return devices, [parallel_source("iknob", top, bottom, share)], 0.0
    if knob == "tail_current":
        tails = matching(devices, "xringa.x?.xm5")
        return devices, [switched_source(f"bknob{index}", tail, share, vdd)
                         for index, tail in enumerate(tails)], 0.0
    if knob == "one_tail_current":
        tail = find(devices, "xringa.x1.xm5")
        return devices, [switched_source("bknob", tail, share, vdd)], 0.0
    if knob == "common_current":
        diode = find(devices, "xgm.xmda1")
        return devices, [f"iknob vdd {diode.nodes[0]} {share:.6e}"], 0.0
    if knob == "gm_tail_current":
        top, bottom = find(devices, "xgm.xmta2"), find(devices, "xgm.xmta1")
        return devices, [f"iknob {bottom.nodes[2]} {top.nodes[0]} {share:.6e}"], 0.0
    if knob == "replica_vt":
        loads = [device.name for pattern in ("xringa.x?.xm3", "xringa.x?.xm4")
                 for device in matching(devices, pattern)]
        changed, extra = shift_gates(devices, loads, amount)
        return changed, extra, 0.0
    if knob == "one_load_vt":
        changed, extra = shift_gates(devices, [find(devices, "xringa.x1.xm3").name], amount)
        return changed, extra, 0.0
    if knob == "input_offset":
        return devices, [], amount * 1e-3
    raise StudyError(f"unknown knob {knob}")


def operating_currents(corner_name, devices):
    """Return the drain current of each probed device at the operating point with EN high."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set")
    corner = CORNERS[corner_name]
    probes = {key: inner_model(find(devices, name)) for key, name in PROBES.items()}
    text = "\n".join([
        f"* sigma study, operating currents at {corner_name}",
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        ".options reltol=1e-4 rshunt=1e12",
        *device_lines(devices),
        "vdd vdd 0 {vdd}",
        f"iref vdd iref {IREF:g}",
        f"vinp inp 0 {{vdd/2 - {COMMON_MODE_DROP:g}}}",
        f"vinn inn 0 {{vdd/2 - {COMMON_MODE_DROP:g}}}",
        "ven en 0 {vdd}",
        ".control",
        "set num_threads=1",
        "op",
        "print " + " ".join(f"{probe}[id]" for probe in sorted(set(probes.values()))),
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    folder = RUNS / corner_name / "operating_point"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"ngspice cannot run: {error}") from None
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise StudyError(f"the operating point failed, see {folder / 'ngspice.log'}")
    return parse_currents(run.stdout, probes)


def parse_currents(output, probes):
    currents = {}
    for key, probe in probes.items():
        wanted = f"{probe}[id]".lower()
        values = []
        for line in output.lower().splitlines():
            name, _, value = line.partition("=")
            if name.strip() == wanted:
                values.append(value.strip())
        if len(values) != 1:
            raise StudyError(f"{wanted} is printed {len(values)} times in the operating point, not once")
        try:
            current = abs(float(values[0]))
        except ValueError:
            raise StudyError(f"{wanted} = {values[0]} is not a number") from None
        if not current > 0:
            raise StudyError(f"{wanted} is {current}, not a current")
        currents[key] = current
    return currents


def run_sensitivity(corner_name, devices, workers, step=1.0, report=print):
    if not (math.isfinite(step) and step > 0):
        raise StudyError(f"the step must be a positive number, not {step}")
    corner = CORNERS[corner_name]
    currents = operating_currents(corner_name, devices)
    for key, current in currents.items():
        report(f"{key}: {PROBES[key]} carries {current * 1e6:.4f} uA")
    ratio = tail_to_replica(currents)
    report(f"a tail unit carries {ratio:.4f} times the replica's current")

    cases = [("nominal", None, 0.0)]
    for knob in KNOBS:
        cases += [(f"{knob.key}_plus", knob.key, step), (f"{knob.key}_minus", knob.key, -step)]
    folder = RUNS / corner_name / ("sensitivity" if step == 1 else f"sensitivity_{step:g}")

    def one(case):
        name, knob, amount = case
        changed, extra, offset = (devices, [], 0.0) if knob is None else \
            knob_changes(devices, knob, amount, currents, corner.vdd)
        text = deck(f"sigma study, sensitivity {name} at {corner_name}", corner,
                    device_lines(changed), corner.process, extra=extra, offset=offset, stop=SENSITIVITY_STOP)
        waves = simulate(folder / name, text)
        fa, fb = ring_frequencies(waves, SENSITIVITY_STOP)
        late = error_pct(*ring_frequencies(waves, SENSITIVITY_STOP, LATE_SETTLE))
        report(f"{name}: fA {fa / 1e6:.6f} MHz, fB {fb / 1e6:.6f} MHz, {error_pct(fa, fb):+.5f}%, "
               f"{late:+.5f}% after {LATE_SETTLE} settling periods")
        return name, (error_pct(fa, fb), late)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        measured = dict(pool.map(one, cases))
    lines = sensitivity_lines({name: values[0] for name, values in measured.items()}, step)
    late = sensitivity_lines({name: values[1] for name, values in measured.items()}, step)
    lines += [line.replace(" = ", "_late = ", 1) for line in late[2:] if "_plus_" not in line
              and "_minus_" not in line]
    lines.append(f"tail_to_replica = {ratio:.4f}")
    return currents, measured, lines


def tail_to_replica(currents):
    """Return a tail unit's current over the replica's, which its mirror carries."""
    return currents["tail_current"] / currents["replica_feed"]


def sensitivity_lines(measured, step=1.0):
    """Give each knob's central slope and its two one-sided changes from the nominal run."""
    missing = [name for name in ["nominal"] + [f"{knob.key}_{side}" for knob in KNOBS
                                               for side in ("plus", "minus")] if name not in measured]
    if missing:
        raise StudyError(f"no run for {' '.join(missing)}")
    nominal = measured["nominal"]
    lines = [f"step = {step:g}", f"nominal_error_pct = {nominal:.5f}"]
    for knob in KNOBS:
        plus, minus = measured[f"{knob.key}_plus"], measured[f"{knob.key}_minus"]
        unit = "pct_per_pct" if knob.unit == "%" else "pct_per_mv"
        lines.append(f"{knob.key}_{unit} = {(plus - minus) / (2 * step):.5f}")
        lines.append(f"{knob.key}_plus_{unit} = {(plus - nominal) / step:.5f}")
        lines.append(f"{knob.key}_minus_{unit} = {(nominal - minus) / step:.5f}")
    return lines


# Supply current

def run_supply(corner_name, devices, report=print):
    """Average VDD current over ring A's measured periods, EN rising, zero input."""
    corner = CORNERS[corner_name]
    text = deck(f"sigma study, supply current at {corner_name}", corner, device_lines(devices),
                corner.process, supply=True)
    waves = simulate(RUNS / corner_name / "supply", text)
    try:
        times, ring_a = frequency.read_wrdata(str(waves), 1, 2)
        _, current = frequency.read_wrdata(str(waves), 5)
    except frequency.MeasurementError as error:
        raise StudyError(str(error)) from None
    check_length(times, STOP, waves)
    crossings, found = frequency.qualified_crossings(times, ring_a, FLOOR, SETTLE + PERIODS + 1)
    if len(crossings) < SETTLE + PERIODS + 1:
        raise StudyError(f"ring A does not oscillate in {waves} ({found} qualified crossings)")
    start, end = crossings[SETTLE][1], crossings[SETTLE + PERIODS][1]
    average = -window_average(times, current, start, end)
    report(f"supply at {corner_name}: {average * 1e6:.4f} uA from {times[start] * 1e6:.3f} "
           f"to {times[end] * 1e6:.3f} us")
    return average


def window_average(times, values, start, end):
    """Trapezoidal mean of values between sample indices start and end."""
    if end <= start:
        raise StudyError("the averaging window is empty")
    area = 0.0
    for index in range(start, end):
        area += (values[index] + values[index + 1]) / 2 * (times[index + 1] - times[index])
    return area / (times[end] - times[start])


# Device table

def device_table(devices, members):
    """List each group's instances with their gate area and the kit's sigma of VT."""
    lines = []
    for group in GROUPS:
        names = members[group.key]
        kinds = {}
        for name in names:
            device = find(devices, name)
            values = dict(device.params)
            kind = (device.cell, values.get("w"), values.get("l"), multiplier(device))
            kinds[kind] = kinds.get(kind, 0) + 1
        words = []
        for (cell, width, length, count), instances in kinds.items():
            area = float(width) * float(length) * count
            sigma = AVT[cell] / math.sqrt(area) * 1e3
            words.append(f"{instances} x {cell.split('__')[1][:4]} W/L {width}/{length} m={count} "
                         f"({area:g} um2, VT sigma {sigma:.3g} mV)")
        lines.append(f"{group.key}: {group.label}: " + ", ".join(words))
        lines.append("    " + " ".join(names))
    return lines


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sigma allocation study of the channel's current path.")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="ss_cold")
    parser.add_argument("--samples", type=int, default=40, help="seeds 1 to N")
    parser.add_argument("--groups", default="all",
                        help=f"comma-separated group keys and {ALL_ON}, or all (the default)")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--sensitivity", action="store_true",
                        help="measure the sensitivities without mismatch instead")
    parser.add_argument("--step", type=float, default=1.0,
                        help="knob step of the sensitivities, in % of current or mV (default 1)")
    parser.add_argument("--supply", action="store_true",
                        help="measure the VDD current without mismatch instead")
    parser.add_argument("--list", action="store_true", help="print the groups and their devices only")
    arguments = parser.parse_args(argv)

    try:
        if arguments.samples < 2:
            raise StudyError("--samples must be at least 2")
        if not 1 <= arguments.workers <= 4:
            raise StudyError("--workers must be 1 to 4")
        keys = [group.key for group in GROUPS] + [ALL_ON]
        if arguments.groups != "all":
            wanted = [key.strip() for key in arguments.groups.split(",") if key.strip()]
            unknown = [key for key in wanted if key not in keys]
            if unknown or not wanted:
                raise StudyError(f"unknown groups {' '.join(unknown) or '(none given)'}, "
                                 f"choose from {' '.join(keys)}")
            keys = wanted
        try:
            text = Path(arguments.netlist).read_text()
        except OSError as error:
            raise StudyError(f"{arguments.netlist}: {error.strerror}") from None
        devices = flatten(read_netlist(text))
        members = group_members(devices)

        if arguments.list:
            print("\n".join(device_table(devices, members)))
            return 0

        # Keep the netlist beside the runs, because the schematics move on
        (RUNS / arguments.corner).mkdir(parents=True, exist_ok=True)
        (RUNS / arguments.corner / "channel.spice").write_text(text)
        if arguments.sensitivity:
            _, _, lines = run_sensitivity(arguments.corner, devices, arguments.workers, arguments.step)
            print("\n".join(lines))
            return 0
        if arguments.supply:
            average = run_supply(arguments.corner, devices)
            print(f"idd_ua = {average * 1e6:.4f}")
            return 0

        seeds = list(range(1, arguments.samples + 1))
        print("\n".join(device_table(devices, members)), flush=True)
        print(f"study at {arguments.corner}: {len(keys)} runs a seed, seeds 1 to {arguments.samples}, "
              f"{arguments.workers} workers", flush=True)
        results = run_study(keys, seeds, study_runner(arguments.corner, devices, members),
                            arguments.workers, report=lambda line: print(line, flush=True))
        print("\n".join(summarise(results, keys)))
    except StudyError as error:
        print(f"sigma_study.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
