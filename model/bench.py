#!/usr/bin/env python3
"""Trip model bench"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import parameters, trip  # noqa: E402

DECKS = ROOT / "benches" / "model"
# Mismatch copies a block, fewest of the mux, whose parsing grows faster than the copies
SAMPLES = 30
SWITCH_SAMPLES = 10
# Latch bisection: six halvings of a window 5 % of the input either side
LATCH_SPAN = 0.05
LATCH_HALVINGS = 6
POPULATION = 1_000_000
SEED = 1
READ_V = 0.2

# Nodes of mux64 between the two switches of fuse 0 and between the two replicas
GROUP_NODE = "grp0"
REPLICA_NODE = "grprep"

# The latch decides within a few ns, so the mirror's output capacitance is taken at 100 MHz.
ADMITTANCE_LOW_HZ = 1e6
ADMITTANCE_HIGH_HZ = 1e8

# The latch integrates its input current for about 2 ns before it regenerates
# (100 fF taken to 0.5 V by 24 uA), which is a noise bandwidth of 1 / (2 * 2 ns).
# The sweep starts five decades below, so that its last point falls on the band's end.
NOISE_STOP_HZ = 250e6
NOISE_START_HZ = NOISE_STOP_HZ / 1e5
VALUE = re.compile(r"^(\S+)\s+=\s+(\S+)")

# Settings of the block decks, since signoff gives a command bench no init file
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


# CPU time of each ngspice run of this bench, in order
RUNS = []


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names a missing file: {os.environ[name]}")
    return {name: os.environ[name] for name in names}


def compose(template, env, mismatch=False, instances="", measures="", params=None):
    """Deck text from a template: title, signoff's header and cells, then the template."""
    text = (DECKS / template).read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    for marker, lines in (("* instances\n", instances), ("* measures\n", measures)):
        if lines:
            if marker not in body:
                raise BenchError(f"{template} has no '{marker.strip()}' line")
            body = body.replace(marker, lines)
    head = [title, f".include {env['SIGNOFF_HEADER']}"]

    # Mismatch runs turn the kit's mismatch switch on after signoff's header
    if mismatch:
        head.append(".param MC_MM_SWITCH=1")
    head.append(f".include {env['SIGNOFF_NETLIST']}")

    # Override the template's parameters after its own lines, since the last one holds
    if params:
        if "\n.control" not in body:
            raise BenchError(f"{template} has no .control block")
        overrides = "".join(f".param {key}={value}\n" for key, value in params.items())
        body = body.replace("\n.control", "\n" + overrides + ".control", 1)
    text = "\n".join(head) + "\n" + body
    return text


def simulate(name, text, env):
    """Run one deck in the bench folder and return its output lines."""
    folder = Path(env["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"running {name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    RUNS.append((name, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}), see {name}.log")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered:
            raise BenchError(f"ngspice reported '{line.strip()}' on {name}")
    return log.splitlines()


def values(lines):
    """Every 'name = number' line of a run, by name; a repeated name keeps its last value."""
    found = {}
    for line in lines:
        match = VALUE.match(line.strip())
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return found


def need(found, key, run):
    if key.lower() not in found:
        raise BenchError(f"{run}: no value for {key}")
    value = found[key.lower()]
    if not math.isfinite(value):
        raise BenchError(f"{run}: {key} is not finite")
    return value


def spread(samples, run, what):
    """Sample standard deviation, refusing too few samples."""
    if len(samples) < 10:
        raise BenchError(f"{run}: only {len(samples)} samples of {what}")
    mean = sum(samples) / len(samples)
    return math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))


def correlation(first, second, run, what):
    """Sample correlation of two paired lists, refusing too few samples; 0 when either is constant."""
    if len(first) != len(second):
        raise BenchError(f"{run}: {len(first)} and {len(second)} samples of {what}")
    spread(first, run, what)
    mean_first = sum(first) / len(first)
    mean_second = sum(second) / len(second)
    products = sum((a - mean_first) * (b - mean_second) for a, b in zip(first, second))
    squares_first = sum((a - mean_first) ** 2 for a in first)
    squares_second = sum((b - mean_second) ** 2 for b in second)
    if squares_first == 0 or squares_second == 0:
        return 0.0
    return products / math.sqrt(squares_first * squares_second)


# Measurements

def switch_terms(v_fuse, i_fuse, v_top, i_reference, v_read=READ_V):
    """Switch and reference resistances from the nodes below the switches and their currents."""
    return {"switch_ohm": (v_read - v_fuse) / i_fuse,
            "replica_switch_ohm": (v_read - v_top) / i_reference,
            "reference_ohm": v_top / i_reference}


def bank_switch_terms(v_fuse, v_group, i_fuse, v_top, v_replica, i_reference, v_read=READ_V):
    """Both switches of each of the bank's legs and the reference resistance.

    v_group lies between the group switch and the fuse switch, and v_replica between
    the group replica and the replica switch.
    """
    return {"switch_ohm": (v_group - v_fuse) / i_fuse,
            "group_switch_ohm": (v_read - v_group) / i_fuse,
            "replica_switch_ohm": (v_replica - v_top) / i_reference,
            "group_replica_switch_ohm": (v_read - v_replica) / i_reference,
            "reference_ohm": v_top / i_reference}


def mirror_terms(out_low, out_high, low_ua, high_ua):
    """Mirror ratio and input-side keep-alive current from two operating points.

    The output is k (I_in + I_keep), so the slope is k and the intercept gives I_keep.
    """
    ratio = (out_high - out_low) / ((high_ua - low_ua) * 1e-6)
    if ratio <= 0:
        raise BenchError(f"mirror output does not rise with its input ({out_low} to {out_high} A)")
    return ratio, 1e6 * out_high / ratio - high_ua


def leg_noise_ua(inoise_a, r_fuse, switch_ohm):
    """Fuse leg current noise from the noise of a current injected beside the fuse."""
    return 1e6 * inoise_a * r_fuse / (r_fuse + switch_ohm)


def error_pct(model_ohm, transistor_ohm):
    """Magnitude of the model's error as a share of the transistor trip."""
    if transistor_ohm <= 0:
        raise BenchError(f"transistor trip {transistor_ohm} Ohm is not positive")
    return 100 * abs(model_ohm - transistor_ohm) / transistor_ohm


# Block runs

def run_switches(env, count, mismatch, references=0):
    """Switch terms of count mux fixtures, and the resistance of further lone reference resistors.

    The lone resistors are cheap to parse beside a mux, so they give R_ref more samples.
    """
    instances = "".join(f"xfix{k} vdd 0 en switch_fixture\n" for k in range(count))
    instances += "".join(f"xres{k} 0 reference_fixture\n" for k in range(references))
    measures = "".join(f"print v(xfix{k}.fuse0) i(v.xfix{k}.vbl) v(xfix{k}.rtop) i(v.xfix{k}.vsref)\n"
                       for k in range(count))
    measures += "".join(f"print i(v.xres{k}.vtop)\n" for k in range(references))
    name = "switches_mismatch" if mismatch else "switches"
    found = values(simulate(name, compose("switches.sp", env, mismatch, instances, measures), env))
    results = []
    for k in range(count):
        i_fuse = -need(found, f"i(v.xfix{k}.vbl)", name)
        i_ref = -need(found, f"i(v.xfix{k}.vsref)", name)
        v_fuse = need(found, f"v(xfix{k}.fuse0)", name)
        v_top = need(found, f"v(xfix{k}.rtop)", name)
        if i_fuse <= 0 or i_ref <= 0:
            raise BenchError(f"{name}: no current through the switches of fixture {k}")
        results.append(switch_terms(v_fuse, i_fuse, v_top, i_ref))
    resistors = []
    for k in range(references):
        current = -need(found, f"i(v.xres{k}.vtop)", name)
        if current <= 0:
            raise BenchError(f"{name}: no current through reference resistor {k}")
        resistors.append(READ_V / current)
    return results, resistors


def run_bank_switches(env, count, mismatch, references=0):
    """Switch terms of count mux64 fixtures, two switches in series on each leg, and the
    resistance of further lone reference resistors."""
    instances = "".join(f"xfix{k} vdd 0 en bank_switch_fixture\n" for k in range(count))
    instances += "".join(f"xres{k} 0 reference_fixture\n" for k in range(references))
    measures = "".join(f"print v(xfix{k}.fuse0) v(xfix{k}.xmux.{GROUP_NODE}) i(v.xfix{k}.vbl) "
                       f"v(xfix{k}.rtop) v(xfix{k}.xmux.{REPLICA_NODE}) i(v.xfix{k}.vsref)\n"
                       for k in range(count))
    measures += "".join(f"print i(v.xres{k}.vtop)\n" for k in range(references))
    name = "switches64_mismatch" if mismatch else "switches64"
    found = values(simulate(name, compose("switches64.sp", env, mismatch, instances, measures),
                            env))
    results = []
    for k in range(count):
        i_fuse = -need(found, f"i(v.xfix{k}.vbl)", name)
        i_ref = -need(found, f"i(v.xfix{k}.vsref)", name)
        if i_fuse <= 0 or i_ref <= 0:
            raise BenchError(f"{name}: no current through the switches of fixture {k}")
        results.append(bank_switch_terms(
            need(found, f"v(xfix{k}.fuse0)", name),
            need(found, f"v(xfix{k}.xmux.{GROUP_NODE})", name), i_fuse,
            need(found, f"v(xfix{k}.rtop)", name),
            need(found, f"v(xfix{k}.xmux.{REPLICA_NODE})", name), i_ref))
    resistors = []
    for k in range(references):
        current = -need(found, f"i(v.xres{k}.vtop)", name)
        if current <= 0:
            raise BenchError(f"{name}: no current through reference resistor {k}")
        resistors.append(READ_V / current)
    return results, resistors


def run_clamp(env, count, mismatch, itrip_ua, vdrain):
    instances = "".join(f"xclamp{k} vdd 0 en sense nbias ctl clamp_fixture\n"
                        f"xbleed{k} vdd 0 en sense nbias bleed_fixture\n" for k in range(count))
    measures = "".join(f"print v(xclamp{k}.bl) v(xclamp{k}.sref) "
                       f"i(v.xbleed{k}.vbl) i(v.xbleed{k}.vsref)\n" for k in range(count))
    name = "clamp_mismatch" if mismatch else "clamp"
    params = {"itrip_ua": f"{itrip_ua:.6g}", "vdrain": f"{vdrain:.6g}"}
    found = values(simulate(name, compose("clamp.sp", env, mismatch, instances, measures, params),
                            env))
    results = []
    for k in range(count):
        results.append({
            "clamp_offset_mv": 1e3 * (need(found, f"v(xclamp{k}.bl)", name)
                                      - need(found, f"v(xclamp{k}.sref)", name)),
            "fuse_bleed_ua": -1e6 * need(found, f"i(v.xbleed{k}.vbl)", name),
            "reference_bleed_ua": -1e6 * need(found, f"i(v.xbleed{k}.vsref)", name),
        })
    return results


def run_frontend(env, itrip_ua):
    name = "frontend"
    params = {"itrip_ua": f"{itrip_ua:.6g}"}
    found = values(simulate(name, compose("frontend.sp", env, params=params), env))
    return {key: need(found, f"v({key})", name) for key in ("bl", "sref", "vg", "dfuse", "dref")}


def run_mirror(env, count, mismatch, input_ua, admittance=False):
    """Two operating points 5 % either side of input_ua give slope and keep-alive offset.

    With admittance, the first fixture's output admittance at input_ua is measured too, as
    the latch sees it while it decides: the conductance at 1 MHz, and at 100 MHz the
    capacitance of each output with the other held, and the coupling between them.
    """
    low, high = 0.95 * input_ua, 1.05 * input_ua
    instances = "".join(f"xfix{k} vdd 0 en ibias ctl mirror_fixture\n" for k in range(count))
    measures = ""
    for point, current in (("low", low), ("high", high)):
        measures += f"alter vctl dc = {current:.6g}\nop\necho \"point {point}\"\n"
        measures += "".join(f"print i(v.xfix{k}.vofuse) i(v.xfix{k}.voref)\n"
                            for k in range(count))
    if admittance:
        measures += f"alter vctl dc = {input_ua:.6g}\n"
        for side, driven, other in (("fuse", "vofuse", "voref"), ("reference", "voref", "vofuse")):
            measures += "\n".join([
                f"alter @v.xfix0.{driven}[acmag] = 1",
                f"ac lin 1 {ADMITTANCE_LOW_HZ:g} {ADMITTANCE_LOW_HZ:g}",
                f"let siemens = abs(real(v.xfix0.{driven}#branch))",
                f"echo \"{side}_output_siemens = $&siemens\"",
                f"ac lin 1 {ADMITTANCE_HIGH_HZ:g} {ADMITTANCE_HIGH_HZ:g}",
                f"let farad = abs(imag(v.xfix0.{driven}#branch))/(2*pi*{ADMITTANCE_HIGH_HZ:g})",
                f"let coupling = abs(imag(v.xfix0.{other}#branch))/(2*pi*{ADMITTANCE_HIGH_HZ:g})",
                f"echo \"{side}_output_farad = $&farad\"",
                f"echo \"{side}_coupling_farad = $&coupling\"",
                f"alter @v.xfix0.{driven}[acmag] = 0", ""])
    name = "mirror_mismatch" if mismatch else "mirror"
    lines = simulate(name, compose("mirror.sp", env, mismatch, instances, measures), env)
    found = {"low": {}, "high": {}}
    point = None
    for line in lines:
        if line.strip().startswith("point "):
            point = line.strip().split()[1]
        elif point:
            found[point].update(values([line]))
    results = []
    for k in range(count):
        entry = {}
        for side, source in (("fuse", "vofuse"), ("reference", "voref")):
            out_low = need(found["low"], f"i(v.xfix{k}.{source})", name)
            out_high = need(found["high"], f"i(v.xfix{k}.{source})", name)
            entry[f"{side}_ratio"], entry[f"{side}_keepalive_ua"] = \
                mirror_terms(out_low, out_high, low, high)
        results.append(entry)
    if admittance:
        found = values(lines)
        network = output_network(*(need(found, key, name) for key in (
            "fuse_output_siemens", "reference_output_siemens", "fuse_output_farad",
            "reference_output_farad", "fuse_coupling_farad", "reference_coupling_farad")))
        return results, network
    return results


def output_network(fuse_siemens, reference_siemens, fuse_farad, reference_farad,
                   fuse_coupling, reference_coupling):
    """Parameters of the latch fixture's input network from the mirror's output admittance.

    Each output's capacitance was taken with the other output held, so it holds the coupling.
    """
    coupling = 0.5 * (fuse_coupling + reference_coupling)
    if min(fuse_farad, reference_farad) < coupling:
        raise BenchError("mirror output capacitance below the coupling between the outputs")
    return {"gfuse": fuse_siemens, "gref": reference_siemens, "cfuse": fuse_farad,
            "cref": reference_farad, "ccross": coupling}


def run_latch(env, count, mismatch, input_ua, network=None, centre_ua=None):
    """Bisect every fixture's offset at once; each keeps its own bracket.

    network holds the mirror's output conductances and capacitances; without it the
    inputs are ideal sources with 100 fF each. Without centre_ua, the bracket is centred
    on zero and both of its ends are read first. With it, the bracket is centred on that
    offset and the ends are not read; a fixture whose every step read the same way then
    fails the run, since its decision may lie outside the bracket.
    """
    instances = "".join(f"vdiff{k} diff{k} 0 0\nxfix{k} vdd vio 0 en strobe_in common diff{k} "
                        f"latch_fixture\n" for k in range(count))
    span = LATCH_SPAN * input_ua
    ends = centre_ua is None
    centre = 0.0 if ends else -centre_ua
    steps = LATCH_HALVINGS + (2 if ends else 0)

    # ngspice makes a one-element vector a scalar, so the brackets have at least two
    length = max(count, 2)
    lines = ["save v(vdd) " + " ".join(f"v(xfix{k}.q) v(xfix{k}.qb)" for k in range(count)),
             f"let lo = unitvec({length})*{centre - span:.6g}",
             f"let hi = unitvec({length})*{centre + 1.03 * span:.6g}",
             f"let one = unitvec({length})*0",
             f"let seen = unitvec({length})*0",
             "let bad = 0",
             f"let first = {2 if ends else 0}",
             "let step = 0",
             f"while step lt {steps}",
             "  if step = 0 and first = 2", "    let now = lo", "  end",
             "  if step = 1 and first = 2", "    let now = hi", "  end",
             "  if step ge first", "    let now = (lo + hi)/2", "  end"]
    for k in range(count):
        lines += [f"  let now{k} = now[{k}]", f"  alter vdiff{k} dc = $&now{k}"]
    # Read the outputs 10 ns after the strobe at 1 ns, where the sequencer captures q
    lines += ["  tran 0.1n 12n"]
    for k in range(count):
        lines += [f"  meas tran q{k} find v(xfix{k}.q) at=11n",
                  f"  meas tran qb{k} find v(xfix{k}.qb) at=11n"]
    lines += ["  let half = 0.5*v(vdd)[0]", "  setplot const"]
    for k in range(count):
        lines += [f"  let one[{k}] = tran.q{k} gt tran.qb{k}",
                  f"  if abs(tran.q{k} - tran.qb{k}) lt tran.half and step lt first",
                  "    let bad = bad + 1", "  end"]

    # The low end must read 0 and the high end 1; then the brackets close in.
    ones = " + ".join(f"one[{k}]" for k in range(count))
    lines += [f"  let ones = {ones}",
              "  if step = 0 and first = 2", "    let bad = bad + ones", "  end",
              "  if step = 1 and first = 2", f"    let bad = bad + {count} - ones", "  end",
              "  if step ge first",
              "    let hi = one*now + (1 - one)*hi",
              "    let lo = (1 - one)*now + one*lo",
              "    let seen = seen + one",
              "  end",
              "  destroy all",
              "  let step = step + 1",
              "end"]
    if not ends:
        for k in range(count):
            lines += [f"if seen[{k}] = 0 or seen[{k}] = {LATCH_HALVINGS}",
                      "  let bad = bad + 1", "end"]
    lines += ["echo \"bad = $&bad\""]
    lines += [f"let offset{k} = (lo[{k}] + hi[{k}])/2" for k in range(count)]
    lines += [f"echo \"offset{k} = $&offset{k}\"" for k in range(count)]
    name = "latch_mismatch" if mismatch else "latch"
    params = {"itrip_ua": f"{input_ua:.6g}"}
    params.update({key: f"{value:.6g}" for key, value in (network or {}).items()})
    found = values(simulate(name, compose("latch.sp", env, mismatch, instances,
                                          "\n".join(lines) + "\n", params), env))
    if need(found, "bad", name) != 0:
        raise BenchError(f"{name}: a latch was undecided, read an end point the wrong way "
                         "or decided outside its bracket")

    # The bisection finds the reference less fuse current at the decision; I_os is its negative.
    return [{"latch_offset_ua": -need(found, f"offset{k}", name)} for k in range(count)]


def run_trip(env, bank=False):
    """Whole-path nominal trip by the trip bench's own bisection, or the bank's.

    None when the deck reports its bisection invalid, which it does when 1 kOhm does
    not read 0 or 5 kOhm does not read 1; any other missing value fails the bench.
    """
    name = "trip64" if bank else "trip"
    text = compose(ROOT / "benches" / ("bank/trip.sp" if bank else "trip.sp"), env)
    lines = simulate(name, text, env)
    found = values(lines)
    if "trip_kohm" not in found and any("trip bisection invalid" in line for line in lines):
        return None
    return 1e3 * need(found, "trip_kohm", name)


def run_noise(env, r_fuse, switch_ohm, bank=False):
    """Current noise in the fuse leg, integrated over the latch's input bandwidth.

    The test current is injected beside the fuse, so its input-referred noise is scaled by
    the share of it that the switches pass, R_fuse / (R_fuse + R_sw), where R_sw holds
    both of the bank's switches.
    """
    name = "noise64" if bank else "noise"
    resistors = reference_segments(env)
    measures = "\n".join([
        f"noise v(xdut.ofuse, xdut.oref) iin dec 20 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g} 1",
        "setplot noise1",
        "let last = frequency[length(frequency) - 1]",
        "echo \"last_hz = $&last\"",
        "setplot noise2",
        "echo \"inoise_total = $&inoise_total\"",
        "echo \"onoise_total = $&onoise_total\"",
        "let resistors = 0",
    ] + [f"let resistors = resistors + onoise_total_r.xdut.xref.{segment}.x0.rbody^2"
         f" + onoise_total_r.xdut.xref.{segment}.x0.rhead^2" for segment in resistors] + [
        "let share = resistors/onoise_total^2",
        "echo \"resistor_share = $&share\"",
    ]) + "\n"
    text = compose(f"{name}.sp", env, measures=measures, params={"rfuse": f"{r_fuse:.6g}"})
    found = values(simulate(name, text, env))
    last = need(found, "last_hz", name)
    if abs(last / NOISE_STOP_HZ - 1) > 1e-3:
        raise BenchError(f"{name}: the sweep ends at {last:g} Hz, not {NOISE_STOP_HZ:g} Hz")
    total = need(found, "inoise_total", name)
    share = need(found, "resistor_share", name)
    if total <= 0:
        raise BenchError(f"{name}: input noise {total} is not positive")
    if share <= 0:
        raise BenchError(f"{name}: the reference resistor makes no noise")
    return leg_noise_ua(total, r_fuse, switch_ohm), share


def reference_segments(env):
    """Instance names of the reference resistor's current-carrying segments in the netlist."""
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    match = re.search(r"^\.subckt ref_res (\S+) (\S+)\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError("no ref_res subcircuit in the netlist")
    segments = []
    for line in match.group(3).splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and "res_high_po" in line:
            if fields[1] != fields[2]:
                segments.append(fields[0].lower())
    if not segments:
        raise BenchError("ref_res has no resistor segment")
    return segments


def block(env, args):
    """One nominal block run at given inputs, its results printed as figures."""
    if args.block == "switches" and args.bank:
        switches, references = run_bank_switches(env, 1, False, 1)
        results = dict(switches[0], lone_reference_ohm=references[0])
    elif args.block == "switches":
        switches, references = run_switches(env, 1, False, 1)
        results = dict(switches[0], lone_reference_ohm=references[0])
    elif args.block == "frontend":
        found = run_frontend(env, args.itrip_ua)
        results = {"bitline_v": found["bl"], "replica_v": found["sref"]}
    elif args.block == "clamp":
        results = run_clamp(env, 1, False, args.itrip_ua, args.vdrain)[0]
    elif args.block == "mirror":
        mirrors, network = run_mirror(env, 1, False, args.input_ua, admittance=True)
        results = dict(mirrors[0], **network)
    elif args.block == "latch":
        results = run_latch(env, 1, False, args.input_ua, centre_ua=args.centre_ua)[0]
    elif args.block == "trip":
        transistor = run_trip(env, args.bank)
        if transistor is None:
            name = "trip64" if args.bank else "trip"
            raise BenchError(f"{name}: no value for trip_kohm, the bisection was invalid")
        results = {"trip_ohm": transistor}
    else:
        noise_ua, share = run_noise(env, args.rfuse, args.switch_ohm, args.bank)
        results = {"noise_ua": noise_ua, "noise_resistor_share_pct": 100 * share}
    for key, value in results.items():
        print(f"{key} = {value:.9g}")


def cpu_seconds():
    """CPU time of this process and of every ngspice run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_model(env, bank):
    """Every block run at the corner, the parameter file, and the model's figures.

    The bank reads its fuses through mux64 and culfuse64_wired, with every other block
    as in the 16-bit macro, so only the switch, whole-path and noise runs differ.
    """
    corner = env["SIGNOFF_CORNER"]
    print(f"{'bank ' if bank else ''}model bench at {corner}", flush=True)

    # Nominal block runs
    if bank:
        nominal = run_bank_switches(env, 1, False)[0][0]
    else:
        nominal = run_switches(env, 1, False)[0][0]
    itrip_ua = 1e6 * 0.2 / (nominal["reference_ohm"] + trip.replica_switch_ohm(nominal))
    frontend = run_frontend(env, itrip_ua)
    vdrain = 0.5 * (frontend["dfuse"] + frontend["dref"])
    nominal.update(run_clamp(env, 1, False, itrip_ua, vdrain)[0])
    nominal["bitline_v"] = frontend["bl"]
    nominal["replica_v"] = frontend["sref"]
    input_ua = itrip_ua + nominal["fuse_bleed_ua"]
    mirrors, network = run_mirror(env, 1, False, input_ua, admittance=True)
    nominal.update(mirrors[0])
    latch_ua = nominal["fuse_ratio"] * (input_ua + nominal["fuse_keepalive_ua"])
    nominal.update(run_latch(env, 1, False, latch_ua, network)[0])
    del nominal["clamp_offset_mv"]

    # Mismatch runs, one instance a sample
    if bank:
        switches, references = run_bank_switches(env, SWITCH_SAMPLES, True, SAMPLES)
    else:
        switches, references = run_switches(env, SWITCH_SAMPLES, True, SAMPLES)
    clamps = run_clamp(env, SAMPLES, True, itrip_ua, vdrain)
    mirrors = run_mirror(env, SAMPLES, True, input_ua)
    latches = run_latch(env, SAMPLES, True, latch_ua, network, nominal["latch_offset_ua"])
    ratios = [m["reference_ratio"] / m["fuse_ratio"] for m in mirrors]
    keepalives = [m["reference_keepalive_ua"] - m["fuse_keepalive_ua"] for m in mirrors]
    sigma = {
        "ratio_sigma_pct": 100 * spread(ratios, "mirror", "k_r / k_f"),
        "clamp_offset_sigma_mv": spread([c["clamp_offset_mv"] for c in clamps], "clamp", "offset"),
        "bleed_sigma_ua": spread([c["reference_bleed_ua"] - c["fuse_bleed_ua"] for c in clamps],
                                 "clamp", "bleeds"),
        "keepalive_sigma_ua": spread(keepalives, "mirror", "keep-alive"),
        "mirror_correlation": correlation(ratios, keepalives, "mirror", "k_r / k_f and keep-alive"),
        "latch_offset_sigma_ua": spread([l["latch_offset_ua"] for l in latches], "latch", "offset"),
        "reference_sigma_pct": 100 * spread(references, "switches", "R_ref")
                               / nominal["reference_ohm"],
        "switch_sigma_ohm": spread([s["replica_switch_ohm"] - s["switch_ohm"] for s in switches],
                                   "switches", "switches"),
    }
    if bank:
        sigma["group_switch_sigma_ohm"] = spread(
            [s["group_replica_switch_ohm"] - s["group_switch_ohm"] for s in switches],
            "switches", "group switches")

    # Transistor trip, then the noise at that fuse, or at the model's trip if there is none
    transistor = run_trip(env, bank)
    noise_fuse = transistor if transistor else trip.trip_resistance(nominal)
    noise_ua, resistor_share = run_noise(env, noise_fuse, trip.fuse_switch_ohm(nominal), bank)

    # Write, read back and check the parameter file
    record = dict(nominal)
    record.update(sigma)
    record.update({"noise_ua": noise_ua, "noise_band_hz": NOISE_STOP_HZ,
                   "block_samples": SAMPLES, "switch_samples": SWITCH_SAMPLES})
    path = Path(env["SIGNOFF_DIR"]) / "parameters.toml"
    what = "bank trip model" if bank else "trip model"
    parameters.write(path, corner, record,
                     f"{what} parameters at {corner}, written by model/bench.py from block runs")
    read_corner, p = parameters.read(path)
    if read_corner != corner:
        raise BenchError(f"{path} is for {read_corner}, not {corner}")
    if trip.is_bank(p) != bank:
        raise BenchError(f"{path} does not hold the group switches of the {what}")

    # Model figures
    model = trip.trip_resistance(p)
    sigma_ohm = trip.trip_sigma(p)
    read0, read1 = trip.read_levels(p)
    for label, value in trip.sigma_terms(p).items():
        print(f"sigma of {label}: {100 * value / model:.3f} %")
    for label, value in trip.joint_terms(p).items():
        print(f"sigma of {label}: {100 * value / model:.3f} %")
    if bank:
        for name in ("switch_ohm", "group_switch_ohm", "replica_switch_ohm",
                     "group_replica_switch_ohm"):
            print(f"{name} = {p[name]:.5g}")
    print(f"trip_kohm_model = {model / 1e3:.5f}")
    # Leave the error unprinted when the whole path has no trip in its window, so that
    # its row fails for want of a value while the model's own rows are still judged.
    if transistor is None:
        print("whole path: no trip between 1 and 5 kOhm, trip_error_pct not measured")
    else:
        print(f"trip_kohm_transistor = {transistor / 1e3:.5f}")
        print(f"trip_error_pct = {error_pct(model, transistor):.4f}")
    print(f"trip_sigma_pct = {100 * sigma_ohm / model:.4f}")
    print(f"trip_low_kohm = {(model - 3 * sigma_ohm) / 1e3:.5f}")
    print(f"trip_high_kohm = {(model + 3 * sigma_ohm) / 1e3:.5f}")
    print(f"noise_ua = {noise_ua:.6g}")
    print(f"noise_resistor_share_pct = {100 * resistor_share:.4g}")
    print(f"noise_misread_log10_1k = {float(trip.log10_misread(p, 1000.0, True)):.6g}")
    print(f"noise_misread_log10_5k = {float(trip.log10_misread(p, 5000.0, True)):.6g}")
    print(f"read0_max_kohm = {read0 / 1e3:.5f}")
    print(f"read1_min_kohm = {read1 / 1e3:.5f}")
    print(f"misread_log10 = {trip.log10_misread_rate(p, POPULATION, SEED):.6g}")
    if not bank:
        return

    # Misread of a redundant bit beside a single fuse of the same value
    # Two decimals keep log10 2 visible between a 0 bit and an intact fuse at any magnitude.
    rates = {
        "misread_log10_intact_fuse": trip.log10_fuse_misread_rate(p, False, POPULATION, SEED),
        "misread_log10_blown_fuse": trip.log10_fuse_misread_rate(p, True, POPULATION, SEED),
        "misread_log10_bit0": trip.log10_bit_misread_rate(p, 0, POPULATION, SEED),
        "misread_log10_bit1": trip.log10_bit_misread_rate(p, 1, POPULATION, SEED),
    }
    for name, value in rates.items():
        print(f"{name} = {value:.2f}")

    # CPU time, the model's own arithmetic included
    for name, seconds in RUNS:
        print(f"cpu time of {name}: {seconds:.1f} s")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--block", choices=["switches", "frontend", "clamp", "mirror", "latch",
                                            "trip", "noise"],
                        help="run one block at the inputs below instead of the whole model")
    parser.add_argument("--bank", action="store_true",
                        help="read through the bank's mux64 and culfuse64_wired")
    parser.add_argument("--itrip-ua", type=float, default=80.0, help="leg current")
    parser.add_argument("--vdrain", type=float, default=1.0, help="mirror diode level")
    parser.add_argument("--input-ua", type=float, default=90.0,
                        help="mirror input, or latch input current")
    parser.add_argument("--centre-ua", type=float, default=None,
                        help="latch offset to centre the bisection on, with no end points read")
    parser.add_argument("--rfuse", type=float, default=2400.0, help="fuse for the noise run")
    parser.add_argument("--switch-ohm", type=float, default=100.0,
                        help="fuse switch, both switches in the bank")
    args = parser.parse_args()
    env = environment()
    if args.block:
        block(env, args)
        return
    run_model(env, args.bank)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, parameters.ParameterError) as error:
        print(f"error: {error}", flush=True)
        sys.exit(1)
