"""Turns Magic's merged extraction of the comparator into the netlist that
the benches simulate: the schematic's subcircuit name and port order,
devices without Magic's junction areas and in the kit's post-layout mode,
no grounded dummies, no empty capacitors."""

import re
import sys

DEVICE = re.compile(r"^X\S*\s")
# magic gives each net's whole area to one terminal, in this kit the area of
# its metal as well, so the models' own junctions (0.34 um of diffusion
# beside the gate, as drawn by the generator) are used instead
AREA = re.compile(r"^(ad|as|pd|ps)=", re.IGNORECASE)


def schematic_ports(text, cell):
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise ValueError(f"no subcircuit {cell} in the schematic netlist")


def node(name):
    return name.replace("#", "_")


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def convert(raw, ports, cell):
    """Returns the netlist text; raw is Magic's ext2spice output."""
    devices = []
    capacitors = {}
    inside = False
    for line in raw.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".subckt"):
            inside = True
            continue
        if line.lower().startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        fields = line.split()
        if DEVICE.match(line):
            terminals = [node(f) for f in fields[1:5]]
            model = fields[5]
            parameters = [f for f in fields[6:] if not AREA.match(f)]
            if len(set(terminals)) == 1:
                continue
            parameters = [p.replace("M=", "m=") for p in parameters]
            # the kit's models add their own overlap and fringe estimate
            # unless told that the wiring is extracted
            if not any(p.startswith("pre_layout=") for p in parameters):
                parameters.append("pre_layout=0")
            devices.append((terminals, model, parameters))
        elif fields[0][0] in "Cc":
            a, b = sorted((node(fields[1]), node(fields[2])))
            if a == b:
                continue
            capacitance = value(fields[3])
            if capacitance > 0:
                capacitors[(a, b)] = capacitors.get((a, b), 0.0) + capacitance
        else:
            raise ValueError(f"unexpected line in the extraction: {line}")
    if not devices:
        raise ValueError("the extraction holds no device")
    nets = {t for terminals, _, _ in devices for t in terminals}
    missing = [p for p in ports if p not in nets]
    if missing:
        raise ValueError(f"ports on no device: {' '.join(missing)}")
    lines = [f"* {cell}, drawn, capacitance extracted by Magic, equal parallel devices merged",
             f".subckt {cell} {' '.join(ports)}"]
    for index, (terminals, model, parameters) in enumerate(devices):
        lines.append(f"X{index} {' '.join(terminals)} {model} {' '.join(parameters)}")
    for index, ((a, b), capacitance) in enumerate(sorted(capacitors.items())):
        lines.append(f"C{index} {a} {b} {capacitance:.5g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: netlist.py RAW SCHEMATIC CELL > NETLIST")
    raw_path, schematic_path, cell = arguments
    with open(schematic_path) as handle:
        ports = schematic_ports(handle.read(), cell)
    with open(raw_path) as handle:
        text = convert(handle.read(), ports, cell)
    sys.stdout.write(text)


if __name__ == "__main__":
    main(sys.argv[1:])
