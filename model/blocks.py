"""Block simulations for the model"""

import os

from model import spice

LOADS = [0.0, 1e-6, 1e-3, 1e-2, 5e-2]
LEVEL_STEP = 0.01
DRIVE_SPAN = 2.8
DRIVE_TOP = 0.2
DRIVE_STEP = 4e-3
VALID_FEEDBACK = 0.1
TRANSIENT_LOAD = 1e-2


def supplies(vdd):
    """Line points of the regulation bench: 3.0 V, the corner's supply and 5.0 V"""
    return sorted({3.0, round(vdd, 6), 5.0})


def divider(env):
    """Divider ratio and its current at 1.8 V"""
    text = spice.render("divider.sp", {"header": env["header"], "netlist": env["netlist"]})
    log = spice.run("divider", text, env["folder"])
    values = spice.printed(log, ["divider_ratio", "divider_current_ua"])
    return values["divider_ratio"], values["divider_current_ua"] * 1e-6


def drive(env, vins):
    """Pass and sense currents against amp_out at each supply, with vout held at 1.8 V"""
    lines = []
    for index, vin in enumerate(vins):
        lines += [
            f"alter vsupply dc = {vin}",
            f"dc vdrive {max(0.0, vin - DRIVE_SPAN):.4f} {vin - DRIVE_TOP:.4f} {DRIVE_STEP}",
            f"wrdata drive_{index}.dat i(voutput) i(vsense_amp)",
        ]
    text = spice.render("drive.sp", {"header": env["header"], "netlist": env["netlist"], "sweeps": "\n".join(lines)})
    spice.run("drive", text, env["folder"])
    curves = {}
    for index, vin in enumerate(vins):
        data = spice.table(os.path.join(env["folder"], f"drive_{index}.dat"), 3)
        # the held sources absorb the pass and sense currents, so both read positive
        curves[vin] = {"drive": data[:, 0], "pass": data[:, 1], "sense": data[:, 2]}
    return curves


def amplifier(env, points):
    """Amplifier output and fb around each point's drive level, at its supply and sense current"""
    lines = []
    for index, (vin, sense, level) in enumerate(points):
        lines += [
            f"alter vsupply dc = {vin}",
            f"alter isense dc = {sense:.6e}",
            f"dc vlevel {level - LEVEL_STEP:.6f} {level + LEVEL_STEP:.6f} {LEVEL_STEP}",
            f"wrdata amplifier_{index}.dat v(amp_out) v(fb)",
        ]
    text = spice.render("amplifier.sp", {"header": env["header"], "netlist": env["netlist"], "sweeps": "\n".join(lines)})
    spice.run("amplifier", text, env["folder"])
    curves = []
    for index in range(len(points)):
        data = spice.table(os.path.join(env["folder"], f"amplifier_{index}.dat"), 3)
        curves.append({"output": data[:, 1], "error": data[:, 2] - 1.2})
    return curves


def whole(env, vin):
    """Output of the whole regulator at each load, from operating points"""
    lines = []
    # From 10 mA up the operating point comes from a transient from the full
    # supply, because gmin stepping there overflows res_xhigh_po; below, the
    # nodesets and the ordinary op serve. The loads rise, so optran is set once.
    first_transient = next(index for index, load in enumerate(LOADS) if load >= TRANSIENT_LOAD)
    for index, load in enumerate(LOADS):
        if index == first_transient:
            lines.append("optran 0 0 0 1u 2m 0")
        lines += [
            f"alter iload dc = {load:.6e}",
            "op",
            f"if abs(v(xdut.xcore.fb) - 1.2) > {VALID_FEEDBACK}",
            f"  echo \"operating point: false state at {load:.3g} A, retrying with source stepping\"",
            "  option noopiter gminsteps=0",
            "  op",
            "  option noopiter=0",
            "end",
            f"if abs(v(xdut.xcore.fb) - 1.2) > {VALID_FEEDBACK}",
            f"  echo \"operating point: no valid state at {load:.3g} A\"",
            "  quit 1",
            "end",
            f"let vout_{index} = v(vout)",
            f"let fb_{index} = v(xdut.xcore.fb)",
            f"let gate_{index} = v(xdut.gate)",
            f"let supply_ua_{index} = -i(vsupply) * 1e6",
            f"print vout_{index} fb_{index} gate_{index} supply_ua_{index}",
        ]
    fields = {"header": env["header"], "netlist": env["netlist"], "root": spice.ROOT, "vin": vin, "points": "\n".join(lines)}
    name = f"whole_{vin:.2f}".replace(".", "v")
    log = spice.run(name, spice.render("whole.sp", fields), env["folder"])
    names = [f"vout_{index}" for index in range(len(LOADS))]
    values = spice.printed(log, names)
    return {load: values[f"vout_{index}"] for index, load in enumerate(LOADS)}
