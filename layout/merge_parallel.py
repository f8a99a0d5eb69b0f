#!/usr/bin/env python3
"""Regroup MOS fingers of a flat extracted netlist into the schematic's devices.

Usage: merge_parallel.py EXTRACTED.spice SCHEMATIC.spice MERGED.spice

Magic writes every finger of a multi-finger transistor as a device of its own. That made the
benches on the extracted core three times slower than on the schematic, and the kit's model
gives a lone finger more drain capacitance than the same finger inside a multi-finger device
(17 % more on a 9.6u ng=4 PMOS at 2.44 GHz), so it also misread the drawn circuit. Fingers
with the same gate, bulk, model and length between the same two nets are parallel. We share
them out over as many devices as the schematic has on those nets, each with ng fingers and
its share of the width, junction areas and perimeters, which the model then takes as drawn.
Fingers with every terminal on one net (shorted dummies) are dropped, as LVS drops them.
Magic gives each resistor's body, the substrate under it, a floating net of its own, held
by a 1e15 ohm resistor to ground, which left ngspice's operating point to its transient
fallback. Those nets are tied to vss, the body of every resistor in the schematic. Every
other line, the wiring capacitors among them, is copied unchanged.

Every device is written with pre_layout=1. Magic writes pre_layout=0, which drops the
kit's estimate of gate fringe and overlap capacitance, and its capacitance-only extraction
puts almost none of it back, so the gain read 2.3 to 2.8 dB high. With pre_layout=1 the
wiring that Magic found may count a little of that capacitance twice, which is the
pessimistic bound that we sign off on.
"""
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError("not a number: %r" % text)
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line):
    """(drain, gate, source, bulk, model, params) of a MOS line, or None for other lines."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError("unexpected field %r in: %s" % (field, line))
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in params:
        if key not in ("pre_layout",):
            params[key] = value(params[key])
    for key in SUMMED + ("l",):
        if key not in params and not (key in ("ad", "as", "pd", "ps") and "ng" in params):
            raise ValueError("no %s in: %s" % (key, line))
    return fields[1], fields[2], fields[3], fields[4], fields[5], params


def normal_key(drain, gate, source, bulk, model, length):
    if source < drain:
        drain, source = source, drain
    return drain, gate, source, bulk, model, round(length, 12)


def schematic_devices(lines, top):
    """Count the schematic's MOS devices under top, flattened, by their normal key."""
    subckts = {}
    name = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1].lower()
            subckts[name] = {"ports": [net.lower() for net in fields[2:]], "body": []}
        elif fields[0].lower() == ".ends":
            name = None
        elif name and fields[0][0] in "xX":
            subckts[name]["body"].append(fields)
    if top not in subckts:
        raise ValueError("the schematic has no subcircuit %s" % top)
    counts = {}

    def walk(cell, nets, prefix, depth):
        if depth > 10:
            raise ValueError("the schematic nests too deep under %s" % top)
        for fields in subckts[cell]["body"]:
            mapped = [nets.get(net.lower(), prefix + net.lower()) for net in fields[1:]]
            mos = parse_mos(" ".join(fields))
            if mos:
                params = mos[5]
                key = normal_key(*mapped[:4], mos[4], params["l"])
                counts[key] = counts.get(key, 0) + int(round(params.get("m", 1.0)))
                continue
            child = next((field.lower() for field in fields[1:] if "=" not in field and field.lower() in subckts), None)
            if child:
                ports = subckts[child]["ports"]
                child_nets = dict(zip(ports, mapped[:len(ports)]))
                walk(child, child_nets, prefix + fields[0].lower() + "_", depth + 1)

    walk(top, {port: port for port in subckts[top]["ports"]}, "", 0)
    return counts


def tie_floating(lines, substrate="vss"):
    """Drop Magic's Rfloat lines and put their nets on the substrate net."""
    floating = set()
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("rfloat"):
            floating.add(fields[1])
    header = next((line.split() for line in lines if line.lower().startswith(".subckt")), [])
    if floating and substrate not in header[2:]:
        raise ValueError("floating nets to tie, but %s is not a port" % substrate)
    tied = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("rfloat"):
            continue
        if fields and fields[0][0] in "xXcC" and any(field in floating for field in fields[1:]):
            fields = [substrate if field in floating else field for field in fields]
            if fields[0][0] in "cC" and fields[1] == fields[2]:
                continue
            line = " ".join(fields)
        tied.append(line)
    return tied


def merge(lines, schematic_counts):
    """Return the netlist's lines with fingers regrouped, shorted dummies dropped and
    floating resistor bodies tied to vss."""
    output = []
    groups = {}
    order = []
    for line in tie_floating(lines):
        mos = parse_mos(line)
        if mos is None:
            output.append(line)
            continue
        drain, gate, source, bulk, model, params = mos
        if drain == gate == source == bulk:
            continue
        # one orientation for both, so that swapped fingers land in one group
        key = normal_key(drain, gate, source, bulk, model, params["l"])
        if key[0] != drain:
            params = dict(params, ad=params["as"], pd=params["ps"], **{"as": params["ad"], "ps": params["pd"]})
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(params)
    while output and not output[-1].strip():
        output.pop()
    if not output or not output[-1].lower().startswith(".ends"):
        raise ValueError("the netlist does not end with .ends")
    ends = output.pop()
    index = 0
    for key in order:
        drain, gate, source, bulk, model, length = key
        fingers = groups[key]
        devices = schematic_counts.get(key, 1)
        if len(fingers) % devices:
            raise ValueError("%d fingers between %s and %s (gate %s) do not share out over the "
                             "schematic's %d devices" % (len(fingers), drain, source, gate, devices))
        share = {name: sum(finger[name] for finger in fingers) / devices for name in SUMMED}
        for _ in range(devices):
            output.append(
                "XM%d %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%.6g ng=%d pre_layout=1"
                % (index, drain, gate, source, bulk, model, share["ad"], share["pd"], share["as"],
                   share["ps"], share["w"], length, len(fingers) // devices))
            index += 1
    output.append(ends)
    return output


def main(argv):
    if len(argv) != 4:
        sys.stderr.write("usage: merge_parallel.py EXTRACTED.spice SCHEMATIC.spice MERGED.spice\n")
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        with open(argv[2]) as handle:
            schematic = handle.read().splitlines()
        top = next((line.split()[1].lower() for line in lines if line.lower().startswith(".subckt")), None)
        if top is None:
            raise ValueError("no .subckt in %s" % argv[1])
        merged = merge(lines, schematic_devices(schematic, top))
    except (OSError, ValueError) as error:
        sys.stderr.write("merge_parallel: %s\n" % error)
        return 1
    devices_in = sum(1 for line in lines if parse_mos(line))
    devices_out = sum(1 for line in merged if parse_mos(line))
    if devices_in == 0:
        sys.stderr.write("merge_parallel: no MOS device in %s\n" % argv[1])
        return 1
    with open(argv[3], "w") as handle:
        handle.write("* %s, fingers regrouped into the devices of %s by layout/merge_parallel.py\n"
                     % (argv[1], argv[2]))
        handle.write("\n".join(merged) + "\n")
    print("merge_parallel: %d MOS fingers into %d devices" % (devices_in, devices_out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
