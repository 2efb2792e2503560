import os

from necova.spice import run_ngspice


def device_deck(kit, role, process, temperature, width_um, length_um, tie, control, vgs=0.2, vds=0.2, vbs=0.0):
    """One device biased by ideal sources: gate at vgs, drain at vds, body on the gate, at the source or
    vbs from it (tie "bias"). Voltages are magnitudes in the device's conducting sense. The drain current
    flows through vprobe and the body current through vbody."""
    kind = kit.device(role)
    if kind.polarity == "p":
        sources = [f"vs s 0 {vgs}", "vg g 0 0", f"vd s d {vds}", f"vbb s bb {vbs}"]
    else:
        sources = ["vs s 0 0", f"vg g 0 {vgs}", f"vd d 0 {vds}", f"vbb bb 0 {vbs}"]
    body = {"gate": "g", "source": "s", "bias": "bb"}[tie]
    return "\n".join([
        f"one {kind.model} at {process}, {temperature} C",
        f'.lib "{os.environ["PDK_ROOT"]}/{kit.simulation.library}" {kit.simulation.section(process)}',
        f".temp {temperature}",
        *sources,
        "vprobe d dd 0",
        f"vbody {body} b 0",
        f"xm dd g s b {kind.model} {kit.instance_parameters(width_um, length_um)}",
        ".control", *control, ".endc", ".end", ""])


def printed(text, name):
    for line in text.splitlines():
        if line.strip().lower().startswith(name.lower()) and "=" in line:
            return float(line.split("=")[1].split()[0])
    raise AssertionError(f"ngspice printed no {name}")


def operating_point(kit, role, folder, **bias):
    """Drain current in the conducting sense and the model's gate-only g_m."""
    probe = kit.simulation.probe.format(instance="xm", model=kit.device(role).model, name="gm")
    text = run_ngspice(kit, device_deck(kit, role, control=["op", "print i(vprobe)", f"print {probe}"], **bias),
                       folder)
    sign = -1 if kit.device(role).polarity == "p" else 1
    return sign * printed(text, "i(vprobe)"), printed(text, probe)
