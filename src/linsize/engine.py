"""The lecture's analysis of the two-stage Miller OTA, fed with small-signal parameters."""

import dataclasses
import functools
import math
import numbers

import numpy as np
from scipy.optimize import brentq

from . import kit, sizing, tables

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# DEVICE ROLES
# The names follow the lecture's gain expression: M2 drives n1, M8 is the second-stage driver, M7 its sink.
PAIR = ("M1", "M2")
LOAD = ("M3", "M4")
TAIL = "M5"
BIAS = "M6"
SINK = "M7"
DRIVER = "M8"
ROLES = PAIR + LOAD + (TAIL, BIAS, SINK, DRIVER)

# TERMINAL PAIRS OF EACH CAPACITANCE
CAPACITANCES = {"cgs": ("g", "s"), "cgd": ("g", "d"), "cgb": ("g", "b"), "cdb": ("d", "b"), "csb": ("s", "b")}
NEEDED = ("gm", "gds") + tuple(CAPACITANCES)
FIRST_STAGE = "n1"
OUTPUT = "out"


class EngineError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class SmallSignal:
    """One device, all of its fingers together. Capacitances are terminal to terminal, in farads."""
    gm: float
    gds: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    csb: float
    flicker: float = 0.0        # drain-current flicker density at 1 Hz, A^2/Hz
    flicker_slope: float = 1.0  # exponent of f in that density


@dataclasses.dataclass(frozen=True)
class Noise:
    """Input-referred densities in V/rtHz."""
    thermal: float
    flicker: float

    @property
    def total(self):
        return math.hypot(self.thermal, self.flicker)


def small_signal(table):
    """Checks a table of device name to parameters and returns SmallSignal records."""
    if not isinstance(table, dict):
        raise EngineError(f"small-signal parameters must be a table of devices, not {type(table).__name__}")
    devices = {}
    for name in ROLES:
        if name not in table:
            raise EngineError(f"no small-signal parameters for {name}")
        entry = table[name]
        if isinstance(entry, SmallSignal):
            entry = dataclasses.asdict(entry)
        if not isinstance(entry, dict):
            raise EngineError(f"{name}: parameters must be a table, not {entry!r}")
        values = {}
        for key in NEEDED + ("flicker", "flicker_slope"):
            if key not in entry:
                if key in NEEDED:
                    raise EngineError(f"{name}: no {key}")
                continue
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise EngineError(f"{name}: {key} must be a finite number, not {value!r}")
            if value < 0 or (key in ("gm", "gds") and value == 0):
                raise EngineError(f"{name}: {key} = {value!r} is not a positive figure")
            values[key] = float(value)
        unknown = sorted(set(entry) - set(NEEDED) - {"flicker", "flicker_slope"})
        if unknown:
            raise EngineError(f"{name}: unknown parameters {', '.join(unknown)}")
        devices[name] = SmallSignal(**values)
    return devices


def node_capacitances(design, devices):
    """Capacitance from n1 and from out to AC ground, and the device capacitance that bridges the two.

    Every net other than n1 and out counts as AC ground: inputs, rails, and the low-impedance mirror and tail nodes.
    """
    grounded = {FIRST_STAGE: 0.0, OUTPUT: 0.0}
    bridge = 0.0
    for name, device in devices.items():
        nets = design.device(name).nets
        for key, (one, other) in CAPACITANCES.items():
            ends = {nets[one], nets[other]}
            value = getattr(device, key)
            if ends == {FIRST_STAGE, OUTPUT}:
                bridge += value
            elif len(ends) == 2:
                for net in ends & set(grounded):
                    grounded[net] += value
    return grounded[FIRST_STAGE], grounded[OUTPUT], bridge


class Ota:
    """Figures of the two-stage Miller OTA from small-signal parameters and its sizing.

    Frequencies are in Hz. CM is the Miller capacitor with the device capacitance that bridges n1 and out. The load,
    cload in farads, is the caller's: the specification gives it for each corner.
    """

    def __init__(self, design, table, cm=None, rz=None, cload=None, temperature=27.0):
        if not isinstance(design, sizing.Sizing):
            raise EngineError("the engine needs a sizing")
        missing = [name for name in ROLES if name not in {device.name for device in design.devices}]
        if missing:
            raise EngineError(f"the sizing has no {', '.join(missing)}")
        self.design = design
        self.devices = small_signal(table)
        self.temperature = float(temperature)
        self.cm_drawn = _passive(cm, design.capacitors, "CM", "farads")
        self.rz = _passive(rz, design.resistors, "RZ", "ohms", allow_zero=True)
        if cload is None:
            raise EngineError("the engine needs the load in farads, from the specification's corner")
        self.cload = _passive(cload, (), "cload", "farads")
        self.c1, cl_devices, self.c_bridge = node_capacitances(design, self.devices)
        self.cl = self.cload + cl_devices
        self.cm = self.cm_drawn + self.c_bridge

        m = self.devices
        self.gm_in = (m["M1"].gm + m["M2"].gm) / 2
        self.g1 = m["M2"].gds + m["M4"].gds
        self.gl = m[DRIVER].gds + m[SINK].gds
        self.gm8 = m[DRIVER].gm

    # GAIN
    @property
    def gain(self):
        return self.devices["M2"].gm * self.gm8 / (self.g1 * self.gl)

    @property
    def gain_db(self):
        return 20 * math.log10(self.gain)

    # POLES AND ZERO
    @property
    def p1_lecture(self):
        return self.g1 / (self.c1 + self.gm8 / self.gl * self.cm) / (2 * math.pi)

    @property
    def p2_lecture(self):
        return self.gm8 / (self.c1 + self.cl) / (2 * math.pi)

    @functools.cached_property
    def denominator(self):
        """a1 and a2 of 1 + a1 s + a2 s^2, the two-pole denominator with the C1 CL/CM term."""
        c1, cl, cm, g1, gl = self.c1, self.cl, self.cm, self.g1, self.gl
        first = (c1 + cm) / g1 + (cl + cm) / gl + self.gm8 * cm / (g1 * gl)
        second = (c1 * cl + c1 * cm + cm * cl) / (g1 * gl)
        return first, second

    @functools.cached_property
    def poles(self):
        """p1 and p2 in Hz, the roots of the full denominator; None where the two are complex."""
        first, second = self.denominator
        discriminant = first * first - 4 * second
        if discriminant < 0:
            return None
        root = math.sqrt(discriminant)
        slow = 2 / (first + root)         # 1/(2 a2) (a1 - root), written to keep its digits
        fast = (first + root) / (2 * second)
        return slow / (2 * math.pi), fast / (2 * math.pi)

    @property
    def p1(self):
        return self.poles[0] if self.poles else math.nan

    @property
    def p2(self):
        return self.poles[1] if self.poles else math.nan

    @property
    def p3(self):
        """The lecture's third pole 1/(RZ C1); infinite with no RZ."""
        return math.inf if self.rz == 0 else 1 / (2 * math.pi * self.rz * self.c1)

    @property
    def zero_time(self):
        """CM (1/gm8 - RZ): the numerator is 1 - s times this."""
        return self.cm * (1 / self.gm8 - self.rz)

    @property
    def zero(self):
        """The zero in Hz, positive in the right half-plane, negative in the left, infinite at RZ = 1/gm8."""
        time = self.zero_time
        return math.inf if time == 0 else 1 / (2 * math.pi * time)

    @property
    def rz_infinite(self):
        return 1 / self.gm8

    @property
    def rz_on_p2(self):
        return (self.cl + self.cm + self.c1) / (self.gm8 * self.cm)

    # BANDWIDTH AND STABILITY
    @property
    def gbw(self):
        return self.devices["M1"].gm / self.cm / (2 * math.pi)

    def response(self, frequency):
        """A(j 2 pi f) with the full two-pole denominator and the zero."""
        s = 2j * math.pi * frequency
        first, second = self.denominator
        return self.gain * (1 - s * self.zero_time) / (1 + first * s + second * s * s)

    @functools.cached_property
    def ugf(self):
        if self.gain <= 1:
            raise EngineError(f"gain {self.gain:.3g} V/V: no unity-gain frequency")
        low = self.p1 if self.poles else self.gbw / self.gain
        high = 10 * self.gbw
        for _ in range(200):
            if abs(self.response(high)) < 1:
                break
            high *= 2
        else:
            raise EngineError("the gain never falls under 1")
        return brentq(lambda frequency: math.log(abs(self.response(frequency))), low / 10, high, xtol=1e-6, rtol=1e-12)

    @property
    def phase_margin(self):
        """180 deg less the arctangents of p1, p2 and the zero at the unity-gain frequency.

        Where the two poles are complex, the quadratic's own phase stands in for their two arctangents.
        """
        crossing = self.ugf
        zero_term = math.degrees(math.atan(2 * math.pi * crossing * self.zero_time))
        if self.poles:
            p1, p2 = self.poles
            pole_terms = math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2))
        else:
            s = 2j * math.pi * crossing
            first, second = self.denominator
            pole_terms = math.degrees(math.atan2((first * s).imag, 1 + (second * s * s).real)) % 360
        return 180 - pole_terms - zero_term

    @property
    def phase_margin_p3(self):
        """The phase margin less the lecture's third pole as a fourth arctangent, at the same crossing."""
        return self.phase_margin - math.degrees(math.atan(self.ugf / self.p3))

    # NOISE
    def _kt(self):
        return BOLTZMANN * (self.temperature + KELVIN)

    def second_stage_gm(self, frequency):
        """Short-circuit transconductance from the input to out, to which the second stage's noise is referred."""
        s = 2j * math.pi * frequency
        branch = s * self.cm / (1 + s * self.rz * self.cm)
        return self.gm_in * (self.gm8 - branch) / (self.g1 + s * self.c1 + branch)

    @property
    def noise_lecture(self):
        """The lecture's low-frequency input-referred thermal density with capacitors neglected, V/rtHz."""
        m = self.devices
        first = sum(m[name].gm for name in PAIR + LOAD)
        stage = self.gm8 / self.g1
        density = 8 * self._kt() / 3 * (first * stage ** 2 + self.gm8 + m[SINK].gm) / (self.gm_in * stage) ** 2
        return math.sqrt(density)

    def _referred(self, currents, frequency):
        m = self.devices
        first = sum(currents[name] for name in PAIR + LOAD) / self.gm_in ** 2
        mirror = (m[SINK].gm / m[BIAS].gm) ** 2
        second = currents[DRIVER] + currents[SINK] + mirror * currents[BIAS]
        return math.sqrt(first + second / abs(self.second_stage_gm(frequency)) ** 2)

    def noise(self, frequency):
        """Input-referred thermal and flicker densities at one frequency.

        Thermal takes the lecture's 8kT/3 gm for every device, the bias diode M6 through its mirror into M7,
        and the second stage through a transconductance that falls above g1/(C1 + CM). The tail is left out,
        because its noise is common mode. Flicker refers each device's drain-current density the same way.
        """
        if not frequency > 0:
            raise EngineError(f"noise frequency must be positive, not {frequency!r}")
        thermal = {name: 8 * self._kt() / 3 * device.gm for name, device in self.devices.items()}
        flicker = {name: device.flicker / frequency ** device.flicker_slope for name, device in self.devices.items()}
        return Noise(self._referred(thermal, frequency), self._referred(flicker, frequency))


def _passive(value, parts, name, unit, allow_zero=False):
    if value is None:
        found = [part for part in parts if part.name == name]
        if not found:
            raise EngineError(f"the sizing has no {name}")
        return getattr(found[0], unit)
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise EngineError(f"{name} must be a finite number, not {value!r}")
    if value < 0 or (value == 0 and not allow_zero):
        raise EngineError(f"{name} = {value!r} is not a positive figure")
    return float(value)


# FIRST GUESS
def first_guess(template, space, cload, gbw_mhz, table_folder="build/tables"):
    """The lecture's two-stage design by gm/ID from the device tables at tt and 27 C.

    CM is 0.3 CL; gm1 sets GBW on CM with 30% over the guarded limit for the slow corners; gm8 puts p2 at 2.5 times
    GBW; RZ puts the zero on p2. The tail carries the pair at gm/ID 25, and the pair takes the most and widest
    fingers of the space, deep in weak inversion, so that its VGS stays low and the tail sink keeps the VDS that its
    mirror needs at -40 C; the sinks take 5 um for the same reason. The tail's finger ratio is the fraction nearest
    the tail current with at most six bias fingers. Every other device takes the fingers that carry its current at
    its gm/ID. The load is the heaviest of the specification's corners, and gbw_mhz the guarded GBW limit."""
    iref = template.conditions["ibias_ua"] * 1e-6
    cm = 0.3 * cload
    side = math.sqrt(cm / (kit.MIM_FF_PER_UM2 * 1e-15)) - kit.MIM_EDGE_GROWTH_UM
    gbw = 1.3 * gbw_mhz * 1e6
    gm1 = 2 * math.pi * gbw * cm
    gm8 = 2.5 * gm1 * cload / cm
    rz = (cload + cm) / (gm8 * cm)
    width = kit.high_po_width(kit.RESISTOR["res_high_po_0p35"]["width"])
    rz_l = (rz - kit.high_po_ohms(0.0)) / kit.HIGH_PO_OHM_PER_SQ * width
    n_table = tables.Table(table_folder, "tt", "nfet_01v8_lvt", 27.0)
    p_table = tables.Table(table_folder, "tt", "pfet_01v8_lvt", 27.0)

    def finger_current(table, wf, length, gm_over_id, vds=0.3):
        """The current of one finger where its gm/ID is nearest the aim."""
        best = None
        for vgs in np.arange(0.05, tables.GATE_TOP, 0.005):
            # Past the tables' widest finger the current scales with the width.
            drawn = min(wf, tables.WIDTHS[-1])
            found = table.lookup(drawn, min(length, tables.LENGTHS[table.kind][-1]), vgs, vds)
            found["id"] *= wf / drawn
            found["gm"] *= wf / drawn
            ratio = found["gm"] / found["id"]
            if best is None or abs(ratio - gm_over_id) < abs(best[0] - gm_over_id):
                best = (ratio, found["id"])
        return best[1]

    widest = space.variable("wf_pair").high
    shapes = {"pair": (widest, 1.0, 25.0), "load": (4.0, 1.0, 12.0), "sink": (6.0, 5.0, 12.0),
              "driver": (4.0, 1.0, 10.0)}
    tail = 2 * gm1 / shapes["pair"][2]
    stage = gm8 / shapes["driver"][2]
    per = {row: finger_current(n_table if row == "sink" else p_table, *shapes[row]) for row in shapes if row != "pair"}
    # Even counts in the patterned rows, so that every unit starts and ends on its source and the rows'
    # diffusion runs unbroken between the end dummies.
    bias, tail_units = min(((count, max(2, 2 * round(count * tail / iref / 2))) for count in (2, 4, 6)),
                           key=lambda pair: (abs(pair[1] / pair[0] - tail / iref), pair[0]))
    params = {"units_M1": space.variable("units_M1").high,
              "units_M3": max(1, math.ceil(tail / 2 / per["load"])),
              "units_M6": bias, "units_M5": tail_units,
              "units_M7": max(2, 2 * round(bias * stage / iref / 4)),
              "units_M8": max(2, math.ceil(stage / per["driver"])),
              "cm_w": side, "cm_l": side, "rz_l": rz_l}
    for row, (wf, length, _) in shapes.items():
        params[f"wf_{row}"], params[f"l_{row}"] = wf, length
    return space.snap(params)
