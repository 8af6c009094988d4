"""The pins of a LEF macro with their DIRECTION and USE, and the pins that differ from a block's ports."""

from pathlib import Path

DIRECTIONS = ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT", "FEEDTHRU")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")


class LefError(RuntimeError):
    pass


def pins(path):
    """{pin: {"direction": ..., "use": ...}} of the file's one macro, None where a pin gives neither."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no LEF")
    found, macros, pin, depth = {}, 0, None, 0
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.replace(";", " ;").split()
        if not words:
            continue
        where = f"{path}:{number}"
        if words[0] == "MACRO":
            macros += 1
        elif words[0] == "PIN":
            if pin is not None:
                raise LefError(f"{where}: pin {pin} never ends")
            if len(words) != 2 or words[1] in found:
                raise LefError(f"{where}: unreadable or repeated PIN line")
            pin, depth = words[1], 0
            found[pin] = {"direction": None, "use": None}
        elif pin is None:
            continue
        elif words[0] == "PORT":
            depth += 1
        elif words[0] == "END" and len(words) == 1:
            if not depth:
                raise LefError(f"{where}: END with no PORT open in pin {pin}")
            depth -= 1
        elif words[0] == "END":
            if words[1:] != [pin] or depth:
                raise LefError(f"{where}: pin {pin} ends as {' '.join(words[1:])}")
            pin = None
        elif words[0] in ("DIRECTION", "USE") and not depth:
            key, allowed = (("direction", DIRECTIONS) if words[0] == "DIRECTION" else ("use", USES))
            value = " ".join(words[1:-1])
            if words[-1] != ";" or value not in allowed or found[pin][key] is not None:
                raise LefError(f"{where}: unreadable or repeated {words[0]} in pin {pin}")
            found[pin][key] = value
    if pin is not None:
        raise LefError(f"{path}: pin {pin} never ends")
    if macros != 1:
        raise LefError(f"{path}: {macros} macros, not one")
    if not found:
        raise LefError(f"{path}: no pins")
    return found


def faults(found, ports):
    """Pins whose direction or use differs from ports, {pin: (direction, use)}, with pins missing or extra."""
    problems = [f"pin {name} is not a port" for name in sorted(found.keys() - ports.keys())]
    for name, (direction, use) in ports.items():
        pin = found.get(name)
        if pin is None:
            problems.append(f"port {name} has no pin")
            continue
        for key, wanted in (("direction", direction), ("use", use)):
            if pin[key] != wanted:
                problems.append(f"pin {name}: {key.upper()} {pin[key] or 'missing'}, not {wanted}")
    return problems
