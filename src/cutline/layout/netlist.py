"""Device sizes of one SPICE subcircuit for the layout scripts, in plain Python without KLayout."""
import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
GRID_NM = 10  # finger width grid, nm


class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    def nm(self, key):
        """A size parameter in nm."""
        return self.params[key] * 1e9

    def __repr__(self):
        return f"{self.name} {' '.join(self.nodes)} {self.model} {self.params}"


def value(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m[1]) * SCALE.get(m[2], 1.0)


def lines_of(path):
    """Logical lines, with comments dropped and '+' continuations joined."""
    out = []
    for raw in open(path):
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subcircuits(path):
    """The names of the subcircuits a netlist defines, in order."""
    return [line.split()[1] for line in lines_of(path)
            if line.split()[0].lower() == ".subckt" and len(line.split()) > 1]


def read(path, cell):
    """The X instances of subcircuit cell, by instance name."""
    devices, inside = {}, False
    for line in lines_of(path):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1] == cell
        elif key == ".ends":
            inside = False
        elif inside and key[0] == "x":
            # the last word before the parameters is the model
            plain = [w for w in words[1:] if "=" not in w]
            params = {k.lower(): value(v) for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
            devices[words[0]] = Device(words[0], plain[:-1], plain[-1], params)
    if not devices:
        raise ValueError(f"no subcircuit {cell} with devices in {path}")
    return devices


def finger_nm(dev):
    """Finger width w/ng in nm and the finger count ng."""
    ng = int(round(dev.params.get("ng", 1)))
    wf = dev.nm("w") / ng
    if abs(wf / GRID_NM - round(wf / GRID_NM)) > 1e-6:
        raise ValueError(f"{dev.name}: finger width {wf:g} nm (w={dev.params['w'] * 1e6:g}u / ng={ng}) "
                         f"is off the {GRID_NM} nm grid")
    return int(round(wf)), ng
