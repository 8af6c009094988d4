"""The OTA's table model: its operating point and binding figures from the device tables, over candidates and points."""

import json
import math
import time
from pathlib import Path

import numpy as np

from . import arrangement, batch, engine, space, spec, tables

KELVIN = 273.15
NEWTON_STEPS = 60          # the follower's operating point
NEWTON_STEP_V = 0.1        # largest change of a node voltage in one step
NEWTON_DONE_V = 1e-7
DRIVER_STEPS = 3           # M8's gate at one output level of the swing, from the level before
BISECTIONS = 11            # each edge of the swing band, to a step of 0.3 mV
FREQUENCIES = np.logspace(1, 9, 33)   # Hz, the coarse sweep that brackets each crossing
CROSSING_STEPS = 14         # bisections of log f, to 0.002% of the crossing
SWING_BAND = 0.05
SWING_RESISTOR = 100e3     # the swing bench's Rin and Rfb
FIGURES = batch.FIGURES

# TOPOLOGY
# The follower's DC unknowns and the nodes of the small-signal network; inp, vdd and vss are AC ground.
UNKNOWN = ("ibias", "tail", "n2", "n1", "out")
AC_NODES = ("inn", "out", "n1", "n2", "nz", "tail", "ibias")
NETS = {"M1": ("n2", "inn", "tail", "vss"), "M2": ("n1", "inp", "tail", "vss"), "M3": ("n2", "n2", "vdd", "vdd"),
        "M4": ("n1", "n2", "vdd", "vdd"), "M5": ("tail", "ibias", "vss", "vss"),
        "M6": ("ibias", "ibias", "vss", "vss"), "M7": ("out", "ibias", "vss", "vss"),
        "M8": ("out", "n1", "vdd", "vdd")}
OVERLAPS = {"cgso": ("g", "s"), "cgdo": ("g", "d"), "cgbo": ("g", "b"), "capbd": ("d", "b"), "capbs": ("s", "b")}


class ScreenError(ValueError):
    pass


def charge_matrix(caps):
    """dQi/dVj of one device over its terminals g, d, s and b, from the gate, drain and body rows of the tables."""
    rows = {terminal: [caps[f"c{terminal}g"], caps[f"c{terminal}d"], caps[f"c{terminal}s"]] for terminal in "gdb"}
    for values in rows.values():
        values.append(-(values[0] + values[1] + values[2]))
    rows["s"] = [-(rows["g"][column] + rows["d"][column] + rows["b"][column]) for column in range(4)]
    return {(one, other): rows[one][column] for one in "gdsb" for column, other in enumerate("gdsb")}


def topology(design):
    """Refuses a sizing that is not the two-stage Miller OTA that the model solves."""
    for name, nets in NETS.items():
        device = design.device(name)
        found = tuple(device.nets[terminal] for terminal in arrangement.TERMINALS)
        if found != nets:
            raise ScreenError(f"{name} has nets {' '.join(found)}, the model solves {' '.join(nets)}")
    capacitor, resistor = design.capacitors[0], design.resistors[0]
    if {capacitor.top, capacitor.bottom} != {"nz", "out"} or {resistor.r0, resistor.r1} != {"n1", "nz"}:
        raise ScreenError("CM must join nz and out, and RZ n1 and nz")


# DEVICES
class Devices:
    """Every candidate's devices repeated over the points: kind, finger count, size and stress class.

    The dummies of each row are counted by the net of each of their strips, since they only load those nets."""

    def __init__(self, pairs, count):
        for design, _ in pairs:
            topology(design)
        self.names = engine.ROLES
        self.kind = {name: pairs[0][0].device(name).kind for name in self.names}
        per = {name: [] for name in self.names}
        self.rows = {}
        for design, candidate in pairs:
            values = {**batch.parameters(design), **candidate}
            for row in design.rows:
                wf, length = values[f"wf_{row.name}"], values[f"l_{row.name}"]
                pitch = length + arrangement.STRIP_UM
                classes, strips = {}, {}
                for finger in arrangement.fingers(row, design):
                    sa = arrangement.STRIP_UM + finger.index * pitch
                    sb = arrangement.STRIP_UM + (finger.gates - 1 - finger.index) * pitch
                    classes.setdefault(finger.device, []).append(tables.class_of(sa, sb, length))
                    if finger.device is None:
                        for terminal in ("d", "s"):
                            key = (finger.nets[terminal], terminal)
                            strips[key] = strips.get(key, 0) + 1
                for name in row.devices:
                    per[name].append((design.device(name).fingers, wf, length, float(np.mean(classes[name]))))
                dummy = float(np.mean(classes[None])) if None in classes else 0.0
                self.rows.setdefault(row.name, {"kind": row.kind, "entries": []})["entries"].append(
                    (wf, length, dummy, strips))
        self.fingers, self.wf, self.l, self.stress = ({name: np.repeat([entry[index] for entry in per[name]], count)
                                                       for name in self.names} for index in range(4))
        for row in self.rows.values():
            entries = row.pop("entries")
            if len(entries) != len(pairs):
                raise ScreenError("every candidate must have the same rows")
            row["wf"], row["l"], row["stress"] = (np.repeat([entry[index] for entry in entries], count)
                                                  for index in range(3))
            keys = sorted({key for entry in entries for key in entry[3]})
            row["strips"] = {key: np.repeat([entry[3].get(key, 0) for entry in entries], count) for key in keys}


# MODEL
class Model:
    """Table lookups and passive values for the points of a specification."""

    def __init__(self, points, corners, folder="build/tables"):
        self.points, self.folder = list(points), Path(folder)
        self.corners = {corner.name: corner for corner in corners}
        missing = sorted({point.corner for point in self.points} - set(self.corners))
        if missing:
            raise ScreenError(f"no corner named {missing[0]}")
        self.settings = sorted({(self.corners[point.corner].process, float(point.temp)) for point in self.points})
        for _, temperature in self.settings:
            if temperature not in tables.TEMPERATURES:
                raise ScreenError(f"the tables hold no {temperature:g} C")
        self.grids = {kind: tables.Grid(folder, kind, self.settings) for kind in tables.KINDS}
        path = self.folder / "passives.json"
        if not path.is_file():
            raise tables.TableError(f"{path}: no passive table, run make tables")
        try:
            self.passives = json.loads(path.read_text())
        except ValueError:
            raise tables.TableError(f"{path}: not readable, run make tables") from None
        for point in self.points:
            for key in ("ca", "dw", "r0", "r_per_um"):
                self.passive(point, key)

    def passive(self, point, key):
        corner = self.corners[point.corner]
        try:
            value = self.passives[f"{corner.process} {corner.passives}"][f"{float(point.temp):g}"][key]
        except (KeyError, TypeError):
            raise tables.TableError(f"{self.folder}/passives.json: no {key} at {corner.process}, "
                                    f"{corner.passives} passives, {point.temp:g} C, run make tables") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise tables.TableError(f"{self.folder}/passives.json: {key} = {value!r} is no number")
        return float(value)

    def evaluate(self, pairs, points=None):
        """Figures of each (design, candidate) at each point, as arrays of candidates by points."""
        points = self.points if points is None else list(points)
        if not pairs:
            return {name: np.empty((0, len(points))) for name in FIGURES}
        state = State(self, pairs, points)
        state.operating_point()
        state.small_signal()
        state.response()
        state.swing()
        # A point with any device off the grid at its operating point gives no figure at all.
        placed = np.logical_and.reduce([np.isfinite(state.op[name]["id"]) for name in state.devices.names])
        return {name: np.where(placed, state.figures[name], np.nan).reshape(len(pairs), len(points))
                for name in FIGURES}


class State:
    """One evaluation: every candidate at every point, flattened to queries in candidate-major order."""

    def __init__(self, model, pairs, points):
        self.model = model
        count = len(points)
        self.devices = Devices(pairs, count)
        by_setting = {setting: index for index, setting in enumerate(model.settings)}
        corners = [model.corners[point.corner] for point in points]
        for corner, point in zip(corners, points):
            if (corner.process, float(point.temp)) not in by_setting:
                raise ScreenError(f"the model was loaded without {corner.process} at {point.temp:g} C")

        def tiled(values):
            return np.tile(np.asarray(values, dtype=float), len(pairs))

        self.setting = np.tile([by_setting[corner.process, float(point.temp)]
                                for corner, point in zip(corners, points)], len(pairs))
        self.vdd = tiled([point.vdd for point in points])
        self.temp = tiled([point.temp for point in points])
        self.cload = tiled([corner.cload for corner in corners])
        values = [{**batch.conditions(design, corners[0]), **batch.parameters(design), **candidate}
                  for design, candidate in pairs]
        self.vcm, self.iref, cm_w, cm_l, rz_l = (np.repeat([value[name] for value in values], count).astype(float)
                                                 for name in ("vcm", "iref", "cm_w", "cm_l", "rz_l"))
        ca, dw, r0, per_um = (tiled([model.passive(point, key) for point in points])
                              for key in ("ca", "dw", "r0", "r_per_um"))
        cells = np.repeat([design.capacitors[0].cells for design, _ in pairs], count).astype(float)
        self.cm = cells * ca * (cm_w + dw) * (cm_l + dw)
        self.rz = r0 + per_um * rz_l
        self.floor = 4 * batch.BOLTZMANN_OVER_Q * (self.temp + KELVIN)
        self.size = {name: model.grids[self.devices.kind[name]].place(
            self.devices.wf[name], self.devices.l[name], self.devices.stress[name]) for name in self.devices.names}
        self.figures = {"rz_ohm": self.rz}

    # LOOKUPS
    def look(self, name, vgs, vds, vsb=0.0, capacitances=False, rows=None):
        """One device's quantities, all its fingers together, at terminal voltages given as magnitudes; with rows,
        at those queries alone."""
        grid = self.model.grids[self.devices.kind[name]]
        setting, size, fingers = self.setting, self.size[name], self.devices.fingers[name]
        if rows is not None:
            setting, fingers = setting[rows], fingers[rows]
            size = tuple((np.broadcast_to(start, self.vdd.shape)[rows],
                          np.broadcast_to(fraction, self.vdd.shape)[rows]) for start, fraction in size)
        values = grid.lookup(setting, size, vgs, vds, vsb, capacitances)
        columns = tables.CAPACITANCES if capacitances else tables.DC
        return {quantity: values[..., index] * (1 if quantity == "vdsat" else fingers)
                for index, quantity in enumerate(columns)}

    def terminal(self, name, voltages):
        """VGS, VDS and VSB of a device as magnitudes, and +1 for an NMOS or -1 for a PMOS."""
        drain, gate, source, body = (voltages[net] for net in NETS[name])
        sign = 1.0 if self.devices.kind[name].startswith("n") else -1.0
        return sign * (gate - source), sign * (drain - source), sign * (source - body), sign

    def voltages(self, x, rows=slice(None)):
        """Every net's voltage in the follower, where inn is out."""
        found = {net: x[:, position] for position, net in enumerate(UNKNOWN)}
        found.update(inn=found["out"], inp=self.vcm[rows], vdd=self.vdd[rows], vss=np.zeros_like(self.vdd[rows]))
        return found

    # OPERATING POINT
    def operating_point(self):
        """The follower's DC solution by Newton on the five unknown nodes, inn tied to out.

        During the steps a bias off the grid reads the grid's edge; a solution that ends off the grid, or does not
        settle within the steps, is NaN."""
        count = len(self.vdd)
        index = {net: position for position, net in enumerate(UNKNOWN)}
        x = np.stack([np.full(count, 0.5), self.vcm - 0.45, self.vdd - 0.55, self.vdd - 0.55, self.vcm], axis=1)
        done = np.zeros(count, dtype=bool)
        # Each query's Newton is its own, so a settled query leaves the steps.
        active = np.arange(count)
        for _ in range(NEWTON_STEPS):
            size = len(active)
            voltages = self.voltages(x[active], active)
            residual = np.zeros((size, len(UNKNOWN)))
            jacobian = np.zeros((size, len(UNKNOWN), len(UNKNOWN)))
            residual[:, index["ibias"]] += self.iref[active]
            for name in self.devices.names:
                vgs, vds, vsb, sign = self.terminal(name, voltages)
                found = self.look(name, np.clip(vgs, 0.0, tables.GATE_TOP),
                                  np.clip(vds, tables.DRAINS[0], tables.DRAINS[-1]),
                                  np.clip(vsb, 0.0, tables.BODIES[self.devices.kind[name]][-1]), rows=active)
                # dI/dV of each terminal's node voltage, for the current from drain to source as a magnitude
                slope = {"g": found["gm"], "d": found["gds"], "b": found["gmbs"],
                         "s": -(found["gm"] + found["gds"] + found["gmbs"])}
                nets = dict(zip("dgsb", NETS[name]))
                # An NMOS draws its current out of the drain node, a PMOS pushes it in.
                for node, into in ((nets["d"], -sign), (nets["s"], sign)):
                    if node not in index:
                        continue
                    residual[:, index[node]] += into * found["id"]
                    for terminal, net in nets.items():
                        net = "out" if net == "inn" else net
                        if net in index:
                            jacobian[:, index[node], index[net]] += into * sign * slope[terminal]
            ok = np.isfinite(residual).all(axis=1) & np.isfinite(jacobian).all(axis=(1, 2))
            ok &= np.abs(np.linalg.det(np.where(ok[:, None, None], jacobian, np.eye(len(UNKNOWN))))) > 0
            step = np.zeros((size, len(UNKNOWN)))
            step[ok] = -np.linalg.solve(jacobian[ok], residual[ok][..., None])[..., 0]
            largest = np.abs(step).max(axis=1)
            x[active] = np.clip(x[active] + step * np.minimum(1.0, NEWTON_STEP_V / np.maximum(largest, 1e-30))[:, None],
                                0.0, self.vdd[active][:, None])
            settled = ok & (largest < NEWTON_DONE_V)
            done[active] = settled
            active = active[~settled]
            if not len(active):
                break
        self.x = np.where(done[:, None], x, np.nan)

    # SMALL SIGNAL
    def small_signal(self):
        """Every device's conductances and capacitances at the operating point, its headroom, and the DC figures."""
        voltages = self.voltages(self.x)
        self.op, self.caps = {}, {}
        for name in self.devices.names:
            vgs, vds, vsb, _ = self.terminal(name, voltages)
            self.op[name] = dict(self.look(name, vgs, vds, vsb), vgs=vgs, vds=vds, vsb=vsb)
            self.caps[name] = self.look(name, vgs, vds, vsb, capacitances=True)
            self.figures[f"headroom_{name.lower()}"] = vds - np.maximum(self.op[name]["vdsat"], self.floor)
        op, fingers = self.op, self.devices.fingers
        self.figures["idd_ua"] = (self.iref + op["M3"]["id"] + op["M4"]["id"] + op["M8"]["id"]) * 1e6
        self.figures["tail_ratio"] = op["M5"]["id"] * fingers["M6"] / (self.iref * fingers["M5"])
        self.figures["gm_m1"], self.figures["gm_m3"] = op["M1"]["gm"], op["M3"]["gm"]
        self.figures["slew_est"] = np.minimum(op["M5"]["id"] / self.cm, op["M7"]["id"] / (self.cload + self.cm)) / 1e6

    def matrices(self):
        """Conductance and capacitance matrices over AC_NODES, with the dummies, the passives and the load."""
        count, size = len(self.vdd), len(AC_NODES)
        conductance, capacitance = np.zeros((count, size, size)), np.zeros((count, size, size))
        index = {net: position for position, net in enumerate(AC_NODES)}

        def branch(matrix, one, other, value):
            for net, partner in ((one, other), (other, one)):
                if net in index:
                    matrix[:, index[net], index[net]] += value
                    if partner in index:
                        matrix[:, index[net], index[partner]] -= value

        for name in self.devices.names:
            nets = dict(zip("dgsb", NETS[name]))
            found = self.op[name]
            slope = {"g": found["gm"], "d": found["gds"], "b": found["gmbs"],
                     "s": -(found["gm"] + found["gds"] + found["gmbs"])}
            for node, into in ((nets["d"], 1.0), (nets["s"], -1.0)):
                if node in index:
                    for terminal, net in nets.items():
                        if net in index:
                            conductance[:, index[node], index[net]] += into * slope[terminal]
            for (one, other), value in charge_matrix(self.caps[name]).items():
                if nets[one] in index and nets[other] in index:
                    capacitance[:, index[nets[one]], index[nets[other]]] += value
            for quantity, (one, other) in OVERLAPS.items():
                branch(capacitance, nets[one], nets[other], self.caps[name][quantity])
        for row in self.devices.rows.values():
            grid = self.model.grids[row["kind"]]
            values = grid.lookup(self.setting, grid.place(row["wf"], row["l"], row["stress"]), 0.0,
                                 tables.DRAINS[0], 0.0, capacitances=True)
            per = dict(zip(tables.CAPACITANCES, np.moveaxis(values, -1, 0)))
            matrix = charge_matrix(per)
            # A dummy's gate and body sit on the rail, so each strip sees its own charge, its overlap and its junction.
            load = {"d": matrix["d", "d"] + per["cgdo"] + per["capbd"], "s": matrix["s", "s"] + per["cgso"] + per["capbs"]}
            for (net, terminal), number in row["strips"].items():
                branch(capacitance, net, "vss", number * load[terminal])
        branch(conductance, "n1", "nz", 1 / self.rz)
        branch(capacitance, "nz", "out", self.cm)
        branch(capacitance, "out", "vss", self.cload)
        self.inp_column = self.input_column()
        return conductance, capacitance

    def input_column(self):
        """The admittance from inp into every node: M2's transconductance and the charge that its gate couples."""
        count = len(self.vdd)
        index = {net: position for position, net in enumerate(AC_NODES)}
        conductance, capacitance = np.zeros((count, len(AC_NODES))), np.zeros((count, len(AC_NODES)))
        found, caps = self.op["M2"], self.caps["M2"]
        nets = dict(zip("dgsb", NETS["M2"]))
        conductance[:, index[nets["d"]]] += found["gm"]
        conductance[:, index[nets["s"]]] -= found["gm"]
        for (one, other), value in charge_matrix(caps).items():
            if other == "g" and nets[one] in index:
                capacitance[:, index[nets[one]]] += value
        for quantity, (one, other) in OVERLAPS.items():
            if one == "g" and nets[other] in index:
                capacitance[:, index[nets[other]]] -= caps[quantity]
        return conductance, capacitance

    # FREQUENCY RESPONSE
    def open_loop(self, frequency, conductance, capacitance):
        """v(out)/v(inp) with inn at AC ground, as the batch deck's RC-loop copy sees it above 1 Hz."""
        keep = [AC_NODES.index(net) for net in AC_NODES if net != "inn"]
        omega = 2j * np.pi * np.asarray(frequency, dtype=float)
        conductance, capacitance = conductance[:, keep][:, :, keep], capacitance[:, keep][:, :, keep]
        matrix = conductance[:, None] + omega[..., None, None] * capacitance[:, None]
        column_g, column_c = (column[:, keep] for column in self.inp_column)
        right = -(column_g[:, None] + omega[..., None] * column_c[:, None])
        found = _solve(matrix, right[..., None])[..., 0]
        return found[..., keep.index(AC_NODES.index("out"))]

    def loop(self, frequency, conductance, capacitance):
        """The follower's loop gain by the batch deck's voltage and current injections at the inn-out probe."""
        size = len(AC_NODES)
        inn, out = AC_NODES.index("inn"), AC_NODES.index("out")
        omega = 2j * np.pi * np.asarray(frequency, dtype=float)
        admittance = conductance[:, None] + omega[..., None, None] * capacitance[:, None]
        shape = admittance.shape[:-2]
        matrix = np.zeros(shape + (size + 1, size + 1), dtype=complex)
        matrix[..., :size, :size] = admittance
        # The probe's current leaves inn and enters out; its voltage is v(inn) - v(out).
        matrix[..., inn, size] += 1
        matrix[..., out, size] -= 1
        matrix[..., size, inn] = 1
        matrix[..., size, out] = -1
        right = np.zeros(shape + (size + 1, 2), dtype=complex)
        right[..., size, 0] = 1          # voltage injection
        right[..., out, 1] = 1           # current injection into out
        found = _solve(matrix, right)
        with np.errstate(divide="ignore", invalid="ignore"):
            voltage = -found[..., out, 0] / found[..., inn, 0]
            forward = -found[..., size, 1]
            current = (1 - forward) / forward
            return (voltage * current - 1) / (voltage + current + 2)

    def response(self):
        """Gain at 1 Hz, the open-loop crossing (GBW), the loop's crossing and its phase margin, and the zero."""
        conductance, capacitance = self.matrices()
        gain = self.open_loop(np.ones((len(self.vdd), 1)), conductance, capacitance)[:, 0]
        self.figures["gain_db"] = 20 * np.log10(np.abs(gain))

        def transfer(kind):
            return lambda frequency: getattr(self, kind)(frequency, conductance, capacitance)

        gbw, _ = _crossing(transfer("open_loop"), len(self.vdd))
        ugf, phase = _crossing(transfer("loop"), len(self.vdd))
        self.figures["gbw_mhz"] = gbw / 1e6
        self.figures["ugf_mhz"] = ugf / 1e6
        self.figures["pm_deg"] = 180 + phase
        gm_driver = self.op["M8"]["gm"]
        with np.errstate(divide="ignore"):
            self.figures["zero_ratio"] = 1 / (2 * np.pi * self.cm * np.abs(self.rz - 1 / gm_driver)) / ugf

    # SWING
    def stage_slope(self, out, gate):
        """The closed-loop slope of the swing bench's gain of -1 with the output held at out, and M8's gate.

        M8 carries M7's current and the feedback resistor's; the first stage keeps its operating point but for the
        drain of M2 and M4, which follows M8's gate. gate is the source-gate voltage of M8 to start from."""
        x, vdd, vcm = self.x, self.vdd, self.vcm
        bias, tail = x[:, 0], x[:, 1]
        sink = self.look("M7", bias, out)
        target = sink["id"] + (out - vcm) / SWING_RESISTOR
        for _ in range(DRIVER_STEPS):
            driver = self.look("M8", np.clip(gate, 0, tables.GATE_TOP), vdd - out)
            gate = gate - (driver["id"] - target) / driver["gm"]
        driver = self.look("M8", gate, vdd - out)
        settled = np.abs(driver["id"] - target) <= 1e-3 * np.abs(target) + 1e-12
        n1 = vdd - gate
        pair = self.look("M2", self.op["M2"]["vgs"], n1 - tail, tail)
        load = self.look("M4", self.op["M4"]["vgs"], vdd - n1)
        first = pair["gm"] / (pair["gds"] + load["gds"])
        forward = driver["gm"] * first
        output = sink["gds"] + driver["gds"]
        slope = (forward - 1 / SWING_RESISTOR) / (forward + 2 * output + 1 / SWING_RESISTOR)
        return np.where(settled, slope, np.nan), gate

    def swing(self):
        """The output range over which the slope stays within 5% of its midscale value, by bisection on each side.

        A level whose slope can't be found counts as outside the band; a band that reaches the grid's edge, as a
        ramp that ends inside it, gives NaN."""
        count = len(self.vdd)
        middle, start = self.stage_slope(self.vcm, self.op["M8"]["vgs"])
        edges = []
        for limit in (np.full(count, tables.DRAINS[0]), self.vdd - tables.DRAINS[0]):
            inside, outside = self.vcm.copy(), limit.copy()
            far, _ = self.stage_slope(outside, start)
            reaches = np.abs(far / middle - 1) <= SWING_BAND
            gate = start
            for _ in range(BISECTIONS):
                level = (inside + outside) / 2
                slope, found = self.stage_slope(level, gate)
                within = np.abs(slope / middle - 1) <= SWING_BAND
                gate = np.where(within & np.isfinite(found), found, gate)
                inside, outside = np.where(within, level, inside), np.where(within, outside, level)
            edges.append(np.where(reaches | ~np.isfinite(middle), np.nan, (inside + outside) / 2))
        self.figures["swing_vpp"] = edges[1] - edges[0]


def _solve(matrix, right):
    """Batched solves; a singular system gives NaN where it stands."""
    try:
        return np.linalg.solve(matrix, right)
    except np.linalg.LinAlgError:
        pass
    # Only the singular systems are solved one by one, since a loop over every system costs far more than the rest
    # of the model.
    shape = np.broadcast_shapes(matrix.shape[:-2], right.shape[:-2])
    matrix = np.broadcast_to(matrix, shape + matrix.shape[-2:])
    right = np.broadcast_to(right, shape + right.shape[-2:])
    out = np.full(shape + right.shape[-2:], np.nan + 0j)
    with np.errstate(all="ignore"):
        determinant = np.linalg.det(matrix)
    regular = np.isfinite(determinant) & (np.abs(determinant) > 0)
    try:
        out[regular] = np.linalg.solve(matrix[regular], right[regular])
        rest = np.argwhere(~regular)
    except np.linalg.LinAlgError:
        rest = np.argwhere(np.ones(shape, dtype=bool))
    for position in map(tuple, rest):
        try:
            out[position] = np.linalg.solve(matrix[position], right[position])
        except np.linalg.LinAlgError:
            pass
    return out


def _crossing(transfer, count):
    """The first frequency at which |H| falls through 1, with the unwrapped phase of H there in degrees.

    A coarse logarithmic sweep brackets the crossing and bisection on log f closes it; a transfer that never
    crosses gives NaN."""
    found = transfer(np.broadcast_to(FREQUENCIES, (count, len(FREQUENCIES))))
    magnitude = np.abs(found)
    phase = np.degrees(np.unwrap(np.angle(found), axis=1))
    above = magnitude >= 1
    falls = above[:, :-1] & ~above[:, 1:]
    has = falls.any(axis=1) & np.isfinite(magnitude).all(axis=1)
    first = np.where(has, np.argmax(falls, axis=1), 0)
    rows = np.arange(count)
    low, high = np.log(FREQUENCIES[first]), np.log(FREQUENCIES[first + 1])
    start = found[rows, first]
    for _ in range(CROSSING_STEPS):
        middle = (low + high) / 2
        value = transfer(np.exp(middle)[:, None])[:, 0]
        up = np.abs(value) >= 1
        low, high = np.where(up, middle, low), np.where(up, high, middle)
    frequency = np.exp((low + high) / 2)
    value = transfer(frequency[:, None])[:, 0]
    with np.errstate(invalid="ignore", divide="ignore"):
        angle = phase[rows, first] + np.degrees(np.angle(value / start))
    return np.where(has, frequency, np.nan), np.where(has, angle, np.nan)


# AGREEMENT WITH THE EVALUATOR
# Each figure's tolerance, absolute in its own unit or relative to the evaluator's value.
TOLERANCES = {"gain_db": ("absolute", 1.0), "gbw_mhz": ("relative", 0.05), "pm_deg": ("absolute", 3.0),
              "idd_ua": ("relative", 0.03), "swing_vpp": ("absolute", 0.02)}
TOLERANCES.update({f"headroom_m{index}": ("absolute", 0.010) for index in range(1, 9)})


def error(name, model, evaluator):
    """The model's error on one figure: absolute in the figure's unit, or relative; NaN where either is missing."""
    kind, _ = TOLERANCES[name]
    if not (math.isfinite(model) and math.isfinite(evaluator)):
        return math.nan
    if kind == "absolute":
        return model - evaluator
    return (model - evaluator) / evaluator if evaluator else math.nan


def agreement(model, evaluator, points, names=tuple(TOLERANCES)):
    """The worst error of each figure over sizings and points, and the count of each sizing's points at which a
    figure falls outside its tolerance. model holds arrays of sizings by points, evaluator one {figure: {point:
    [values]}} a sizing.

    A missing figure on either side is the worst error of all and counts outside the tolerance."""
    worst, outside = {}, [set() for _ in evaluator]
    for name in names:
        _, tolerance = TOLERANCES[name]
        found = None
        for sizing, figures in enumerate(evaluator):
            if name not in figures:
                raise ScreenError(f"the evaluator gave no {name}")
            for column, point in enumerate(points):
                values = figures[name].get(point)
                if not values:
                    raise ScreenError(f"the evaluator gave no {name} at {point}")
                value = error(name, float(model[name][sizing, column]), float(values[-1]))
                missing = math.isnan(value)
                if missing or abs(value) > tolerance:
                    outside[sizing].add(point)
                if found is None or (missing and not math.isnan(found[0])) or \
                        (not math.isnan(found[0]) and not missing and abs(value) > abs(found[0])):
                    found = (value, sizing, point, float(model[name][sizing, column]), float(values[-1]))
        worst[name] = found
    return worst, [len(points_outside) for points_outside in outside]


def sample(template, count, seed):
    """The template and the first count sizings that its space draws with a fixed seed."""
    drawn = space.of_template(template)
    generator = np.random.default_rng(seed)
    return [template] + [drawn.draw(template, generator) for _ in range(count)]


def binding_points(rows, corners):
    return sorted({point for row in rows if row.binding for point in spec.points(row, corners)})


def compare(designs, points, corners, folder="build/agree", jobs=1, table_folder="build/tables"):
    """The table model and the batch evaluator on the same sizings and points, with the core-seconds of each."""
    pairs = [(design, batch.parameters(design)) for design in designs]
    start = time.process_time()
    model = Model(points, corners, table_folder)
    loaded = time.process_time() - start
    start = time.process_time()
    found = model.evaluate(pairs, points)
    model_seconds = time.process_time() - start
    start = batch._children_seconds()
    outcomes = batch.evaluate_designs(pairs, points, corners, folder, jobs)
    evaluator_seconds = batch._children_seconds() - start
    evaluator = [outcome.figures for outcome in outcomes]
    worst, outside = agreement(found, evaluator, points)
    return {"model": found, "evaluator": evaluator, "worst": worst, "outside": outside, "load_seconds": loaded,
            "model_seconds": model_seconds, "evaluator_seconds": evaluator_seconds}


SWING_POINTS = (spec.Point("tt", 27.0, 1.2), spec.Point("fs", 85.0, 1.08))
SWING_BENCH = Path(__file__).resolve().parents[2] / "benches/ota/swing.sp"


def swing_against_bench(model, design, corners, folder="build/agree/swing", points=SWING_POINTS):
    """The model's swing and the swing bench's on the parametric OTA, at each point."""
    candidate = batch.parameters(design)
    found = model.evaluate([(design, candidate)], points)["swing_vpp"][0]
    out = []
    for point, value in zip(points, found):
        corner = batch.corner_of(point, corners)
        bench = batch.run_bench(Path(folder) / f"{point.corner}_{point.temp:g}_{point.vdd:g}", design, candidate,
                                point, corner, "swing_vpp", bench=SWING_BENCH)
        out.append((point, float(value), bench[-1]))
    return out


def hand_gain(model, design, point=SWING_POINTS[0]):
    """The model's gain in dB beside gm2 gm8 / ((gds2 + gds4)(gds7 + gds8)) from its own operating point."""
    state = State(model, [(design, batch.parameters(design))], [point])
    state.operating_point()
    state.small_signal()
    state.response()
    op = state.op
    lecture = op["M2"]["gm"] * op["M8"]["gm"] / ((op["M2"]["gds"] + op["M4"]["gds"]) * (op["M7"]["gds"] + op["M8"]["gds"]))
    values = {name: float(op[device][quantity][0]) for name, (device, quantity) in {
        "gm2": ("M2", "gm"), "gm8": ("M8", "gm"), "gds2": ("M2", "gds"), "gds4": ("M4", "gds"),
        "gds7": ("M7", "gds"), "gds8": ("M8", "gds")}.items()}
    return float(state.figures["gain_db"][0]), 20 * math.log10(float(lecture[0])), values
