"""SKY130 facts that the writers and the simulations share."""

import os
import re
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"

# DEVICE KINDS
MOS = {
    "nfet_01v8_lvt": {"polarity": "n", "min_l": 0.35, "min_w": 0.42},
    "pfet_01v8_lvt": {"polarity": "p", "min_l": 0.35, "min_w": 0.42},
}
MIM = {"cap_mim_m3_1": {"min_side": 2.0, "max_side": 30.0}}
RESISTOR = {"res_high_po_0p35": {"width": 0.35, "min_l": 0.50}}

# PASSIVES AT NOMINAL
MIM_FF_PER_UM2 = 2.0
MIM_EDGE_GROWTH_UM = 0.15     # sw_cap_mim_dw, added to each side
HIGH_PO_OHM_PER_SQ = 325.0
HIGH_PO_HEAD_OHM_SQ = 345.8   # one head, on the r0 side
HIGH_PO_HEAD_GROWTH_UM = 0.1558
HIGH_PO_LENGTH_GROWTH_UM = 0.247
HIGH_PO_WIDTH_LOSS_UM = 0.001
HIGH_PO_NARROW_UM = 0.69      # below this drawn width the body narrows further
HIGH_PO_NARROW_SLOPE = 0.0672

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class KitError(ValueError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise KitError("PDK_ROOT must name a folder that holds sky130A")
    return Path(root)


def model_name(kind):
    if kind not in MOS and kind not in MIM and kind not in RESISTOR:
        raise KitError(f"{kind!r} is not a device kind of this kit")
    return KIT_PREFIX + kind


def mim_farads(width_um, length_um):
    side_w = width_um + MIM_EDGE_GROWTH_UM
    side_l = length_um + MIM_EDGE_GROWTH_UM
    return MIM_FF_PER_UM2 * 1e-15 * side_w * side_l


def high_po_width(drawn_um):
    """Electrical width of a res_high_po body at nominal poly CD, with the model's narrow-width correction."""
    return drawn_um - HIGH_PO_WIDTH_LOSS_UM - HIGH_PO_NARROW_SLOPE * max(HIGH_PO_NARROW_UM - drawn_um, 0.0)


def high_po_ohms(length_um):
    """Body and head of res_high_po_0p35 at nominal sheet resistance and the model's 30 C."""
    width = high_po_width(RESISTOR["res_high_po_0p35"]["width"])
    head = HIGH_PO_HEAD_OHM_SQ / (width + HIGH_PO_HEAD_GROWTH_UM)
    return head + HIGH_PO_OHM_PER_SQ * (length_um + HIGH_PO_LENGTH_GROWTH_UM) / width


PASSIVES = ("nom", "high", "low")


def write_section(process, output, passives="nom", sizes=None):
    """The section's model lines in one file. With sizes ({kind: [(w, l) in um]}), the transistor models are cut to
    the kinds and bins that those sizes use, in a file beside it, and the diode and bipolar files are left out:
    ngspice's reset reads every model card again, and the whole transistor file costs most of a point's time."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    lines = section_lines(process, passives=passives)
    if sizes is not None:
        fets = output.with_name(output.stem + "_fets.spice")
        kept = []
        for line in lines:
            if line.endswith("/models_fet.spice"):
                fets.write_text(pruned_fets(Path(line.split()[1]).read_text(), sizes))
                kept.append(f".include {fets.resolve()}")
            elif not line.endswith(("/models_bjt.spice", "/models_diodes.spice")):
                kept.append(line)
        if not any(line.endswith(str(fets.resolve())) for line in kept):
            raise KitError(f"section {process} includes no models_fet.spice to cut")
        lines = kept
    output.write_text("\n".join(lines) + "\n")


BIN_SLACK = 0.01   # a bin is kept when a size lies within 1% outside its limits, so that rounding never drops one


def _limit(text, key):
    found = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise KitError(f"a model bin has no {key}")
    return float(found[1])


def pruned_fets(text, sizes):
    """The subcircuits of the kinds in sizes, each with the model bins that hold one of its (w, l) in um."""
    wanted = {model_name(kind): [(float(w) * 1e-6, float(l) * 1e-6) for w, l in pairs] for kind, pairs in sizes.items()}
    out, inside, block = [], None, []
    uncovered = {(name, size) for name, pairs in wanted.items() for size in pairs}

    def flush():
        if block and block[0].startswith(".model"):
            joined = " ".join(block)
            lmin, lmax, wmin, wmax = (_limit(joined, key) for key in ("lmin", "lmax", "wmin", "wmax"))
            held = [(w, l) for w, l in wanted[inside] if lmin * (1 - BIN_SLACK) <= l <= lmax * (1 + BIN_SLACK)
                    and wmin * (1 - BIN_SLACK) <= w <= wmax * (1 + BIN_SLACK)]
            if held:
                out.extend(block)
                uncovered.difference_update((inside, size) for size in held)
        else:
            out.extend(block)
        block.clear()

    for line in text.split("\n"):
        opening = re.match(r"\.subckt\s+(\S+)", line)
        if opening:
            inside = opening[1] if opening[1] in wanted else None
        if inside is None:
            continue
        if not line.startswith("+"):
            flush()
        block.append(line)
        if line.startswith(".ends"):
            flush()
            inside = None
    if uncovered:
        name, (w, l) = sorted(uncovered)[0]
        raise KitError(f"no model bin of {name} holds w = {w * 1e6:g} um, l = {l * 1e6:g} um")
    return "\n".join(out) + "\n"


def section_lines(process, root=None, passives="nom"):
    """The model cards of one section of the combined library, with the files it calls written out.

    High or low passives swap the section's resistor and capacitor files for the kit's high or low ones, as the
    sign-off's corners with res and cap set do."""
    if process not in PROCESSES:
        raise KitError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    if passives not in PASSIVES:
        raise KitError(f"passives {passives!r} are not one of {', '.join(PASSIVES)}")
    library = Path(root or pdk_root()) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = list(_section(library, process))
    if passives != "nom":
        swaps = {"parameters_res_nom": f"parameters_res_{passives}", "parameters_cap_nom": f"parameters_cap_{passives}",
                 "res_typical__cap_typical": f"res_{passives}__cap_{passives}"}
        for old, new in swaps.items():
            if not any(old in line for line in lines):
                raise KitError(f"section {process} has no {old} to swap for {passives} passives")
            lines = [line.replace(old, new) for line in lines]
    return lines


def _section(path, name):
    text = path.read_text()
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise KitError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line
