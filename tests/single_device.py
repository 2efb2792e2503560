import os

from necova.spice import run_ngspice


def device_lines(kit, role, width_um, length_um, tie, vgs=0.2, vds=0.2, vbs=0.0, name=""):
    """Sources, probes and instance of one device, with name added to each of its own elements and nodes."""
    kind = kit.device(role)
    source, gate, drain, bias, probe, body = (f"{node}{name}" for node in ("s", "g", "d", "bb", "dd", "b"))
    if kind.polarity == "p":
        sources = [f"vs{name} {source} 0 {vgs}", f"vg{name} {gate} 0 0", f"vd{name} {source} {drain} {vds}",
                   f"vbb{name} {source} {bias} {vbs}"]
    else:
        sources = [f"vs{name} {source} 0 0", f"vg{name} {gate} 0 {vgs}", f"vd{name} {drain} 0 {vds}",
                   f"vbb{name} {bias} 0 {vbs}"]
    tied = {"gate": gate, "source": source, "bias": bias}[tie]
    return [*sources,
            f"vprobe{name} {drain} {probe} 0",
            f"vbody{name} {tied} {body} 0",
            f"xm{name} {probe} {gate} {source} {body} {kind.model} {kit.instance_parameters(width_um, length_um)}"]


def device_deck(kit, role, process, temperature, width_um, length_um, tie, control, vgs=0.2, vds=0.2, vbs=0.0):
    """One device biased by ideal sources: gate at vgs, drain at vds, body on the gate, at the source or
    vbs from it (tie "bias"). Voltages are magnitudes in the device's conducting sense. The drain current
    flows through vprobe and the body current through vbody."""
    return "\n".join([
        f"one {kit.device(role).model} at {process}, {temperature} C",
        f'.lib "{os.environ["PDK_ROOT"]}/{kit.simulation.library}" {kit.simulation.section(process)}',
        f".temp {temperature}",
        *device_lines(kit, role, width_um, length_um, tie, vgs, vds, vbs),
        ".control", *control, ".endc", ".end", ""])


def devices_deck(kit, process, temperature, devices, control):
    """Several devices as in device_deck, each with sources of its own, so the models load once for all of
    them. devices maps a name to the keywords of device_lines; a device's elements end in _NAME."""
    lines = [f"{len(devices)} devices of {kit.name} at {process}, {temperature} C",
             f'.lib "{os.environ["PDK_ROOT"]}/{kit.simulation.library}" {kit.simulation.section(process)}',
             f".temp {temperature}", ".options num_threads=1"]
    for name, bias in devices.items():
        lines += device_lines(kit, name=f"_{name}", **bias)
    return "\n".join([*lines, ".control", *control, ".endc", ".end", ""])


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


def operating_points(kit, folder, process, temperature, devices):
    """Drain current in the conducting sense of every device, by name, from one ngspice operating point."""
    names = list(devices)
    numbered = {str(index): devices[name] for index, name in enumerate(names)}
    text = run_ngspice(kit, devices_deck(kit, process, temperature, numbered,
                                         ["op", *[f"print i(vprobe_{index})" for index in range(len(names))]]),
                       folder)
    found = {}
    for index, name in enumerate(names):
        sign = -1 if kit.device(devices[name]["role"]).polarity == "p" else 1
        found[name] = sign * printed(text, f"i(vprobe_{index})")
    return found
