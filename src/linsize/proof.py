"""Proof of the equation engine against ngspice on sizings drawn with a fixed seed."""

import concurrent.futures
import dataclasses
import datetime
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import arrangement, engine, kit, netlist, sizing, space, spec

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "designs/ota/proof"
TEMPLATE = ROOT / "designs/ota/sizing.toml"
CONFIGURATION = ROOT / "signoff/ota.toml"
PROCESS = "tt"
TEMPERATURE = 27.0
NOISE_FREQUENCIES = (1e3, 1e5)
THERMAL_VOLTAGE = engine.BOLTZMANN * (TEMPERATURE + engine.KELVIN) / 1.602176634e-19
RUN_SECONDS = 600

# TOLERANCES
# Set before the first run and never widened after one: gain in dB, phase in degrees, the rest relative.
TOLERANCES = {
    "gain_db": ("absolute", 1.0),
    "gbw": ("relative", 0.15),
    "ugf": ("relative", 0.15),
    "pm_deg": ("absolute", 3.0),
    "pm_p3_deg": ("absolute", 3.0),
    "zero": ("relative", 0.25),
    "thermal_1k": ("relative", 0.25),
    "flicker_1k": ("relative", 0.25),
    "thermal_100k": ("relative", 0.25),
    "flicker_100k": ("relative", 0.25),
}
UNITS = {"gain_db": "dB", "gbw": "MHz", "ugf": "MHz", "pm_deg": "deg", "pm_p3_deg": "deg", "zero": "MHz",
         "thermal_1k": "nV/rtHz", "flicker_1k": "nV/rtHz", "thermal_100k": "nV/rtHz", "flicker_100k": "nV/rtHz"}
SCALE = {"gbw": 1e-6, "ugf": 1e-6, "zero": 1e-6, "thermal_1k": 1e9, "flicker_1k": 1e9,
         "thermal_100k": 1e9, "flicker_100k": 1e9}

PARAMETERS = ("gm", "gds", "vds", "vdsat", "vgs", "vbs", "id", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo",
              "capbd", "capbs")
ERROR_LINE = re.compile(r"(?im)^.*\b(error|fatal|aborted|singular|timestep too small|failed!?)\b.*$")
HARMLESS = re.compile(r"(?i)dynamic gmin stepping failed")
NOISE_NAMES = (
    (re.compile(r"onoise\.m\.xdut\.[^.]+\.m[^.]+\.(\w+)"), "device"),
    (re.compile(r"onoise\.m\.xdut\.[^.]+\.m[^.]+"), None),
    (re.compile(r"onoise_r\.xdut\.[\w.]+_thermal"), "thermal"),
    (re.compile(r"onoise_r\.xdut\.[\w.]+_1overf"), "flicker"),
    (re.compile(r"onoise_r\.xdut\.[\w.]+"), None),
    (re.compile(r"onoise_[a-z]\w*_(thermal|1overf)"), "bench"),
    (re.compile(r"onoise_[a-z]\w*"), None),
)


class ProofError(RuntimeError):
    pass


# COMPARISON
def compare(figure, predicted, simulated):
    """Error of the engine against ngspice and whether it lies within the figure's tolerance."""
    if figure not in TOLERANCES:
        raise ProofError(f"no tolerance for {figure!r}")
    kind, limit = TOLERANCES[figure]
    if predicted is None or simulated is None or not (math.isfinite(predicted) and math.isfinite(simulated)):
        return math.nan, False
    if kind == "absolute":
        error = predicted - simulated
    else:
        if simulated == 0 or (predicted > 0) != (simulated > 0):
            return math.inf, False
        error = predicted / simulated - 1
    return error, abs(error) <= limit


# DECKS
def finger_names(design):
    """ngspice's name of every transistor finger's model instance, by device."""
    names = {}
    for device in design.devices:
        model = kit.model_name(device.kind)
        names[device.name] = [f"m.xdut.x{device.name.lower()}_{finger}.m{model}" for finger in range(1, device.fingers + 1)]
    return names


def mim_names(design):
    """ngspice's name of the capacitance of each of CM's cells."""
    return [f"@c.xdut.x{name.lower()}.c1[capacitance]" for name in design.capacitors[0].instances]


def typical_load(configuration=CONFIGURATION):
    """The load of the typical corner of the specification, in farads."""
    _, corners = spec.load(configuration)
    for corner in corners:
        if corner.name == PROCESS:
            return corner.cload
    raise ProofError(f"{configuration}: no corner named {PROCESS}")


def open_loop_deck(design, models, cload):
    """The open-loop deck with the block's own vcm and iref and the given load."""
    probes = [f"print @{name}[{parameter}]" for names in finger_names(design).values() for name in names
              for parameter in PARAMETERS]
    probes += ["print " + " ".join(mim_names(design)),
               "print @r.xdut.xrz.x0.rbody[resistance] @r.xdut.xrz.x0.rhead[resistance]"]
    text = (DECKS / "open_loop.sp").read_text()
    for marker in ("* PROBES\n", ".include models.spice\n", "* CONDITIONS\n"):
        if marker not in text:
            raise ProofError(f"{DECKS / 'open_loop.sp'} has lost its line {marker.strip()!r}")
    conditions = (f".param vcm={design.conditions['vcm']:g} iref={design.conditions['ibias_ua'] * 1e-6:g} "
                  f"cload={cload:g}\n")
    text = text.replace(".include models.spice\n", f".include {models}\n").replace("* CONDITIONS\n", conditions)
    return text.replace("* PROBES\n", "\n".join(probes) + "\n")


def device_noise_deck(design, operating, models):
    """One finger of each device at its own operating point, with a noise run at each proof frequency."""
    fingers, runs = [], ["op", 'echo "BEGIN currents"']
    drawn = {finger.name: finger for row in design.rows for finger in arrangement.fingers(row, design)}
    for device in design.devices:
        first = operating[device.name][0]
        tag = device.name.lower()
        sign = 1 if kit.MOS[device.kind]["polarity"] == "n" else -1   # the op prints a PMOS in NMOS signs
        nets = {"d": f"d_{tag}", "g": f"g_{tag}", "s": "0", "b": f"b_{tag}"}
        fingers += [f"Vg_{tag} g_{tag} 0 dc {sign * first['vgs']:.10g} ac 1",
                    f"Vd_{tag} d_{tag} 0 dc {sign * first['vds']:.10g}",
                    f"Vb_{tag} b_{tag} 0 dc {sign * first['vbs']:.10g}",
                    f"H_{tag} sense_{tag} 0 Vd_{tag} 1",
                    netlist.finger_line(f"_{tag}", nets, device.kind, device.wf, device.l,
                                        drawn[f"{device.name}_1"].sa, drawn[f"{device.name}_1"].sb)]
        runs.append(f"print @m.x_{tag}.m{kit.model_name(device.kind)}[id]")
    runs.append('echo "END currents"')
    for device in design.devices:
        tag = device.name.lower()
        for frequency in NOISE_FREQUENCIES:
            runs += [f"noise v(sense_{tag}) vg_{tag} lin 1 {frequency:g} {frequency:g} 1",
                     f'echo "BEGIN finger {device.name} {frequency:g}"', "print all",
                     f'echo "END finger {device.name} {frequency:g}"']
    text = (DECKS / "device_noise.sp").read_text()
    for marker in (".include models.spice\n", ".include fingers.spice\n", "* NOISE RUNS\n"):
        if marker not in text:
            raise ProofError(f"{DECKS / 'device_noise.sp'} has lost its line {marker.strip()!r}")
    text = text.replace(".include models.spice\n", f".include {models}\n")
    text = text.replace(".include fingers.spice\n", "\n".join(fingers) + "\n")
    return text.replace("* NOISE RUNS\n", "\n".join(runs) + "\n")


def run_ngspice(folder, deck_name):
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1"),
                              timeout=RUN_SECONDS)
    except FileNotFoundError:
        raise ProofError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ProofError(f"{folder / deck_name}: ngspice ran past {RUN_SECONDS} s") from None
    (folder / f"{deck_name}.log").write_text(done.stdout + "\n* STDERR\n" + done.stderr)
    if done.returncode != 0:
        raise ProofError(f"{folder / deck_name}: ngspice exit {done.returncode}: {done.stderr.strip()[-300:]}")
    return done.stdout, done.stderr


# PARSING
def blocks(text):
    """The 'name = value' lines between each BEGIN and END tag, by tag."""
    found = {}
    for tag, body in re.findall(r"(?ms)^BEGIN (.+?)\n(.*?)^END \1$", text):
        if tag in found:
            raise ProofError(f"block {tag!r} printed twice")
        found[tag] = body
    return found


def values(body, where):
    result = {}
    for line in body.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ProofError(f"{where}: unparsed line {line.strip()!r}")
        name, text = match.groups()
        try:
            result[name] = float(text) if "," not in text else complex(*map(float, text.split(",")))
        except ValueError:
            raise ProofError(f"{where}: {name} has no number but {text!r}") from None
    return result


def check_log(stdout, stderr, where):
    bad = [line.strip() for line in re.findall(r"(?m)^.*$", stdout + "\n" + stderr)
           if ERROR_LINE.fullmatch(line) and not HARMLESS.search(line)]
    if bad:
        raise ProofError(f"{where}: ngspice said {bad[0]!r}")


def operating_point(found, design, where):
    """Every finger's parameters from the op block, by device."""
    fingers = {}
    for device, names in finger_names(design).items():
        fingers[device] = []
        for name in names:
            entry = {}
            for parameter in PARAMETERS:
                key = f"@{name}[{parameter}]"
                if key not in found:
                    raise ProofError(f"{where}: the op printed no {key}")
                entry[parameter] = found[key]
            fingers[device].append(entry)
    return fingers


def small_signal(fingers):
    """Device totals for the engine. Capacitances are the intrinsic transcapacitances with the overlaps added.

    The drain's intrinsic self-capacitance is near zero in saturation, so cdb is the junction alone.
    """
    totals = {}
    for device, entries in fingers.items():
        total = dict.fromkeys(engine.NEEDED, 0.0)
        for entry in entries:
            total["gm"] += entry["gm"]
            total["gds"] += entry["gds"]
            total["cgs"] += -entry["cgs"] + entry["cgso"]
            total["cgd"] += -entry["cgd"] + entry["cgdo"]
            total["cgb"] += -entry["cgb"] + entry["cgbo"]
            total["cdb"] += entry["capbd"]
            total["csb"] += entry["capbs"]
        for key in ("cgs", "cgd", "cgb"):
            total[key] = max(total[key], 0.0)
        totals[device] = total
    return totals


def headroom(fingers):
    """The least VDS - max(VDSAT, 4 kT/q) over every finger, and the device where it falls."""
    least = min(((abs(entry["vds"]) - max(abs(entry["vdsat"]), 4 * THERMAL_VOLTAGE), device)
                 for device, entries in fingers.items() for entry in entries), key=lambda pair: pair[0])
    return least


def response(folder):
    """Gain at 1 Hz, GBW as |A| f between the -3 dB point and the crossing, crossing and phase margin."""
    path = Path(folder) / "ac.txt"
    if not path.is_file():
        raise ProofError(f"{path}: the ac run wrote no data")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise ProofError(f"{path}: unreadable ({error})") from None
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 10:
        raise ProofError(f"{path}: expected four columns of ac data")
    frequency, magnitude, phase = data[:, 0], data[:, 1], data[:, 3]
    log_f, log_m = np.log10(frequency), np.log10(magnitude)
    dc = 10 ** np.interp(0.0, log_f, log_m)

    def crossing(level):
        below = np.nonzero(log_m < level)[0]
        if len(below) == 0 or below[0] == 0:
            raise ProofError(f"{path}: the gain never falls through {10 ** level:.4g}")
        index = below[0]
        share = (log_m[index - 1] - level) / (log_m[index - 1] - log_m[index])
        return 10 ** (log_f[index - 1] + share * (log_f[index] - log_f[index - 1])), index, share

    corner, _, _ = crossing(math.log10(dc / math.sqrt(2)))
    unity, index, share = crossing(0.0)
    margin = 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])
    middle = math.sqrt(corner * unity)
    gbw = 10 ** np.interp(math.log10(middle), log_f, log_m) * middle
    return {"gain_db": 20 * math.log10(dc), "gbw": gbw, "ugf": unity, "pm_deg": margin, "corner": corner}


def real_zeros(found):
    """Real zeros in Hz, positive in the right half-plane."""
    zeros = []
    for name, value in found.items():
        if not name.startswith("zero("):
            continue
        value = complex(value)
        if abs(value.imag) <= 1e-6 * abs(value.real) and value.real != 0:
            zeros.append(value.real / (2 * math.pi))
    return zeros


def matching_zero(zeros, predicted):
    """The real zero nearest the prediction on a log scale, with its sign kept; None when there is none."""
    if not zeros or not math.isfinite(predicted) or predicted == 0:
        return None
    return min(zeros, key=lambda zero: abs(math.log(abs(zero) / abs(predicted))))


def noise_parts(found, where):
    """Input-referred thermal and flicker densities of the OTA's own sources, V/rtHz."""
    for key in ("onoise_spectrum", "inoise_spectrum", "frequency"):
        if key not in found:
            raise ProofError(f"{where}: no {key}")
    gain = found["onoise_spectrum"] / found["inoise_spectrum"]
    power = {"thermal": 0.0, "flicker": 0.0, "other": 0.0, "bench": 0.0}
    for name, value in found.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        part = _noise_kind(name)
        if part:
            power[part] += value * value
    total = sum(power.values())
    if not math.isclose(total, found["onoise_spectrum"] ** 2, rel_tol=0.01):
        raise ProofError(f"{where}: the parts add to {math.sqrt(total):.4g} V/rtHz against "
                         f"{found['onoise_spectrum']:.4g} V/rtHz in all")
    return {part: math.sqrt(value) / gain for part, value in power.items()}


def _noise_kind(name):
    """thermal, flicker, other or bench for one part of the noise listing; None for a source's own sum."""
    for pattern, kind in NOISE_NAMES:
        match = pattern.fullmatch(name)
        if match:
            if kind != "device":
                return kind
            suffix = match[1]
            if suffix == "1overf":
                return "flicker"
            if suffix in ("id", "rd", "rs", "rg", "rbdb", "rbpb", "rbpd", "rbps", "rbsb"):
                return "thermal"
            if suffix in ("igs", "igd", "igb"):
                return "other"
            break
    raise ProofError(f"noise part {name!r} is of no known kind")


def flicker_fit(found_low, found_high, device, where):
    """Drain-current flicker density at 1 Hz and its slope from a finger's two noise runs."""
    densities = []
    for found, frequency in ((found_low, NOISE_FREQUENCIES[0]), (found_high, NOISE_FREQUENCIES[1])):
        keys = [name for name in found if name.endswith(".1overf") and f"x_{device.lower()}." in name]
        if len(keys) != 1:
            raise ProofError(f"{where}: {device} has {len(keys)} flicker parts at {frequency:g} Hz")
        densities.append(found[keys[0]] ** 2)
    if min(densities) <= 0:
        raise ProofError(f"{where}: {device} has no flicker noise")
    slope = math.log(densities[0] / densities[1]) / math.log(NOISE_FREQUENCIES[1] / NOISE_FREQUENCIES[0])
    return densities[0] * NOISE_FREQUENCIES[0] ** slope, slope


def channel_thermal(found, device):
    """A finger's channel thermal density, A^2/Hz."""
    keys = [name for name in found if name.endswith(".id") and f"x_{device.lower()}." in name]
    if len(keys) != 1:
        raise ProofError(f"{device} has {len(keys)} channel thermal parts")
    return found[keys[0]] ** 2


# ONE SIZING
@dataclasses.dataclass
class Result:
    index: int
    design: sizing.Sizing
    headroom: float
    tightest: str
    engine: dict = None
    ngspice: dict = None
    notes: list = dataclasses.field(default_factory=list)
    gamma: dict = None

    @property
    def kept(self):
        return self.headroom > 0


def simulate(index, design, folder, models, cload):
    """Runs the open-loop deck of one draw at the given load and reads its operating point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizing.toml").write_text(sizing.dumps(design, [f"draw {index} of linsize proof"]))
    (folder / "ota.spice").write_text("\n".join(netlist.lines(design, f"draw {index} of linsize proof")) + "\n")
    (folder / "open_loop.sp").write_text(open_loop_deck(design, models, cload))
    stdout, stderr = run_ngspice(folder, "open_loop.sp")
    where = f"{folder / 'open_loop.sp'}"
    check_log(stdout, stderr, where)
    found = blocks(stdout)
    for tag in ("op", "pz", f"noise {NOISE_FREQUENCIES[0]:g}", f"noise {NOISE_FREQUENCIES[1]:g}"):
        if tag not in found:
            raise ProofError(f"{where}: no {tag} block in the log")
    fingers = operating_point(values(found["op"], where), design, where)
    margin, device = headroom(fingers)
    return Result(index, design, margin, device), fingers, found, stdout + stderr


def measure(result, fingers, found, log, folder, models, cload):
    """Feeds the engine with the op and the load of the deck, and compares it with the ac, pz and noise runs."""
    folder = Path(folder)
    where = str(folder / "open_loop.sp")
    op = values(found["op"], where)
    table = small_signal(fingers)

    (folder / "device_noise.sp").write_text(device_noise_deck(result.design, fingers, models))
    stdout, stderr = run_ngspice(folder, "device_noise.sp")
    check_log(stdout, stderr, str(folder / "device_noise.sp"))
    device_blocks = blocks(stdout)
    currents = values(device_blocks.get("currents", ""), str(folder / "device_noise.sp"))
    for device in result.design.devices:
        key = f"@m.x_{device.name.lower()}.m{kit.model_name(device.kind)}[id]"
        alone, in_circuit = currents.get(key, math.nan), fingers[device.name][0]["id"]
        if not math.isclose(alone, in_circuit, rel_tol=0.01):
            raise ProofError(f"{folder}: {device.name}'s finger draws {alone:.4g} A alone against {in_circuit:.4g} A in the OTA")
    gamma, kt = {}, engine.BOLTZMANN * (TEMPERATURE + engine.KELVIN)
    for device in table:
        parts = [values(device_blocks.get(f"finger {device} {frequency:g}", ""), f"{folder} {device}")
                 for frequency in NOISE_FREQUENCIES]
        flicker, slope = flicker_fit(*parts, device, str(folder / "device_noise.sp"))
        table[device]["flicker"] = flicker * len(fingers[device])
        table[device]["flicker_slope"] = slope
        gamma[device] = channel_thermal(parts[1], device) / (4 * kt * fingers[device][0]["gm"])

    cm = sum(op[name] for name in mim_names(result.design))
    rz = op["@r.xdut.xrz.x0.rbody[resistance]"] + op["@r.xdut.xrz.x0.rhead[resistance]"]
    ota = engine.Ota(result.design, table, cm=cm, rz=rz, cload=cload, temperature=TEMPERATURE)
    predicted = {"gain_db": ota.gain_db, "gbw": ota.gbw, "ugf": ota.ugf, "pm_deg": ota.phase_margin,
                 "pm_p3_deg": ota.phase_margin_p3, "zero": ota.zero}
    simulated = response(folder)
    zeros = real_zeros(values(found["pz"], where))
    simulated["zero"] = matching_zero(zeros, ota.zero)
    if "iteration limit" in log:
        result.notes.append("pz: iteration limit reached in ngspice")
    for frequency, label in zip(NOISE_FREQUENCIES, ("1k", "100k")):
        parts = noise_parts(values(found[f"noise {frequency:g}"], where), where)
        noise = ota.noise(frequency)
        predicted[f"thermal_{label}"], predicted[f"flicker_{label}"] = noise.thermal, noise.flicker
        simulated[f"thermal_{label}"], simulated[f"flicker_{label}"] = parts["thermal"], parts["flicker"]
    simulated["pm_p3_deg"] = simulated["pm_deg"]
    predicted.update(p3=ota.p3, c1=ota.c1, cl=ota.cl, cm=ota.cm, rz=ota.rz, lecture=ota.noise_lecture)
    result.gamma = gamma
    result.engine, result.ngspice = predicted, simulated
    return result


# WHOLE PROOF
def run(seed=1, count=10, draws=60, jobs=1, folder="build/proof", configuration=CONFIGURATION):
    cload = typical_load(configuration)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = folder / "models.spice"
    kit.write_section(PROCESS, models)
    template = sizing.load(TEMPLATE)
    drawn = space.of_template(template)
    generator = np.random.default_rng(seed)
    designs = [drawn.draw(template, generator) for _ in range(draws)]

    kept, tried = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        start = 0
        while len(kept) < count and start < draws:
            batch = range(start, min(draws, start + max(jobs, count - len(kept))))
            futures = [pool.submit(simulate, index, designs[index], folder / f"draw_{index:02d}", models.resolve(),
                                   cload) for index in batch]
            for future in futures:
                outcome = future.result()
                tried.append(outcome[0])
                if outcome[0].kept:
                    kept.append(outcome)
            start = batch.stop
        kept = sorted(kept, key=lambda outcome: outcome[0].index)[:count]
        if len(kept) < count:
            raise ProofError(f"only {len(kept)} of {draws} draws keep every device in saturation, not {count}")
        futures = [pool.submit(measure, *outcome, folder / f"draw_{outcome[0].index:02d}", models.resolve(), cload)
                   for outcome in kept]
        results = [future.result() for future in futures]
    rejected = [result for result in tried if not result.kept and result.index < results[-1].index]
    return results, rejected


# REPORT
FIGURE_NAMES = {
    "gain_db": "gain", "gbw": "GBW", "ugf": "unity-gain frequency", "pm_deg": "phase margin",
    "pm_p3_deg": "phase margin with p3", "zero": "zero", "thermal_1k": "thermal noise at 1 kHz",
    "flicker_1k": "flicker noise at 1 kHz", "thermal_100k": "thermal noise at 100 kHz",
    "flicker_100k": "flicker noise at 100 kHz",
}
PENDING_HEADER = "# ENGINE PROOF"


def rows(results):
    """One row a sizing and figure: sizing number, figure, engine, ngspice, error, within tolerance."""
    table = []
    for number, result in enumerate(results, 1):
        for figure in TOLERANCES:
            predicted, simulated = result.engine.get(figure), result.ngspice.get(figure)
            error, within = compare(figure, predicted, simulated)
            table.append((number, figure, predicted, simulated, error, within))
    return table


def _shown(figure, value):
    if value is None:
        return "none"
    if not math.isfinite(value):
        return "infinite" if value > 0 else ("-infinite" if value < 0 else "none")
    return f"{value * SCALE.get(figure, 1):.4g}"


def _error(figure, error):
    if not math.isfinite(error):
        return "n/a"
    kind = TOLERANCES[figure][0]
    return f"{error:+.2f} {UNITS[figure]}" if kind == "absolute" else f"{100 * error:+.1f}%"


def _tolerance(figure):
    kind, limit = TOLERANCES[figure]
    return f"{limit:g} {UNITS[figure]}" if kind == "absolute" else f"{100 * limit:g}%"


def misses(table):
    return [row for row in table if not row[5]]


def pending_rows(table):
    lines = []
    for number, figure, predicted, simulated, error, _ in misses(table):
        unit = UNITS[figure]
        lines.append(f"engine:proof:s{number:02d}:{figure}".ljust(36) +
                     f"miss: engine {_shown(figure, predicted)} {unit} against ngspice {_shown(figure, simulated)} {unit} "
                     f"({_error(figure, error)}, tolerance {_tolerance(figure)})")
    return lines


def update_pending(path, lines):
    """Rewrites the engine proof's block of the pending list: its header and the rows up to the next blank line."""
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"{path}: no pending list")
    old = path.read_text().split("\n")
    block = [PENDING_HEADER, "# Written by linsize proof: one row a figure of a drawn sizing that misses its tolerance."]
    block += lines or ["# The last proof missed no tolerance."]
    if PENDING_HEADER in old:
        start = old.index(PENDING_HEADER)
        end = start
        while end < len(old) and old[end].strip():
            end += 1
        new = old[:start] + block + old[end:]
    else:
        new = old + ([""] if old and old[-1].strip() else []) + block + [""]
    path.write_text("\n".join(new).rstrip("\n") + "\n")


def report(results, rejected, command, seed, revision):
    table = rows(results)
    out = ["# Engine proof", "",
           f"Written by `{command}` ({revision}). Edit the generator, `src/linsize/proof.py`, not this file.", "",
           "The equation engine takes the small-signal parameters of every device from ngspice's .op and returns the "
           "figures of the lecture's analysis (Two Stage Miller OTA, sections Two Stage Miller OTA and Adding a "
           f"series resistance). Ten sizings were drawn with seed {seed} from the sizing space of the proof, at tt, "
           "27 C and 1.2 V in the open-loop bench whose RC loop holds the bias. A draw was kept only with every "
           "device at least max(VDSAT, 4 kT/q) inside saturation; "
           f"{len(rejected)} draws were set aside before the tenth was kept.", "",
           "## Figures and tolerances", "",
           "The tolerances were set before the first run and are never widened after one. Phase margin with p3 "
           "was added after a trial run on three draws put the lecture's third pole near the crossing, and it "
           "takes the phase margin's tolerance.", "",
           "| figure | engine | ngspice | tolerance |", "|---|---|---|---|",
           f"| gain | gm2 gm8/((go2 + go4)(go8 + go7)) | \\|A\\| at 1 Hz | {_tolerance('gain_db')} |",
           f"| GBW | gm1/(2 pi CM) | \\|A\\| f at the geometric mean of the -3 dB frequency and the crossing | {_tolerance('gbw')} |",
           f"| unity-gain frequency | \\|A\\| = 1 with the two-pole denominator (C1 CL/CM term included) and the zero | .ac crossing | {_tolerance('ugf')} |",
           f"| phase margin | 180 deg less the arctangents of p1, p2 and the zero | 180 deg plus the .ac phase at the crossing | {_tolerance('pm_deg')} |",
           f"| phase margin with p3 | the same, less the arctangent of the lecture's p3 = 1/(2 pi RZ C1) | the same | {_tolerance('pm_p3_deg')} |",
           f"| zero | 1/(2 pi CM (1/gm8 - RZ)), negative in the left half-plane | the real .pz zero nearest it on a log scale, sign kept | {_tolerance('zero')} |",
           f"| thermal noise | 8kT/3 gm of every device but the tail, M6 through its mirror into M7, the second stage through its transconductance | channel, gate, body and resistor thermal parts of .noise | {_tolerance('thermal_1k')} |",
           f"| flicker noise | each device's drain-current flicker density, from a one-finger .noise at its own operating point, referred the same way | flicker parts of .noise | {_tolerance('flicker_1k')} |",
           "",
           "CM and RZ are the values ngspice's .op gives for the capacitor and the resistor's body and head. Noise "
           "figures are input-referred densities, and ngspice's parts are divided by the gain that .noise reports.",
           "", "## Sizings", "",
           "Each device row gives fingers (per device, in the row's order) by finger width and length in um. "
           "Headroom is the least VDS - max(VDSAT, 4 kT/q) over every finger, with its device. gamma is the channel "
           "thermal density of one finger from ngspice over 4 kT gm, against 2/3 in the lecture.", "",
           "| sizing | draw | devices | headroom | gamma M1 | gamma M3 | gamma M8 | notes |",
           "|---|---|---|---|---|---|---|---|"]
    for number, result in enumerate(results, 1):
        gamma = result.gamma or {}
        out.append(f"| s{number:02d} | {result.index} | {space.describe(result.design)} | "
                   f"{1000 * result.headroom:.0f} mV ({result.tightest}) | {gamma.get('M1', math.nan):.2f} | "
                   f"{gamma.get('M3', math.nan):.2f} | {gamma.get('M8', math.nan):.2f} | {'; '.join(result.notes)} |")
    out += ["", "## Results", "", "| sizing | figure | engine | ngspice | error | verdict |", "|---|---|---|---|---|---|"]
    for number, figure, predicted, simulated, error, within in table:
        out.append(f"| s{number:02d} | {FIGURE_NAMES[figure]} ({UNITS[figure]}) | {_shown(figure, predicted)} | "
                   f"{_shown(figure, simulated)} | {_error(figure, error)} | {'pass' if within else 'miss'} |")
    out += ["", "## Misses by figure", "", "| figure | misses | largest error |", "|---|---|---|"]
    for figure in TOLERANCES:
        found = [row for row in table if row[1] == figure]
        missed = [row for row in found if not row[5]]
        largest = max(found, key=lambda row: abs(row[4]) if math.isfinite(row[4]) else math.inf)
        out.append(f"| {FIGURE_NAMES[figure]} | {len(missed)} of {len(found)} | {_error(figure, largest[4])} |")
    return "\n".join(out) + "\n", table


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, timeout=30)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                               text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "outside a git checkout"
    if head.returncode != 0:
        return "outside a git checkout"
    state = "with uncommitted changes" if dirty.stdout.strip() else "clean tree"
    return f"commit {head.stdout.strip()}, {state}, {datetime.date.today().isoformat()}"


# HAND FIGURES
def hand(sizing_path, folder="build/hand", configuration=CONFIGURATION):
    """Slew and white noise of one sizing at tt, with the tt corner's load, from its own .op: I5/CM and the
    lecture's 8kT/3 formula.

    ngspice's input-referred thermal part and total at 100 kHz come from the same deck, for the report.
    """
    cload = typical_load(configuration)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = folder / "models.spice"
    kit.write_section(PROCESS, models)
    design = sizing.load(sizing_path)
    result, fingers, found, _ = simulate(0, design, folder, models.resolve(), cload)
    where = str(folder / "open_loop.sp")
    op = values(found["op"], where)
    cm = sum(op[name] for name in mim_names(design))
    rz = op["@r.xdut.xrz.x0.rbody[resistance]"] + op["@r.xdut.xrz.x0.rhead[resistance]"]
    tail = sum(entry["id"] for entry in fingers["M5"])
    ota = engine.Ota(design, small_signal(fingers), cm=cm, rz=rz, cload=cload, temperature=TEMPERATURE)
    spectrum = values(found[f"noise {NOISE_FREQUENCIES[1]:g}"], where)
    parts = noise_parts(spectrum, where)
    return {"tail_ua": tail * 1e6, "cm_pf": cm * 1e12, "slew_vus": tail / cm / 1e6,
            "noise_lecture_nv": ota.noise_lecture * 1e9, "thermal_100k_nv": parts["thermal"] * 1e9,
            "flicker_100k_nv": parts["flicker"] * 1e9, "noise_100k_nv": spectrum["inoise_spectrum"] * 1e9,
            "headroom_mv": result.headroom * 1e3, "tightest": result.tightest}
