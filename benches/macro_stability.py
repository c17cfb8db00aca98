"""Loop stability of the extracted macro"""

import os
import re
import subprocess
import sys

import phase_margin

BENCHES = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(BENCHES, "macro_stability.sp")
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
RESISTOR = "sky130_fd_pr__res_xhigh_po"
PORTS = ["vin", "vout", "vref", "gnd"]
OPEN_PORTS = ["vin", "vout", "pass_drain", "vref", "gnd"]
HELD = {"vout": 1.8, "xcore_fb": 1.2, "gnd": 0.0}


class MacroNetlistError(Exception):
    pass


def joined_lines(text):
    """Netlist lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_loop(text, name="krest_idle"):
    """Copy of the macro's subcircuit with the loop opened at vout.

    Every terminal of a pfet_g5v0d10v5 on vout moves to the new port pass_drain:
    the pass device's drain and the sense drain holders' references, which read
    the level that they hold from the pass drain. The divider, Cc, the guard, the
    wiring capacitance and the load stay on vout. The subcircuit becomes
    NAME_open with ports vin vout pass_drain vref gnd.
    """
    lines = joined_lines(text)
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise MacroNetlistError(f"expected one .subckt {name}, found {len(starts)}")
    start = starts[0]
    if lines[start].split()[2:] != PORTS:
        raise MacroNetlistError(f".subckt {name} has ports {' '.join(lines[start].split()[2:])}, expected {' '.join(PORTS)}")
    ends = [k for k in range(start + 1, len(lines)) if lines[k].split()[:1] == [".ends"]]
    if not ends:
        raise MacroNetlistError(f".subckt {name} has no .ends")
    end = ends[0]

    output = lines[:start] + [f".subckt {name}_open {' '.join(OPEN_PORTS)}"]
    moved = []
    for line in lines[start + 1:end]:
        fields = line.split()
        if fields and fields[0][0] in "xX" and PMOS in fields[1:6]:
            model = fields.index(PMOS, 1)
            if model != 5:
                raise MacroNetlistError(f"{fields[0]}: expected four terminals before {PMOS}")
            if "vout" in fields[1:5]:
                terminals = ["pass_drain" if net == "vout" else net for net in fields[1:5]]
                moved.append((fields[0], fields[1:5]))
                line = " ".join([fields[0]] + terminals + fields[5:])
        output.append(line)
    output += [f".ends {name}_open"] + lines[end + 1:]

    # the pass device is the one pfet with its gate on the net gate and a terminal on vout
    passes = [device for device, nets in moved if nets[1] == "gate"]
    if len(passes) != 1:
        raise MacroNetlistError(f"expected one pass device on gate and vout, found {len(passes)}")
    return "\n".join(output) + "\n", [device for device, _ in moved]


def divider_guesses(text, name="krest_idle_open"):
    """Nodesets for the inner nets of the macro's res_xhigh_po divider.

    The macro's extraction names no net between the divider's units, and
    res_xhigh_po has false operating points that an unguessed inner net can
    fall into. Every net joined to vout through res_xhigh_po units alone gets
    the level that the units' lengths divide it to, with vout, fb and gnd held.
    """
    lines = joined_lines(text)
    inside, units = False, []
    for line in lines:
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            break
        elif inside and fields and fields[0][0] in "xX" and any(field.startswith(RESISTOR) for field in fields[1:5]):
            model = next(k for k, field in enumerate(fields) if field.startswith(RESISTOR))
            lengths = [field for field in fields[model + 1:] if field.startswith("l=")]
            if model != 4 or len(lengths) != 1:
                raise MacroNetlistError(f"{fields[0]}: expected three terminals and a length before and after {fields[model]}")
            units.append((fields[1], fields[2], float(lengths[0][2:])))
    if not inside:
        raise MacroNetlistError(f"no .subckt {name}")

    # nets reached from vout and fb through the units, stopping at the held nets
    neighbours = {}
    for first, second, length in units:
        if first != second:
            neighbours.setdefault(first, []).append((second, 1.0 / length))
            neighbours.setdefault(second, []).append((first, 1.0 / length))
    free, stack = set(), ["vout", "xcore_fb"]
    while stack:
        for other, _ in neighbours.get(stack.pop(), []):
            if other not in HELD and other not in free:
                free.add(other)
                stack.append(other)
    if not free:
        raise MacroNetlistError("no divider net found beside vout and fb")

    # levels by the units' conductances, relaxed a fixed number of sweeps
    voltage = dict(HELD)
    voltage.update({net: 0.0 for net in free})
    for _ in range(2000):
        for net in sorted(free):
            total = sum(conductance for _, conductance in neighbours[net])
            voltage[net] = sum(voltage[other] * conductance for other, conductance in neighbours[net]) / total
    return {net: round(voltage[net], 4) for net in sorted(free)}


def render(fields):
    """Deck text with its @name@ fields filled."""
    with open(DECK) as handle:
        text = handle.read()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@\w+@", text)
    if left:
        raise MacroNetlistError(f"deck fields left unfilled: {' '.join(sorted(set(left)))}")
    return text


def main():
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
    if missing:
        raise MacroNetlistError("missing environment: " + " ".join(missing))
    folder = os.environ["SIGNOFF_DIR"]

    # open the loop in the netlist that signoff hands over
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        opened, moved = open_loop(handle.read())
    netlist = os.path.join(folder, "krest_idle_open.spice")
    with open(netlist, "w") as handle:
        handle.write(opened)
    print(f"macro_stability: moved to pass_drain: {' '.join(moved)}", flush=True)

    # guesses for the divider's unnamed inner nets
    guesses = divider_guesses(opened)
    print("macro_stability: divider guesses " + " ".join(f"{net}={level}" for net, level in guesses.items()), flush=True)
    nodesets = "\n".join(f".nodeset v(xdut.{net})={level}" for net, level in guesses.items())

    # loop analyses
    deck = os.path.join(folder, "macro_stability.sp")
    with open(deck, "w") as handle:
        handle.write(render({"header": os.path.abspath(os.environ["SIGNOFF_HEADER"]), "netlist": netlist,
                             "divider": nodesets}))
    print("macro_stability: simulating", flush=True)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "macro_stability.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise MacroNetlistError(f"ngspice exited with {result.returncode}, see macro_stability.log")
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            raise MacroNetlistError(f"ngspice: {line.strip()}")
        if re.match(r"\s*op_\w+\s*=", line):
            print(line.strip())

    # least margin over every unity crossing
    return phase_margin.main(["pm_deg=loop_vout.dat"])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MacroNetlistError, phase_margin.LoopDataError, OSError) as error:
        print(f"macro_stability: {error}", file=sys.stderr)
        sys.exit(1)
