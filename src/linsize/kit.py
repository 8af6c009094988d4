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


def write_section(process, output, passives="nom"):
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(section_lines(process, passives=passives)) + "\n")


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
