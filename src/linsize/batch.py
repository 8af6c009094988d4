"""Batch evaluator: many candidates at many points through one ngspice process a corner and finger structure."""

import concurrent.futures
import dataclasses
import math
import os
import re
import resource
import subprocess
from pathlib import Path

from . import arrangement, kit, sizing, spec

BOLTZMANN_OVER_Q = 8.617333262e-5
RUN_SECONDS = 1800
ROWS = ("pair", "load", "sink", "driver")
# Lines that void a point, and those after which ngspice may hold a stale deck, so that the process restarts.
VOIDS = re.compile(r"(?i)\b(error|fatal|abort|aborted|singular|failed|no such vector|timestep too small)\b")
STALE = re.compile(r"(?i)(could not find a valid modelname|error on line|unknown subckt|reset failed|"
                   r"parameter value out of range|undefined parameter|no circuit loaded)")
HARMLESS = re.compile(r"(?i)dynamic gmin stepping failed")
FIGURES = ("idd_ua", "gain_db", "gbw_mhz", "pm_deg", "ugf_mhz", "tail_ratio", "zero_ratio", "swing_vpp",
           "slew_est", "gm_m1", "gm_m3", "rz_ohm") + tuple(f"headroom_m{index}" for index in range(1, 9))
# Printed only at the points given as stretch points, with the noise and psrr benches' own circuit and measures.
STRETCH_FIGURES = ("noise_nv", "psrr_db")


class BatchError(RuntimeError):
    pass


# CANDIDATES
def parameters(design):
    """The sizes that one deck of a finger structure leaves free, as ngspice parameters."""
    values = {}
    for row in design.rows:
        first = design.device(row.devices[0])
        values[f"wf_{row.name}"], values[f"l_{row.name}"] = first.wf, first.l
    capacitor, resistor = design.capacitors[0], design.resistors[0]
    values.update(cm_w=capacitor.w, cm_l=capacitor.l, rz_l=resistor.l)
    return values


def out_of_bin(design, candidate):
    """Why a candidate's sizes have no model in the kit, or None."""
    for row in design.rows:
        limits = kit.MOS[row.kind]
        wf, length = candidate.get(f"wf_{row.name}"), candidate.get(f"l_{row.name}")
        for name, value, least in ((f"wf_{row.name}", wf, limits["min_w"]), (f"l_{row.name}", length, limits["min_l"])):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                return f"{name} = {value!r} is no size"
            if value < least - 1e-9:
                return f"{name} = {value:g} um is under the {least:g} um that {row.kind} has a model for"
    mim = kit.MIM[design.capacitors[0].kind]
    for name in ("cm_w", "cm_l"):
        value = candidate.get(name)
        if not isinstance(value, (int, float)) or not mim["min_side"] <= value <= mim["max_side"]:
            return f"{name} = {value!r} is outside {mim['min_side']:g} to {mim['max_side']:g} um"
    value = candidate.get("rz_l")
    if not isinstance(value, (int, float)) or value < kit.RESISTOR[design.resistors[0].kind]["min_l"]:
        return f"rz_l = {value!r} is under the resistor's least length"
    return None


def structure(design):
    """What one deck fixes: the finger counts, dummies, patterns and folds of every row, the count of MiM cells and
    the resistor's orientation."""
    rows = tuple((row.name, row.pattern, row.dummies, row.folds,
                  tuple(design.device(name).fingers for name in row.devices)) for row in design.rows)
    passives = tuple((part.name, part.cells) for part in design.capacitors)
    passives += tuple((part.name, part.orientation) for part in design.resistors)
    return rows + passives


# DECK
def groups(row, design):
    """The row's fingers gathered where they are one device electrically: the same device, gate and body, the same
    two strip nets in either order, and the same sa and sb in either order, since the model's stress terms are
    symmetric in them. Each group is one instance with m, which ngspice expands at the same cost as one finger."""
    found = {}
    for finger in arrangement.fingers(row, design):
        ends = tuple(sorted((finger.index, finger.gates - 1 - finger.index)))
        key = (finger.device, finger.nets["g"], finger.nets["b"], tuple(sorted((finger.nets["d"], finger.nets["s"]))),
               ends)
        found.setdefault(key, []).append(finger)
    out, counts = [], {}
    for fingers in found.values():
        label = fingers[0].device or f"D{row.name}"
        counts[label] = counts.get(label, 0) + 1
        out.append((f"{label}_{counts[label]}", fingers[0], len(fingers)))
    return out


def instances(design):
    """The instance names of each device in the batch deck."""
    out = {}
    for row in design.rows:
        for name, finger, _ in groups(row, design):
            if finger.device:
                out.setdefault(finger.device, []).append(name)
    return out


def subcircuit(design):
    """The OTA with every size a parameter, with the fingers that the netlist writer draws gathered into groups."""
    lines = [f".subckt {design.block} {' '.join(design.ports)}"]
    for row in design.rows:
        wf, length = f"wf_{row.name}", f"l_{row.name}"
        for name, finger, count in groups(row, design):
            index, gates = finger.index, finger.gates
            terminals = " ".join(finger.nets[terminal] for terminal in sizing.TERMINALS)
            strip = arrangement.STRIP_UM
            lines.append(f"X{name} {terminals} {kit.model_name(row.kind)} w={{{wf}}} l={{{length}}} nf=1 "
                         f"ad={{{wf}*{strip}}} as={{{wf}*{strip}}} pd={{2*({wf}+{strip})}} ps={{2*({wf}+{strip})}} "
                         f"nrd={{{strip}/{wf}}} nrs={{{strip}/{wf}}} sa={{{strip}+{index}*({length}+{strip})}} "
                         f"sb={{{strip}+{gates - 1 - index}*({length}+{strip})}} sd=0 m={count}")
    capacitor, resistor = design.capacitors[0], design.resistors[0]
    for name in capacitor.instances:
        lines.append(f"X{name} {capacitor.top} {capacitor.bottom} {kit.model_name(capacitor.kind)} "
                     "w={cm_w} l={cm_l}")
    lines.append(f"X{resistor.name} {resistor.r0} {resistor.r1} {resistor.body} {kit.model_name(resistor.kind)} "
                 "l={rz_l}")
    lines.append(f".ends {design.block}")
    return lines


def conditions(design, corner):
    """The bench's input common mode and bias current from the block's own conditions, and the load from the
    point's corner of the specification."""
    return {"vcm": design.conditions["vcm"], "iref": design.conditions["ibias_ua"] * 1e-6, "cload": corner.cload}


def corner_of(point, corners):
    for corner in corners:
        if corner.name == point.corner:
            return corner
    raise BatchError(f"no corner named {point.corner}")


BENCH = """\
* Three copies of the OTA: follower with a voltage probe, follower with a current probe, open loop with an RC loop
.param vdd=1.2
{parameters}
{subcircuit}
Vdda vdda 0 {{vdd}}
Irefa vdda iba {{iref}}
Vina inpa 0 {{vcm}}
Xa inpa inna outa iba vdda 0 {block}
Cloada outa 0 {{cload}}
Vpra inna outa dc 0 ac 1
Vddb vddb 0 {{vdd}}
Irefb vddb ibb {{iref}}
Vinb inpb 0 {{vcm}}
Xb inpb innb outb ibb vddb 0 {block}
Cloadb outb 0 {{cload}}
Vprb innb outb dc 0 ac 0
Iprb 0 outb dc 0 ac 1
Vddc vddc 0 dc {{vdd}} ac 0
Irefc vddc ibc {{iref}}
Vinc inpc 0 dc {{vcm}} ac 1
Rcc outc innc 1T
Ccc innc 0 1
Xc inpc innc outc ibc vddc 0 {block}
Cloadc outc 0 {{cload}}
* RZ's resistance parameter stays at the model's own temperature, so a copy of RZ across 1 V gives it from its current.
Vrzs rzs 0 1
Xrzs rzs 0 0 {resistor} l={{rz_l}}
"""

POINT = """\
echo "BEGIN {tag}"
{alters}
reset
* reset puts the circuit back at 27 C, so the temperature follows it.
option temp={temp:g}
op
let idd_ua = -i(vdda)*1e6
let rz_ohm = -1/i(vrzs)
print idd_ua rz_ohm
set rz_value = "$&rz_ohm"
{headroom}
ac dec 20 1 1g
let tv = -v(outa)/v(inna)
let forward = -i(vprb)
let ti = (1 - forward)/forward
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac ugf when tdb=0
meas ac phase_at_ugf find tph when tdb=0
let pm_deg = 180 + phase_at_ugf
let gain = vdb(outc)
meas ac gain_db find gain at=1
meas ac crossing when gain=0
let gbw_mhz = crossing/1e6
let ugf_mhz = ugf/1e6
print gain_db gbw_mhz pm_deg ugf_mhz
{derived}
{stretch}echo "END {tag}"
"""

STRETCH = """\
noise v(outc) vinc lin 1 100k 100k
let noise_nv = inoise_spectrum*1e9
print noise_nv
ac lin 1 10k 10k
let differential = mag(v(outc))
set differential = "$&differential"
alter vinc ac = 0
alter vddc ac = 1
ac lin 1 10k 10k
let supply = mag(v(outc))
let psrr_db = db($differential/supply)
print psrr_db
"""

# SWING
# Copy d runs in a deck of its own, because in the deck of copies a to c it changes the Newton iterations of their
# shared op and so their last printed digits. That deck runs without HSPICE compatibility, because in that mode
# ngspice 45 solves every point of a DC sweep from scratch, which at many corners takes gmin stepping at most
# points. Copy d's op reads the same ten digits in both modes at every process.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"
SWING_SPICEINIT = "set ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"
SWING_STEP = 0.006  # V, within 1 mV of a 0.5 mV step on the committed sizing at any offset of the grid
SWING_BENCH = """\
* Copy d in the swing bench's inverting gain of -1, swept at DC over the bench's input range
.param vdd=1.2
{parameters}
{subcircuit}
Vddd vddd 0 {{vdd}}
Irefd vddd ibd {{iref}}
Vcmd inpd 0 {{vcm}}
Vind vind 0 {{vcm}}
Rind vind innd 100k
Rfbd innd outd 100k
Xd inpd innd outd ibd vddd 0 {block}
Cloadd outd 0 {{cload}}
* At the default reltol, the Newton error of each point moved the figure by up to 1.9 mV at steps of 5 to 8 mV
.options reltol=1e-6
"""

# The swing bench's measures, with the sweep's input in place of the ramp's time.
SWING_POINT = """\
echo "BEGIN {tag}"
{alters}
reset
option temp={temp:g}
dc vind {start:.6g} {stop:.6g} {step:g}
let slope = deriv(v(outd))
meas dc in_mid when v(outd)=v(inpd) fall=1
meas dc slope_mid find slope at=$&in_mid
let off_band = abs(slope/slope_mid - 1)
let band_start = off_band[0]
let band_end = off_band[length(off_band) - 1]
if band_start < 0.05 | band_end < 0.05
  echo "Error: the sweep ends inside the 5% slope band, so the swing is not measured"
end
meas dc in_high when off_band=0.05 fall=last to=$&in_mid
meas dc in_low when off_band=0.05 rise=1 from=$&in_mid
meas dc out_high find v(outd) at=$&in_high
meas dc out_low find v(outd) at=$&in_low
let swing_vpp = out_high - out_low
print swing_vpp
echo "END {tag}"
"""


def _total(design, name, quantity):
    """The sum of one op quantity over every instance of a device in copy a; ngspice's figures include m."""
    model = kit.model_name(design.device(name).kind)
    return " + ".join(f"@m.xa.x{instance.lower()}.m{model}[{quantity}]" for instance in instances(design)[name])


def derived_commands(design):
    """Tail current against its mirror value, the zero against the loop's crossing, the slew estimate, and the
    pair's and load's transconductance for the offset estimate, from copy a's operating point."""
    tail, bias = design.device("M5"), design.device("M6")
    cells = " + ".join(f"@c.xa.x{name.lower()}.c1[capacitance]" for name in design.capacitors[0].instances)
    lines = [f"let i_tail = {_total(design, 'M5', 'id')}",
             f"let tail_ratio = i_tail*{bias.fingers}/({{iref}}*{tail.fingers})",
             f"let gm_driver = {_total(design, 'M8', 'gm')}",
             f"let cm_f = {cells}",
             "let zero_ratio = 1/(2*pi*cm_f*abs($rz_value - 1/gm_driver))/ugf",
             f"let gm_m1 = {_total(design, 'M1', 'gm')}",
             f"let gm_m3 = {_total(design, 'M3', 'gm')}",
             f"let i_stage = {_total(design, 'M7', 'id')}",
             "let slew_est = min(i_tail/cm_f, i_stage/({cload} + cm_f))/1e6",
             "print tail_ratio zero_ratio slew_est gm_m1 gm_m3"]
    return "\n".join(lines)


def point_values(design, candidate, point, corner):
    return {**parameters(design), **conditions(design, corner), **candidate, "vdd": point.vdd}


def alter_lines(values):
    """Every parameter is set again at every point, because alterparam holds a value until it is set anew."""
    return "\n".join(f"alterparam {name}={value:g}" for name, value in sorted(values.items()))


def point_commands(design, tag, candidate, point, corner, stretch=False):
    values = point_values(design, candidate, point, corner)
    floor = 4 * BOLTZMANN_OVER_Q * (point.temp + 273.15)
    headroom = []
    for device in design.devices:
        model = f"@m.xa.x{device.name.lower()}_1.m{kit.model_name(device.kind)}"
        headroom.append(f"let headroom_{device.name.lower()} = abs({model}[vds]) - max(abs({model}[vdsat]), {floor:.6g})")
    headroom.append("print " + " ".join(f"headroom_{device.name.lower()}" for device in design.devices))
    derived = derived_commands(design).replace("{iref}", f"{values['iref']:g}").replace(
        "{vdd}", f"{point.vdd:g}").replace("{cload}", f"{values['cload']:g}")
    extra = STRETCH if stretch else ""
    return POINT.format(tag=tag, alters=alter_lines(values), temp=point.temp, headroom="\n".join(headroom),
                        derived=derived, stretch=extra)


def deck(design, models, jobs_list, corners, stretch=()):
    """The deck of one process: the parametric OTA three times and one block of commands a job, each with the
    conditions of its point's corner."""
    if not jobs_list:
        raise BatchError("a deck needs one job or more")
    start = {**parameters(design), **conditions(design, corner_of(jobs_list[0][2], corners))}
    head = BENCH.format(parameters=".param " + " ".join(f"{name}={value:g}" for name, value in start.items()),
                        subcircuit="\n".join(subcircuit(design)), block=design.block,
                        resistor=kit.model_name(design.resistors[0].kind))
    control = [point_commands(design, tag, candidate, point, corner_of(point, corners), point in stretch)
               for tag, candidate, point in jobs_list]
    return f"{head}.include {models}\n.control\n" + "".join(control) + ".endc\n.end\n"


def swing_range(vcm, vdd):
    """The swing bench's ramp, from 2 vcm - vdd - 0.1 to 2 vcm + 0.1."""
    return 2 * vcm - vdd - 0.1, 2 * vcm + 0.1


def swing_commands(design, tag, candidate, point, corner):
    values = point_values(design, candidate, point, corner)
    start, stop = swing_range(values["vcm"], point.vdd)
    return SWING_POINT.format(tag=tag, alters=alter_lines(values), temp=point.temp, start=start, stop=stop,
                              step=SWING_STEP)


def swing_deck(design, models, jobs_list, corners):
    """The deck of copy d for the same jobs as deck(), one sweep a job."""
    if not jobs_list:
        raise BatchError("a deck needs one job or more")
    start = {**parameters(design), **conditions(design, corner_of(jobs_list[0][2], corners))}
    head = SWING_BENCH.format(parameters=".param " + " ".join(f"{name}={value:g}" for name, value in start.items()),
                              subcircuit="\n".join(subcircuit(design)), block=design.block)
    control = [swing_commands(design, tag, candidate, point, corner_of(point, corners))
               for tag, candidate, point in jobs_list]
    return f"{head}.include {models}\n.control\n" + "".join(control) + ".endc\n.end\n"


def sizes(design, candidates):
    """Every (wf, l) in um that the candidates give each transistor kind, for cutting the model file."""
    found = {}
    for candidate in candidates:
        values = {**parameters(design), **candidate}
        for row in design.rows:
            found.setdefault(row.kind, set()).add((values[f"wf_{row.name}"], values[f"l_{row.name}"]))
    return {kind: sorted(pairs) for kind, pairs in found.items()}


# RUNS
def parse(text, tags):
    """Figures of each tag, None for a voided point, and the first tag after which the deck may be stale."""
    results, stale = {}, None
    for tag in tags:
        match = re.search(rf"(?ms)^BEGIN {re.escape(tag)}$(.*?)^END {re.escape(tag)}$", text)
        if not match:
            results[tag] = None
            continue
        body = match[1]
        lines = [line for line in body.splitlines() if VOIDS.search(line) and not HARMLESS.search(line)]
        if lines:
            results[tag] = None
            if stale is None and any(STALE.search(line) for line in lines):
                stale = tag
            continue
        found = {}
        for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", body):
            try:
                found.setdefault(name, []).append(float(value))
            except ValueError:
                found.setdefault(name, []).append(math.nan)
        results[tag] = found
    return results, stale


def joined(first, second, tags):
    """Both decks' figures of each tag, None where either voided it, and the earlier of their stale tags."""
    (found, stale), (more, more_stale) = first, second
    results = {tag: None if found[tag] is None or more[tag] is None else {**found[tag], **more[tag]} for tag in tags}
    stales = [tag for tag in (stale, more_stale) if tag is not None]
    return results, min(stales, key=tags.index) if stales else None


def run_deck(folder, name, text, spiceinit=SPICEINIT):
    """The log of one deck run in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)
    try:
        # With -o, ngspice writes its messages and the deck's output to one file in order, so every error lands
        # between the tags of the point that raised it.
        subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=folder, capture_output=True,
                       text=True, timeout=RUN_SECONDS, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    except FileNotFoundError:
        raise BatchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BatchError(f"{folder}: ngspice ran past {RUN_SECONDS} s") from None
    return log.read_text(errors="replace") if log.is_file() else ""


def run_process(folder, design, models, jobs_list, corners, stretch=()):
    folder = Path(folder)
    tags = [tag for tag, _, _ in jobs_list]
    main = run_deck(folder, "batch", deck(design, models, jobs_list, corners, stretch))
    swing = run_deck(folder / "swing", "swing", swing_deck(design, models, jobs_list, corners), SWING_SPICEINIT)
    return joined(parse(main, tags), parse(swing, tags), tags)


def run_corner(folder, design, section, jobs_list, corners, stretch=()):
    """Every job at one model section, restarting ngspice after a point that may have left a stale deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = folder / "models.spice"
    kit.write_section(section[0], models, passives=section[1],
                      sizes=sizes(design, [candidate for _, candidate, _ in jobs_list]))
    results, remaining, attempt = {}, list(jobs_list), 0
    while remaining:
        found, stale = run_process(folder / f"run_{attempt}", design, models.resolve(), remaining, corners, stretch)
        tags = [tag for tag, _, _ in remaining]
        cut = len(remaining) if stale is None else tags.index(stale) + 1
        for tag in tags[:cut]:
            results[tag] = found[tag]
        remaining, attempt = remaining[cut:], attempt + 1
    return results


@dataclasses.dataclass
class Outcome:
    figures: dict          # figure name: {point: [values]}, NaN where a point was voided
    reasons: list          # why a candidate was left out before ngspice


FIGURE_OF_ROW = {"ac.gain_db": "gain_db", "ac.gbw_mhz": "gbw_mhz", "loop.pm_deg": "pm_deg", "op.idd_ua": "idd_ua"}


def evaluate(design, candidates, points, corners, folder="build/batch", jobs=1, progress=None, stretch=()):
    """Binding figures of each candidate at each point. Candidates share the design's finger structure."""
    return evaluate_designs([(design, candidate) for candidate in candidates], points, corners, folder, jobs, progress,
                            stretch)


def evaluate_designs(pairs, points, corners, folder="build/batch", jobs=1, progress=None, stretch=()):
    """Figures of each (design, candidate) at each point, and the stretch figures at the stretch points too.

    One ngspice process runs a model section for every design of one finger structure."""
    names = FIGURES + STRETCH_FIGURES
    outcomes = [Outcome({name: {} for name in names}, []) for _ in pairs]
    work, shapes = {}, {}
    for index, (design, candidate) in enumerate(pairs):
        reason = out_of_bin(design, candidate)
        if reason:
            outcomes[index].reasons.append(reason)
            for name in names:
                outcomes[index].figures[name] = {point: [math.nan] for point in points}
            continue
        shape = shapes.setdefault(structure(design), len(shapes))
        for point in points:
            corner = corner_of(point, corners)
            # A missing or garbled load stops the run here, before any ngspice starts.
            conditions(design, corner)
            tag = f"{index} {point.corner} {point.temp:g} {point.vdd:g}"
            key = (shape, corner.process, corner.passives)
            work.setdefault(key, (design, []))[1].append((tag, candidate, point))
    stretch = frozenset(stretch)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {key: pool.submit(run_corner, Path(folder) / f"s{key[0]}_{key[1]}_{key[2]}", design, key[1:],
                                    jobs_list, corners, stretch)
                   for key, (design, jobs_list) in work.items()}
        for done, future in enumerate(concurrent.futures.as_completed(futures.values()), 1):
            if progress:
                progress(done, len(futures))
            for tag, found in future.result().items():
                index, corner, temp, vdd = tag.split()
                point = spec.Point(corner, float(temp), float(vdd))
                for name in FIGURES + (STRETCH_FIGURES if point in stretch else ()):
                    values = (found or {}).get(name) or [math.nan]
                    outcomes[int(index)].figures[name][point] = values
    return outcomes


# FINALISTS
SLEW_BENCH = Path(__file__).resolve().parents[2] / "benches/ota/slew.sp"


PARAM_ENTRY = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


def without_params(line, names):
    """A bench's .param line less the entries of the given names; None when no entry is left."""
    words = line.split(None, 1)
    if not words or words[0].lower() != ".param":
        return line
    kept = [entry[0] for entry in PARAM_ENTRY.finditer(words[1] if len(words) > 1 else "")
            if entry[1].lower() not in names]
    return ".param " + " ".join(kept) if kept else None


def bench_deck(design, candidate, point, corner, models, bench=SLEW_BENCH):
    """One of the sign-off's benches on the parametric OTA: its lines after the title, with the models, the
    temperature, the supply, the conditions of the point's corner and the candidate's sizes."""
    if not Path(bench).is_file():
        raise BatchError(f"{bench}: no bench")
    values = {**conditions(design, corner), **parameters(design), **candidate}
    # ngspice takes the last .param of a name, so the bench's own copies of ours go.
    supplied = {name.lower() for name in values} | {"vdd"}
    body = [without_params(line, supplied) for line in Path(bench).read_text().splitlines()[1:]
            if line.strip().lower() != ".end"]
    head = [f"* {Path(bench).name} on a candidate", f".param vdd={point.vdd:g}",
            ".param " + " ".join(f"{name}={value:g}" for name, value in values.items()),
            *subcircuit(design), f".include {models}", f".temp {point.temp:g}"]
    return "\n".join(head + [line for line in body if line is not None] + [".end"]) + "\n"


def run_bench(folder, design, candidate, point, corner, name, bench=SLEW_BENCH):
    """Every value that the bench prints under name at the point's corner, or NaN where the run fails or prints
    none."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = folder / "models.spice"
    kit.write_section(corner.process, models, passives=corner.passives, sizes=sizes(design, [candidate]))
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "bench.sp").write_text(bench_deck(design, candidate, point, corner, models.resolve(), bench))
    try:
        subprocess.run(["ngspice", "-b", "-o", "bench.log", "bench.sp"], cwd=folder, capture_output=True, text=True,
                       timeout=RUN_SECONDS, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    except FileNotFoundError:
        raise BatchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        return [math.nan]
    text = (folder / "bench.log").read_text(errors="replace") if (folder / "bench.log").is_file() else ""
    if any(VOIDS.search(line) and not HARMLESS.search(line) for line in text.splitlines()):
        return [math.nan]
    found = [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)]
    return found or [math.nan]


def bench_figures(pairs, points, corners, name, folder="build/bench_runs", jobs=1, bench=SLEW_BENCH):
    """The least value that a bench prints under name, for each (design, candidate) over the points."""
    work = [(index, point, corner_of(point, corners)) for index in range(len(pairs)) for point in points]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(lambda job: run_bench(
            Path(folder) / f"c{job[0]}_{job[1].corner}", pairs[job[0]][0], pairs[job[0]][1], job[1], job[2], name,
            bench), work))
    least = [math.inf] * len(pairs)
    for (index, _, _), values in zip(work, found):
        for value in values:
            least[index] = math.nan if math.isnan(value) or math.isnan(least[index]) else min(least[index], value)
    return least


# SPEED
def _children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def one_deck_a_point(design, candidate, point, corner, folder):
    """The same evaluation as the batch's, in a deck of its own that loads the models through .lib."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = kit.pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    jobs_list = [("0", candidate, point)]
    texts = [make(design, library, jobs_list, [corner]).replace(f".include {library}\n",
                                                                 f".lib {library} {corner.process}\n")
             for make in (deck, swing_deck)]
    main = run_deck(folder, "point", texts[0])
    swing = run_deck(folder / "swing", "point", texts[1], SWING_SPICEINIT)
    found, _ = joined(parse(main, ["0"]), parse(swing, ["0"]), ["0"])
    return found["0"]


def benchmark(design, candidates, points, corners, folder="build/bench", jobs=1):
    """Evaluations per core-second with the batch evaluator and with one deck a point, on the same work."""
    by_name = {corner.name: corner for corner in corners}
    if any(by_name[point.corner].passives != "nom" for point in points):
        raise BatchError("the benchmark runs at corners with nominal passives, which .lib of one section gives")
    count = len(candidates) * len(points)
    start = _children_seconds()
    outcomes = evaluate(design, candidates, points, corners, Path(folder) / "batch", jobs)
    batch_seconds = _children_seconds() - start
    start = _children_seconds()
    singles = []
    for index, candidate in enumerate(candidates):
        for number, point in enumerate(points):
            singles.append(one_deck_a_point(design, candidate, point, by_name[point.corner],
                                            Path(folder) / f"single_{index}_{number}"))
    single_seconds = _children_seconds() - start
    agree = all(found is not None and math.isclose(found["pm_deg"][-1], outcome.figures["pm_deg"][point][-1],
                                                   abs_tol=1e-3)
                for found, (outcome, point) in zip(singles, [(outcome, point) for outcome in outcomes
                                                              for point in points]))
    return {"evaluations": count, "batch_rate": count / batch_seconds, "single_rate": count / single_seconds,
            "ratio": single_seconds / batch_seconds, "agree": agree}
