"""Model bench: block runs at the corner feed the model, which is set against the amplifier's own .noise."""

import math
import os
import re
import sys

from kerbuf import model, netlist, noise_groups, stages, trim, trim_bench

ROOT = trim_bench.ROOT
TOP = os.path.join(ROOT, "cells", "kerbuf.spice")
CODE = 8
SOURCE_RESISTANCE = 1e3
FREQUENCY = 100e3
FIGURE = re.compile(r"^figure (\S+) (\S+)$")
OUTPUT_SETTLED = 0.1          # V, largest distance of the output from mid-supply in the output stage run

INPUT_GROUPS = ("input_pairs", "input_refill", "input_tails_switch_mirror")
OUTPUT_GROUPS = ("summing_sources", "cascodes_class_ab_output", "load")
FOLDING = ("dn_p", "dn_n", "dp_p", "dp_n")
FOLD_SIGN = {"dn_p": -1, "dn_n": 1, "dp_p": -1, "dp_n": 1}    # signal current adds in this sum

# devices whose current reaches a folding node; True where a source resistor to the rail may sit
OFFSET_INPUT = {"mpp": False, "mpn": False, "mnp": False, "mnn": False, "mpfp": True, "mpfn": True}
OFFSET_OUTPUT = {"mpl": True, "mpr": True, "mnl": True, "mnr": True}
RAILS = {"sg13_hv_pmos": "vdd", "sg13_hv_nmos": "vss"}


class ModelBenchError(RuntimeError):
    pass


def read_figures(output, names):
    """The 'figure NAME VALUE' lines of a run; every name in names must be there, finite."""
    found = {}
    for line in output.splitlines():
        if not line.startswith("figure"):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise ModelBenchError(f"unparsed line from ngspice: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise ModelBenchError(f"unparsed line from ngspice: {line!r}") from error
        if not math.isfinite(value):
            raise ModelBenchError(f"{match.group(1)} is {value}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelBenchError(f"the run printed no {', '.join(missing)}")
    return found


def echo(name, expression):
    return [f"let value = {expression}", f'echo "figure {name} $&value"']


def corner_of(header):
    """Temperature and supply of the corner, from the header that signoff writes."""
    temp = re.search(r"^\.temp\s+(\S+)", header, re.MULTILINE)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.MULTILINE)
    if not temp or not vdd:
        raise ModelBenchError("the header gives no .temp or no .param vdd")
    return float(temp.group(1)), float(vdd.group(1))


def kit_mismatch(header):
    """Mismatch coefficients of both sg13_hv devices, from the kit file beside the corner's MOS library."""
    library = re.search(r"^\.lib\s+(\S*cornerMOShv\.lib)\s", header, re.MULTILINE)
    if not library:
        raise ModelBenchError("the header has no cornerMOShv.lib line")
    path = os.path.join(os.path.dirname(library.group(1)), "sg13g2_moshv_mismatch.lib")
    with open(path) as handle:
        text = handle.read()
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE))
    coefficients = {}
    for kind in ("nmos", "pmos"):
        try:
            vt, beta, width, length = (float(params[f"sg13g2_hv_{kind}_{key}_mm"])
                                       for key in ("delvto", "factuo", "dw", "dl"))
        except (KeyError, ValueError) as error:
            raise ModelBenchError(f"{path} lacks a mismatch parameter of the {kind}") from error
        coefficients[f"sg13_hv_{kind}"] = model.Mismatch(vt=vt, beta=beta, width=width, length=length)
    return coefficients


def kit_devices(text, cell, names, schematic=None, top=None):
    """The devices of each schematic name (without the x), found by their connections in the cell's own subcircuit."""
    view = stages.view(text, cell, schematic, top)
    if view.flat:
        raise ModelBenchError(f"the stage runs need {cell} as its own subcircuit, the netlist holds kerbuf flat")
    found = view.named([f"x{name}" for name in names])
    return {name: found[f"x{name}"] for name in names}


def source_nets(devices, degenerated):
    """Source nodes of the devices that may have a source resistor (a source on the rail has none)."""
    nets = {}
    for name, found in devices.items():
        if degenerated[name] and found.source != RAILS[found.model]:
            nets[name] = found.source
    return nets


def monitor_fingers(text):
    """The monitor's finger devices: gate on gm_gate, channel from gm_drain to vss."""
    _, body = netlist.subckt_body(text, trim_bench.CELL)
    found = [device for device in netlist.devices(body, "sg13_hv_nmos")
             if device.gate == "gm_gate" and {device.drain, device.source} == {"gm_drain", "vss"}]
    if not found:
        raise ModelBenchError("no monitor device from gm_drain to vss with its gate on gm_gate")
    return found


def device_lines(devices, degenerated):
    """Control lines printing gm and current of each device summed over its fingers, and its source voltage."""
    lines = []
    for name, found in devices.items():
        lines += echo(f"gm_{name}", stages.gm_sum("", found))
        lines += echo(f"id_{name}", stages.current_sum("", found))
    for name, node in source_nets(devices, degenerated).items():
        lines += echo(f"source_{name}", f"v({node})")
    return lines


# BIAS GENERATOR

def bias_deck(header, cells, ports, m1_probe, vdd):
    """trim_bench's deck with the bias line currents at the corner and a centre monitor point first."""
    first = ["* bias line currents at the corner, code 8, monitor pins on vss",
             f"alter vsupply dc={vdd}", "alter edrain gain=0", "alter egate gain=0", "alter vgate dc=0"]
    first += trim_bench.set_code(CODE)
    first.append("op")
    for port in ports:
        kind = "pmos" if port.startswith("isnk_") else "nmos" if port.startswith("isrc_") else None
        if kind:
            first += echo(f"line_{port}", f"abs(@n.xload_{port}.nsg13_hv_{kind}[ids])")
    first += ["* monitor centre point at the tester's conditions, for the gm curvature",
              f"option temp={trim_bench.TESTER_TEMP}", f"alter vsupply dc={trim_bench.TESTER_VDD}",
              "alter edrain gain=1", "alter egate gain=1"]
    for label, offset in (("low", -trim_bench.TESTER_STEP), ("centre", 0.0), ("high", trim_bench.TESTER_STEP)):
        first += [f"alter vgate dc={offset}", "op"] + echo(f"monitor_{label}", "i(vdrain)")
    return trim_bench.deck(header, cells, ports, m1_probe, first)


def bias_run(folder, header, cells_text, cells, vdd):
    ports, _ = netlist.subckt_body(cells_text, trim_bench.CELL)
    with open(trim_bench.SCHEMATIC) as handle:
        schematic = handle.read()
    m1 = netlist.check_reference(cells_text, schematic, trim_bench.CELL)
    output = trim_bench.run_ngspice(folder, bias_deck(header, cells, ports, netlist.gm_sum("xbias", m1), vdd),
                                    "model_bias")
    lines = [f"line_{port}" for port in ports if port.startswith(("isnk_", "isrc_"))]
    figures = read_figures(output, lines + ["monitor_low", "monitor_centre", "monitor_high"])
    tester, m1_gm = trim_bench.parse(output)
    return figures, tester, m1_gm, m1


def curvature(figures):
    """(dgm/dVgs)/gm of the monitor at code 8, from three gate points."""
    step = trim_bench.TESTER_STEP
    low, centre, high = (figures[f"monitor_{label}"] for label in ("low", "centre", "high"))
    gm = (high - low) / (2 * step)
    if gm <= 0:
        raise ModelBenchError("the monitor's centre points give no gm")
    return (high - 2 * centre + low) / step ** 2 / gm


# INPUT STAGE

def input_deck(header, cells, lines, folding, devices):
    nets = "vdd vss inp inn isnk_in isrc_in dn_p dn_n dp_p dp_n"
    text = [
        "* model bench: input stage",
        f".include {header}",
        f".include {cells}",
        f"xinput {nets} input_stage",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"iisnk_in isnk_in 0 {lines['line_isnk_in']:.9g}",
        f"iisrc_in vdd isrc_in {lines['line_isrc_in']:.9g}",
        "vcommon common 0 {vdd/2}",
        "vinput inp common dc 0 ac 1",
        "vinverting inn common 0",
    ]
    text += [f"v{node} {node} 0 {folding[node]:.9g}" for node in FOLDING]
    coefficients = " ".join(str(FOLD_SIGN[node]) for node in FOLDING)
    text += [f"hfold fold 0 poly(4) {' '.join('v' + node for node in FOLDING)} 0 {coefficients}",
             ".options method=gear reltol=1e-4 rshunt=1e12", ".control", "set num_threads=1", "op"]
    for node in FOLDING:
        text += echo(f"current_{node}", f"i(v{node})")
    text += device_lines(devices, OFFSET_INPUT)
    text += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"] + echo("gm_input", "real(v(fold))")
    for node in FOLDING:
        text += echo(f"transconductance_{node}", f"real(i(v{node}))")
    text += [f"noise v(fold) vinput lin 1 {FREQUENCY:g} {FREQUENCY:g} 1", "print all > input_noise.txt",
             ".endc", ".end"]
    return "\n".join(text) + "\n"


def input_run(folder, header, cells, lines, folding, devices):
    names = ([f"current_{node}" for node in FOLDING] + [f"transconductance_{node}" for node in FOLDING]
             + ["gm_input"] + [f"source_{name}" for name in source_nets(devices, OFFSET_INPUT)]
             + [f"{q}_{name}" for name in devices for q in ("gm", "id")])
    output = trim_bench.run_ngspice(folder, input_deck(header, cells, lines, folding, devices), "model_input")
    figures = read_figures(output, names)
    if figures["gm_input"] <= 0:
        raise ModelBenchError(f"the input stage's transconductance is {figures['gm_input']:.4g} A/V")
    return figures


# OUTPUT STAGE

def output_deck(header, cells, lines, stage, devices):
    ports = "vdd vss dn_p dn_n dp_p dp_n out isnk_sum isrc_sum isnk_casc isrc_casc isnk_ab isrc_ab"
    text = ["* model bench: output stage", f".include {header}", f".include {cells}",
            f"xoutput {ports} output_stage", "vsupply vdd 0 {vdd}", "vground vss 0 0"]
    for line in ("isnk_sum", "isnk_casc", "isnk_ab"):
        text.append(f"i{line} {line} 0 {lines['line_' + line]:.9g}")
    for line in ("isrc_sum", "isrc_casc", "isrc_ab"):
        text.append(f"i{line} vdd {line} {lines['line_' + line]:.9g}")
    text += ["* input stage stand-in: its currents and transconductances from the input stage run",
             "vcommon common 0 {vdd/2}", "vinput inp common dc 0 ac 1"]
    for node in FOLDING:
        text.append(f"b{node} 0 {node} i={stage['current_' + node]:.9g}"
                    f"+({stage['transconductance_' + node]:.9g})*v(inp,inn)")
    text += ["* loop closed at dc only, through the inductor",
             "efeedback tap common out common 1", "lbreak tap inn 1e6", "cbreak inn 0 10",
             "rload out mid 2k", "vmid mid 0 {vdd/2}", "cload out 0 50p",
             ".options method=gear reltol=1e-4 rshunt=1e12", ".control", "set num_threads=1", "op"]
    text += echo("out_offset", "v(out) - v(common)")
    for node in FOLDING:
        text += echo(f"v_{node}", f"v({node})")
    text += device_lines(devices, OFFSET_OUTPUT)
    text += [f"noise v(out) vinput lin 1 {FREQUENCY:g} {FREQUENCY:g} 1", "print all > output_noise.txt",
             ".endc", ".end"]
    return "\n".join(text) + "\n"


def output_run(folder, header, cells, lines, stage, devices):
    names = (["out_offset"] + [f"v_{node}" for node in FOLDING]
             + [f"source_{name}" for name in source_nets(devices, OFFSET_OUTPUT)]
             + [f"{q}_{name}" for name in devices for q in ("gm", "id")])
    output = trim_bench.run_ngspice(folder, output_deck(header, cells, lines, stage, devices), "model_output")
    figures = read_figures(output, names)
    if abs(figures["out_offset"]) > OUTPUT_SETTLED:
        raise ModelBenchError(f"the output stage run settled {figures['out_offset']:.3g} V from mid-supply")
    return figures


def group_noise(path, groups, scale):
    """Root-sum-square noise of each group in a block's .noise contributions, times scale.

    groups are (label, pattern) pairs as kerbuf.noise_groups.groups gives them.
    """
    with open(path) as handle:
        elements, inoise, onoise = noise_groups.parse(handle.read())
    factor = scale(inoise, onoise)
    return {label: value * factor for label, value in noise_groups.rss(elements, onoise, groups).items()}


# AMPLIFIER

def amplifier_deck(header, cells):
    bits = trim_bench.bits(CODE)
    text = ["* model bench: kerbuf input noise at mid-supply", f".include {header}", f".include {cells}",
            f".include {TOP}", "vsupply vdd 0 {vdd}", "vground vss 0 0"]
    text += [f"etrim{bit} trim{bit} 0 vdd 0 {level}" for bit, level in zip((3, 2, 1, 0), bits)]
    text += ["vgm_gate gm_gate 0 0", "vgm_drain gm_drain 0 0",
             "vsource source 0 dc {vdd/2} ac 1", f"rsource source inp {SOURCE_RESISTANCE:g}",
             "xdut vdd vss inp out out trim3 trim2 trim1 trim0 vbn gm_gate gm_drain kerbuf",
             "cload out 0 50p", "rload out mid 2k", "vmid mid 0 {vdd/2}",
             ".options method=gear reltol=1e-4 rshunt=1e12", ".control", "set num_threads=1",
             "noise v(out) vsource dec 10 10 1Meg", "setplot previous",
             "wrdata noise_spectrum.txt inoise_spectrum",
             "* point 40 of the decade sweep from 10 Hz is 100 kHz",
             "let point = 40"]
    text += echo("frequency", "frequency[point]")
    text += echo("vn_transistors", "inoise_spectrum[point]")
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


def amplifier_run(folder, header, cells):
    output = trim_bench.run_ngspice(folder, amplifier_deck(header, cells), "model_amplifier")
    figures = read_figures(output, ["frequency", "vn_transistors"])
    if abs(figures["frequency"] / FREQUENCY - 1) > 1e-6:
        raise ModelBenchError(f"point 40 of the noise sweep is {figures['frequency']:.6g} Hz, not 100 kHz")
    return figures["vn_transistors"]


# MODEL INPUTS

def offset_devices(runs, devices, mismatch, vdd):
    """Model devices for the offset, each with its source resistor measured as voltage over current.

    runs maps each device name to the figures of the block run that holds it.
    """
    found = []
    for name, device in devices.items():
        figures = runs[name]
        resistance = 0.0
        if f"source_{name}" in figures:
            rail = vdd if RAILS[device.model] == "vdd" else 0.0
            resistance = abs(figures[f"source_{name}"] - rail) / figures[f"id_{name}"]
        found.append(model.Device(name, figures[f"gm_{name}"], figures[f"id_{name}"], device.width, device.length,
                                  resistance, mismatch[device.model]))
    return found


def reference_devices(cells_text, m1, mismatch):
    """M1 and the monitor as one device each, with the widths of their fingers summed."""
    result = []
    for label, fingers in (("m1", m1), ("monitor", monitor_fingers(cells_text))):
        width, length = netlist.size(fingers)
        result.append(model.Device(label, 1.0, 1.0, width, length, 0.0, mismatch["sg13_hv_nmos"]))
    return result


def trim_inputs(tester, m1_gm):
    points = {}
    for code, gate_v, drain_a in tester:
        points.setdefault(code, []).append((gate_v, drain_a))
    monitor = trim.gm_per_code(points)
    at_tester = (float(trim_bench.TESTER_TEMP), float(trim_bench.TESTER_VDD))
    reference = [m1_gm[(code, *at_tester)] for code in trim.CODES]
    spread = {code: [m1_gm[(code, float(temp), float(vdd))] / reference[code]
                     for temp in trim_bench.SPREAD_TEMP for vdd in trim_bench.SPREAD_VDD]
              for code in trim.CODES}
    return [monitor[code] for code in trim.CODES], reference, spread


def write_curve(folder, monitor, reference):
    with open(os.path.join(folder, "trim_curve.csv"), "w") as handle:
        handle.write("code,monitor_gm,m1_gm\n")
        for code in trim.CODES:
            handle.write(f"{code},{monitor[code]:.9g},{reference[code]:.9g}\n")


def main():
    try:
        folder, header, cells = trim_bench.signoff_paths()
    except KeyError as error:
        print(f"model bench: {error.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        with open(header) as handle:
            header_text = handle.read()
        with open(cells) as handle:
            cells_text = handle.read()
        temp_c, vdd = corner_of(header_text)
        mismatch = kit_mismatch(header_text)
        stage_devices = kit_devices(cells_text, "input_stage", OFFSET_INPUT)
        summing_devices = kit_devices(cells_text, "output_stage", OFFSET_OUTPUT)
        labels = stages.noise_labels(cells_text)

        # the stage runs are repeated once with the folding node voltages of the output stage
        bias, tester, m1_gm, m1 = bias_run(folder, header, cells_text, cells, vdd)
        folding = {"dn_p": vdd - 0.4, "dn_n": vdd - 0.4, "dp_p": 0.4, "dp_n": 0.4}
        stage = input_run(folder, header, cells, bias, folding, stage_devices)
        output = output_run(folder, header, cells, bias, stage, summing_devices)
        stage = input_run(folder, header, cells, bias, {node: output[f"v_{node}"] for node in FOLDING},
                          stage_devices)
        output = output_run(folder, header, cells, bias, stage, summing_devices)

        gm_input = stage["gm_input"]
        current_noise = group_noise(os.path.join(folder, "input_noise.txt"),
                                    noise_groups.groups(labels, "", INPUT_GROUPS), lambda inoise, onoise: 1.0)
        current_noise.update(group_noise(os.path.join(folder, "output_noise.txt"),
                                         noise_groups.groups(labels, "", OUTPUT_GROUPS),
                                         lambda inoise, onoise: inoise / onoise * gm_input))
        noise = model.input_noise(gm_input, current_noise, SOURCE_RESISTANCE, temp_c)
        transistors = amplifier_run(folder, header, cells)

        runs = {**{name: stage for name in stage_devices}, **{name: output for name in summing_devices}}
        offset = model.offset_sigma(gm_input, offset_devices(runs, {**stage_devices, **summing_devices}, mismatch,
                                                            vdd))
        monitor, reference, spread = trim_inputs(tester, m1_gm)
        write_curve(folder, monitor, reference)
        sigma = model.gm_sigma(*reference_devices(cells_text, m1, mismatch), curvature(bias))
        trimmed = model.trim(monitor, reference, spread, sigma, trim.TARGET_GM)
    except (OSError, netlist.NetlistError, trim_bench.BenchError, trim.TrimFileError,
            noise_groups.NoiseGroupError, model.ModelError, ModelBenchError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print(f"gm_input_us = {gm_input * 1e6:.4f}")
    for term, value in noise.terms.items():
        print(f"model_{term}_nv = {value * 1e9:.4f}")
    print(f"vn_100k_nv_model = {noise.total * 1e9:.4f}")
    print(f"vn_100k_nv_transistors = {transistors * 1e9:.4f}")
    print(f"noise_error_db = {model.error_db(noise.total, transistors):.4f}")
    print(f"vos_sigma_mv_model = {offset * 1e3:.4f}")
    print(f"monitor_mismatch_pct = {sigma * 100:.4f}")
    print(f"trim_step_pct = {trimmed.step * 100:.4f}")
    print(f"trim_error_worst_pct = {max(abs(trimmed.errors)) * 100:.4f}")
    print(f"trim_yield_pct = {trimmed.yield_trimmed * 100:.3f}")
    print(f"trim_spread_yield_pct = {trimmed.yield_spread * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
