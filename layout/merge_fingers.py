# Parallel finger merge

# Run as: python3 layout/merge_fingers.py EXTRACTED MERGED
#
# Magic extracts every finger of a transistor array as its own device, so the
# 2000 fingers of the pass device made a whole-circuit run several times slower.
# This writes the same netlist with each set of parallel fingers (one model, one
# w and l, one gate and bulk, one source and drain pair) as one device with m
# fingers. m multiplies a kit device exactly in ngspice, and mult, which the
# kit's models divide their mismatch by, gives the merged device the spread of
# the sum of m independent fingers. Junction areas and perimeters are averaged
# per finger, so their totals are kept. Capacitors and every other line pass
# through unchanged.
import sys

MOS_MARK = "fet"
GEOMETRY = ("ad", "as", "pd", "ps")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def value_of(text):
    """A SPICE number, with its scale suffix as Magic writes them (1.27965k)."""
    lowered = text.lower()
    for suffix in sorted(SCALES, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * SCALES[suffix]
    return float(lowered)


def parse_device(line):
    """Name, terminals, model and parameters of one X line of a MOS device."""
    fields = line.split()
    if len(fields) < 8:
        raise NetlistError(f"too few fields for a transistor: {line}")
    name, terminals, model = fields[0], fields[1:5], fields[5]
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"parameter without a value: {field} in {line}")
        key, value = field.split("=", 1)
        try:
            parameters[key.lower()] = value_of(value)
        except ValueError:
            raise NetlistError(f"parameter {key} is not a number: {line}") from None
    for key in ("w", "l") + GEOMETRY:
        if key not in parameters:
            raise NetlistError(f"missing {key}: {line}")
    if "m" in parameters or "mult" in parameters:
        raise NetlistError(f"device already multiplied: {line}")
    return name, terminals, model, parameters


def join_lines(text):
    """Netlist lines with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line at the start")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def number(value):
    return f"{value:.9g}"


def merge(text):
    """The netlist with parallel fingers merged, and the count of devices before and after."""
    lines = join_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no subcircuit in the netlist")
    groups, output, before = {}, [], 0
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and MOS_MARK in fields[5].lower():
            before += 1
            name, (drain, gate, source, bulk), model, parameters = parse_device(line)
            # source and drain swapped is the same finger, with its areas swapped too
            if drain > source:
                drain, source = source, drain
                parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
                parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
            key = (model, number(parameters["w"]), number(parameters["l"]), drain, gate, source, bulk,
                   tuple(sorted((k, number(v)) for k, v in parameters.items() if k not in GEOMETRY + ("w", "l"))))
            if key not in groups:
                groups[key] = {"name": name, "parameters": []}
                output.append(key)
            groups[key]["parameters"].append(parameters)
        else:
            output.append(line)
    if before == 0:
        raise NetlistError("no transistor in the netlist")
    merged = []
    for item in output:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, width, length, drain, gate, source, bulk, extra = item
        group = groups[item]
        count = len(group["parameters"])
        fields = [group["name"], drain, gate, source, bulk, model]
        for key in GEOMETRY:
            fields.append(f"{key}={number(sum(p[key] for p in group['parameters']) / count)}")
        fields += [f"{key}={value}" for key, value in extra]
        fields += [f"w={width}", f"l={length}"]
        if count > 1:
            fields += [f"m={count}", f"mult={count}"]
        merged.append(" ".join(fields))
    return "\n".join(merged) + "\n", before, len(groups)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = arguments
    try:
        with open(source) as handle:
            text = handle.read()
        merged, before, after = merge(text)
    except (OSError, NetlistError) as error:
        raise SystemExit(f"merge_fingers: {error}")
    with open(target, "w") as handle:
        handle.write(f"* {source} with parallel fingers merged by layout/merge_fingers.py\n")
        handle.write(merged)
    print(f"merge_fingers: {before} transistors into {after}, {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
