"""Writes a block's schematic netlist from its sizing, one instance a finger."""

from pathlib import Path

from . import arrangement, kit, sizing

DIFFUSION_UM = 0.29   # source and drain length of an unshared finger


def finger_line(instance, nets, kind, wf, length, sa=0.0, sb=0.0):
    """One finger. Under the kit's scale option sa and sb are read in um, so they carry no suffix."""
    area = wf * DIFFUSION_UM
    perimeter = 2 * (wf + DIFFUSION_UM)
    terminals = " ".join(nets[terminal] for terminal in sizing.TERMINALS)
    return (f"X{instance} {terminals} {kit.model_name(kind)} w={wf:g} l={length:g} nf=1 "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g} "
            f"nrd={DIFFUSION_UM / wf:.6g} nrs={DIFFUSION_UM / wf:.6g} sa={sa:g} sb={sb:g} sd=0")


def lines(design, source="the sizing file"):
    out = [f"* {design.block}: written by linsize netlist from {source}; edit the sizing, not this file",
           f".subckt {design.block} {' '.join(design.ports)}"]

    for row in design.rows:
        out.append(f"* ROW {row.name.upper()}")
        first = design.device(row.devices[0])
        for finger in arrangement.fingers(row, design):
            out.append(finger_line(finger.name, finger.nets, row.kind, first.wf, first.l, finger.sa, finger.sb))

    out.append("* PASSIVES")
    for capacitor in design.capacitors:
        for name in capacitor.instances:
            out.append(f"X{name} {capacitor.top} {capacitor.bottom} {kit.model_name(capacitor.kind)} "
                       f"w={capacitor.w:g} l={capacitor.l:g}")
    for resistor in design.resistors:
        out.append(f"X{resistor.name} {resistor.r0} {resistor.r1} {resistor.body} {kit.model_name(resistor.kind)} l={resistor.l:g}")
    out.append(f".ends {design.block}")
    return out


def write(sizing_path, netlist_path):
    design = sizing.load(sizing_path)
    text = "\n".join(lines(design, Path(sizing_path).as_posix())) + "\n"
    Path(netlist_path).parent.mkdir(parents=True, exist_ok=True)
    Path(netlist_path).write_text(text)
    return design
