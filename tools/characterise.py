#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["cells/inibit_inlatch.spice", "cells/inibit_latchen.spice"]

# The corners of the kit Liberty files that the flow reads, by the same name
CORNERS = {
    "ss_n40C_1v28": ("ss", 1.28, -40.0),
    "ff_n40C_1v95": ("ff", 1.95, -40.0),
}

SLEWS = [0.05, 0.3, 1.0]          # ns, 20 to 80%
Q_LOADS = [0.002, 0.01, 0.04]     # pF on Q
GATE_LOADS = [0.01, 0.03, 0.08]   # pF on each of G and GB
DATA_SLEW = 0.2                   # ns, data and clock edges of the setup and hold sweep
SWEEP_START = -0.6                # ns from CLK rise, first data edge of the sweep
SWEEP_STEP = 0.05
SWEEP_POINTS = 24                 # two latch enables with twelve latches each
CLOSE_AT = 8.0                    # ns, CLK rise of the sweep
SAMPLE_AT = 15.5                  # ns, Q sampled long after the latches closed
INLATCH_SITES = 12
LATCHEN_SITES = 16
SITE_WIDTH = 0.46
ROW_HEIGHT = 2.72


class CharacteriseError(Exception):
    pass


# STIMULUS
# Data and clock come from ramps of the tables' own transition, as Liberty defines its index.
# G and GB come from a real latch enable loaded with twelve latches.

def edge(t50, slew, low, high, rising):
    """PWL points of one ramp whose 50% crossing is at t50 (ns) with a 20 to 80% slew."""
    half = slew / 0.6 / 2
    first, last = (low, high) if rising else (high, low)
    return [(t50 - half, first), (t50 + half, last)]


def source(name, node, start, edges):
    """A PWL source; edges is a list of (t50, slew, rising)."""
    points = [(0.0, "0" if start == 0 else "{vdd}")]
    for t50, slew, rising in edges:
        for time, level in edge(t50, slew, 0, 1, rising):
            points.append((time, "{vdd}" if level else "0"))
    text = " ".join(f"{time:.4f}n {value}" for time, value in points)
    return f"v{name} {node} 0 pwl({text})"


# DECK

def deck(process, vdd, temp, pdk_root):
    lines = [f"inibit hand cells characterised at {process}, {vdd} V, {temp} C",
             f".lib \"{pdk_root}/sky130A/libs.tech/ngspice/sky130.lib.spice\" {process}"]
    lines += [f".include \"{ROOT / cell}\"" for cell in CELLS]
    lines += [f".param vdd={vdd}", f".temp {temp}", "vvdd vdd 0 {vdd}", ""]
    measures = []

    def latch_group(tag, clk_edges, latches):
        """One latch enable with twelve latches; latches is a list of (name, d_start, d_edges, load)."""
        lines.append(f"* GROUP {tag}")
        lines.append(source(f"clk_{tag}", f"clk_{tag}", 0, clk_edges))
        lines.append(f"xen_{tag} clk_{tag} 0 0 g_{tag} gb_{tag} vdd 0 inibit_latchen")
        latches = list(latches) + [(f"{tag}_spare{i}", 0, [], 0.0) for i in range(12 - len(latches))]
        for name, d_start, d_edges, load in latches:
            lines.append(source(f"d_{name}", f"d_{name}", d_start, d_edges))
            lines.append(f"xl_{name} d_{name} g_{tag} gb_{tag} q_{name} vdd 0 inibit_inlatch")
            if load:
                lines.append(f"cl_{name} q_{name} 0 {load}p")
        lines.append("")

    def delay(name, trigger, trigger_edge, target, target_edge):
        measures.append(f".meas tran {name} trig v({trigger}) val={{vdd/2}} {trigger_edge} "
                        f"targ v({target}) val={{vdd/2}} {target_edge}")

    def slew(name, node, rising, count=1):
        if rising:
            measures.append(f".meas tran {name} trig v({node}) val={{0.2*vdd}} rise={count} "
                            f"targ v({node}) val={{0.8*vdd}} rise={count}")
        else:
            measures.append(f".meas tran {name} trig v({node}) val={{0.8*vdd}} fall={count} "
                            f"targ v({node}) val={{0.2*vdd}} fall={count}")

    # D TO Q, LATCH OPEN
    latches = []
    for i, input_slew in enumerate(SLEWS):
        for j, load in enumerate(Q_LOADS):
            name = f"dq{i}{j}"
            latches.append((name, 0, [(2.0, input_slew, True), (7.0, input_slew, False)], load))
            delay(f"dq_rise_{i}_{j}", f"d_{name}", "rise=1", f"q_{name}", "rise=1")
            delay(f"dq_fall_{i}_{j}", f"d_{name}", "fall=1", f"q_{name}", "fall=1")
            slew(f"dq_tr_{i}_{j}", f"q_{name}", True)
            slew(f"dq_tf_{i}_{j}", f"q_{name}", False)
    latch_group("a", [], latches)

    # G TO Q, LATCH OPENING
    latches = []
    for j, load in enumerate(Q_LOADS):
        name = f"gq{j}"
        latches.append((name, 0, [(6.0, DATA_SLEW, True), (18.0, DATA_SLEW, False)], load))
        delay(f"gq_rise_{j}", "g_b", "rise=1", f"q_{name}", "rise=1")
        delay(f"gq_fall_{j}", "g_b", "rise=2", f"q_{name}", "fall=1")
        slew(f"gq_tr_{j}", f"q_{name}", True)
        slew(f"gq_tf_{j}", f"q_{name}", False)
    latch_group("b", [(3.0, DATA_SLEW, True), (10.0, DATA_SLEW, False),
                      (15.0, DATA_SLEW, True), (22.0, DATA_SLEW, False)], latches)

    # SETUP AND HOLD SWEEP
    # Each latch sees its data edge at its own offset from the same CLK rise, so one run
    # finds the last edge that is still taken and the first that is not.
    for rising, polarity in ((True, "r"), (False, "f")):
        for half in range(2):
            tag = f"s{polarity}{half}"
            latches = []
            for k in range(12):
                index = half * 12 + k
                offset = SWEEP_START + SWEEP_STEP * index
                name = f"sw{polarity}{index}"
                latches.append((name, 0 if rising else 1, [(CLOSE_AT + offset, DATA_SLEW, rising)], 0.0))
                measures.append(f".meas tran q_{name} find v(q_{name}) at={SAMPLE_AT}n")
            latch_group(tag, [(CLOSE_AT, DATA_SLEW, True)], latches)
    measures.append(".meas tran g_close when v(g_sr0)={vdd/2} fall=1")

    # LATCH ENABLE ARCS
    lines.append("* LATCH ENABLE ARCS")
    for pin in ("clk", "rdenf", "wrenf"):
        for i, input_slew in enumerate(SLEWS):
            for j, load in enumerate(GATE_LOADS):
                name = f"{pin}{i}{j}"
                lines.append(source(f"in_{name}", f"in_{name}", 0,
                                    [(2.0, input_slew, True), (7.0, input_slew, False)]))
                inputs = {"clk": "0", "rdenf": "0", "wrenf": "0"}
                inputs[pin] = f"in_{name}"
                lines.append(f"xe_{name} {inputs['clk']} {inputs['rdenf']} {inputs['wrenf']} "
                             f"g_{name} gb_{name} vdd 0 inibit_latchen")
                lines.append(f"cg_{name} g_{name} 0 {load}p")
                lines.append(f"cgb_{name} gb_{name} 0 {load}p")
                delay(f"{pin}_g_fall_{i}_{j}", f"in_{name}", "rise=1", f"g_{name}", "fall=1")
                delay(f"{pin}_g_rise_{i}_{j}", f"in_{name}", "fall=1", f"g_{name}", "rise=1")
                delay(f"{pin}_gb_rise_{i}_{j}", f"in_{name}", "rise=1", f"gb_{name}", "rise=1")
                delay(f"{pin}_gb_fall_{i}_{j}", f"in_{name}", "fall=1", f"gb_{name}", "fall=1")
                slew(f"{pin}_g_tf_{i}_{j}", f"g_{name}", False)
                slew(f"{pin}_g_tr_{i}_{j}", f"g_{name}", True)
                slew(f"{pin}_gb_tr_{i}_{j}", f"gb_{name}", True)
                slew(f"{pin}_gb_tf_{i}_{j}", f"gb_{name}", False)
    lines.append("")

    # PIN CAPACITANCE
    # Charge into the pin over a full-swing rise, through a zero-volt source
    lines.append("* PIN CAPACITANCE")
    capacitance = {
        ("inibit_inlatch", "D"): "x{} vdd 0 q_cd vdd 0 inibit_inlatch",
        ("inibit_inlatch", "G"): "0 x{} 0 q_cg vdd 0 inibit_inlatch",
        ("inibit_inlatch", "GB"): "0 0 x{} q_cgb vdd 0 inibit_inlatch",
        ("inibit_latchen", "CLK"): "x{} 0 0 g_cc gb_cc vdd 0 inibit_latchen",
        ("inibit_latchen", "RDENF"): "0 x{} 0 g_cr gb_cr vdd 0 inibit_latchen",
        ("inibit_latchen", "WRENF"): "0 0 x{} g_cw gb_cw vdd 0 inibit_latchen",
    }
    for (cell, pin), pattern in capacitance.items():
        name = f"{cell[7:]}_{pin.lower()}"
        lines.append(source(f"src_{name}", f"src_{name}", 0, [(2.0, DATA_SLEW, True)]))
        lines.append(f"vamp_{name} src_{name} x{name} 0")
        lines.append(f"xc_{name} " + pattern.format(name))
        measures.append(f".meas tran charge_{name} integ i(vamp_{name}) from=1n to=4n")
    lines.append("")

    lines += measures
    lines += ["", ".option method=gear", ".tran 2p 26n 0 10p", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS

NUMBER = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)


def parse(log):
    values = {}
    for line in log.splitlines():
        match = NUMBER.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def need(values, name):
    if name not in values:
        raise CharacteriseError(f"measure {name} is missing from the ngspice log")
    return values[name]


def ns(values, name):
    value = need(values, name) * 1e9
    if not 0 < value < 50:
        raise CharacteriseError(f"measure {name} is {value} ns, outside 0 to 50 ns")
    return value


def table(values, pattern, rows, columns):
    return [[ns(values, pattern.format(i, j)) for j in range(columns)] for i in range(rows)]


def sweep(values, polarity, vdd):
    """Return (setup, hold) in ns for one data edge, against G's falling 50% crossing."""
    close = need(values, "g_close") * 1e9
    taken = []
    for index in range(SWEEP_POINTS):
        level = need(values, f"q_sw{polarity}{index}")
        new = level > vdd / 2 if polarity == "r" else level < vdd / 2
        if min(level, vdd - level) > 0.1 * vdd:
            new = None
        taken.append(new)
    if taken[0] is not True or taken[-1] is not False:
        raise CharacteriseError(f"sweep of {'rising' if polarity == 'r' else 'falling'} data does not "
                                f"span the closing edge ({taken})")
    last_taken = max(i for i, state in enumerate(taken) if state is True)
    first_kept = min(i for i in range(last_taken, SWEEP_POINTS) if taken[i] is False)
    time = [CLOSE_AT + SWEEP_START + SWEEP_STEP * i for i in range(SWEEP_POINTS)]

    # One step on each side, for the pass or fail test's resolution and the delay push-out near it
    setup = close - time[last_taken] + SWEEP_STEP
    hold = time[first_kept] - close + SWEEP_STEP
    return setup, hold


def capacitance_pf(values, cell, pin, vdd):
    charge = abs(need(values, f"charge_{cell[7:]}_{pin.lower()}"))
    value = charge / vdd * 1e12
    if not 1e-4 < value < 0.1:
        raise CharacteriseError(f"{cell} pin {pin}: capacitance {value} pF is not credible")
    return value


# LIBERTY

def row(numbers):
    return "\"" + ", ".join(f"{number:.4f}" for number in numbers) + "\""


def values_2d(rows, indent):
    pad = " " * indent
    body = (", \\\n" + pad + "        ").join(row(numbers) for numbers in rows)
    return f"{pad}values({body});"


def arc_2d(kind, template, rows, indent):
    pad = " " * indent
    return f"{pad}{kind}({template}) {{\n{values_2d(rows, indent + 4)}\n{pad}}}"


def arc_1d(kind, template, numbers, indent):
    pad = " " * indent
    return f"{pad}{kind}({template}) {{\n{pad}    values({row(numbers)});\n{pad}}}"


def liberty(corner, process, vdd, temp, values):
    name = f"inibit_cells_{corner}"
    out = []
    w = out.append
    w(f"/* Generated by tools/characterise.py from ngspice runs of {' and '.join(CELLS)}")
    w(f"   at {process}, {vdd} V, {temp} C. Do not edit. */")
    w(f"library ({name}) {{")
    w("    delay_model : table_lookup;")
    w("    time_unit : \"1ns\";")
    w("    voltage_unit : \"1V\";")
    w("    current_unit : \"1mA\";")
    w("    leakage_power_unit : \"1nW\";")
    w("    pulling_resistance_unit : \"1kohm\";")
    w("    capacitive_load_unit(1, pf);")
    for item in ("input_threshold_pct", "output_threshold_pct"):
        w(f"    {item}_rise : 50;")
        w(f"    {item}_fall : 50;")
    w("    slew_lower_threshold_pct_rise : 20;")
    w("    slew_lower_threshold_pct_fall : 20;")
    w("    slew_upper_threshold_pct_rise : 80;")
    w("    slew_upper_threshold_pct_fall : 80;")
    w("    slew_derate_from_library : 1;")
    w(f"    nom_process : 1;")
    w(f"    nom_voltage : {vdd};")
    w(f"    nom_temperature : {temp};")
    w(f"    operating_conditions ({corner}) {{")
    w(f"        process : 1;")
    w(f"        voltage : {vdd};")
    w(f"        temperature : {temp};")
    w("    }")
    w(f"    default_operating_conditions : {corner};")
    w(f"    voltage_map (VDD, {vdd});")
    w("    voltage_map (VSS, 0);")
    w("    lu_table_template (slew_load_q) {")
    w("        variable_1 : input_net_transition;")
    w("        variable_2 : total_output_net_capacitance;")
    w(f"        index_1 ({row(SLEWS)});")
    w(f"        index_2 ({row(Q_LOADS)});")
    w("    }")
    w("    lu_table_template (load_q) {")
    w("        variable_1 : total_output_net_capacitance;")
    w(f"        index_1 ({row(Q_LOADS)});")
    w("    }")
    w("    lu_table_template (slew_load_gate) {")
    w("        variable_1 : input_net_transition;")
    w("        variable_2 : total_output_net_capacitance;")
    w(f"        index_1 ({row(SLEWS)});")
    w(f"        index_2 ({row(GATE_LOADS)});")
    w("    }")

    def power_pins(indent=8):
        pad = " " * indent
        return [f"{pad}pg_pin (VDD) {{ pg_type : primary_power; voltage_name : VDD; }}",
                f"{pad}pg_pin (VSS) {{ pg_type : primary_ground; voltage_name : VSS; }}"]

    def input_pin(pin, cap, clock=False, extra=()):
        lines = [f"        pin ({pin}) {{", "            direction : input;",
                 "            related_power_pin : VDD;", "            related_ground_pin : VSS;",
                 f"            capacitance : {cap:.5f};"]
        if clock:
            lines.append("            clock : true;")
        lines += list(extra)
        lines.append("        }")
        return lines

    # INPUT LATCH
    inlatch = "inibit_inlatch"
    setup_rise, hold_rise = sweep(values, "r", vdd)
    setup_fall, hold_fall = sweep(values, "f", vdd)
    w(f"    cell ({inlatch}) {{")
    w(f"        area : {INLATCH_SITES * SITE_WIDTH * ROW_HEIGHT:.4f};")
    out.extend(power_pins())
    w("        latch (IQ, IQN) {")
    w("            enable : \"G\";")
    w("            data_in : \"D\";")
    w("        }")
    constraint = [
        "            timing () {",
        "                related_pin : \"G\";",
        "                timing_type : setup_falling;",
        f"                rise_constraint (scalar) {{ values (\"{setup_rise:.4f}\"); }}",
        f"                fall_constraint (scalar) {{ values (\"{setup_fall:.4f}\"); }}",
        "            }",
        "            timing () {",
        "                related_pin : \"G\";",
        "                timing_type : hold_falling;",
        f"                rise_constraint (scalar) {{ values (\"{hold_rise:.4f}\"); }}",
        f"                fall_constraint (scalar) {{ values (\"{hold_fall:.4f}\"); }}",
        "            }",
    ]
    out.extend(input_pin("D", capacitance_pf(values, inlatch, "D", vdd), extra=constraint))
    out.extend(input_pin("G", capacitance_pf(values, inlatch, "G", vdd), clock=True))
    out.extend(input_pin("GB", capacitance_pf(values, inlatch, "GB", vdd)))
    w("        pin (Q) {")
    w("            direction : output;")
    w("            function : \"IQ\";")
    w("            related_power_pin : VDD;")
    w("            related_ground_pin : VSS;")
    w(f"            max_capacitance : {Q_LOADS[-1]};")
    w("            timing () {")
    w("                related_pin : \"D\";")
    w("                timing_sense : positive_unate;")
    w(arc_2d("cell_rise", "slew_load_q", table(values, "dq_rise_{}_{}", 3, 3), 16))
    w(arc_2d("rise_transition", "slew_load_q", table(values, "dq_tr_{}_{}", 3, 3), 16))
    w(arc_2d("cell_fall", "slew_load_q", table(values, "dq_fall_{}_{}", 3, 3), 16))
    w(arc_2d("fall_transition", "slew_load_q", table(values, "dq_tf_{}_{}", 3, 3), 16))
    w("            }")
    w("            timing () {")
    w("                related_pin : \"G\";")
    w("                timing_type : rising_edge;")
    w("                timing_sense : non_unate;")
    w(arc_1d("cell_rise", "load_q", [ns(values, f"gq_rise_{j}") for j in range(3)], 16))
    w(arc_1d("rise_transition", "load_q", [ns(values, f"gq_tr_{j}") for j in range(3)], 16))
    w(arc_1d("cell_fall", "load_q", [ns(values, f"gq_fall_{j}") for j in range(3)], 16))
    w(arc_1d("fall_transition", "load_q", [ns(values, f"gq_tf_{j}") for j in range(3)], 16))
    w("            }")
    w("        }")
    w("    }")

    # LATCH ENABLE
    latchen = "inibit_latchen"
    w(f"    cell ({latchen}) {{")
    w(f"        area : {LATCHEN_SITES * SITE_WIDTH * ROW_HEIGHT:.4f};")
    out.extend(power_pins())
    for pin in ("CLK", "RDENF", "WRENF"):
        out.extend(input_pin(pin, capacitance_pf(values, latchen, pin, vdd)))
    for output, function, sense in (("G", "!(CLK | RDENF | WRENF)", "negative_unate"),
                                    ("GB", "CLK | RDENF | WRENF", "positive_unate")):
        w(f"        pin ({output}) {{")
        w("            direction : output;")
        w(f"            function : \"{function}\";")
        w("            related_power_pin : VDD;")
        w("            related_ground_pin : VSS;")
        w(f"            max_capacitance : {GATE_LOADS[-1]};")
        node = output.lower()
        for pin in ("CLK", "RDENF", "WRENF"):
            key = pin.lower()
            w("            timing () {")
            w(f"                related_pin : \"{pin}\";")
            w(f"                timing_sense : {sense};")
            w(arc_2d("cell_rise", "slew_load_gate", table(values, f"{key}_{node}_rise_{{}}_{{}}", 3, 3), 16))
            w(arc_2d("rise_transition", "slew_load_gate", table(values, f"{key}_{node}_tr_{{}}_{{}}", 3, 3), 16))
            w(arc_2d("cell_fall", "slew_load_gate", table(values, f"{key}_{node}_fall_{{}}_{{}}", 3, 3), 16))
            w(arc_2d("fall_transition", "slew_load_gate", table(values, f"{key}_{node}_tf_{{}}_{{}}", 3, 3), 16))
            w("            }")
        w("        }")
    w("    }")
    w("}")
    return "\n".join(out) + "\n"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Characterise inibit_inlatch and inibit_latchen in ngspice at a kit Liberty corner "
                    "and write their Liberty view.")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("-o", "--output", required=True, help="Liberty file to write")
    parser.add_argument("--work", help="folder for the deck and its log (default: beside the output)")
    args = parser.parse_args(argv)

    process, vdd, temp = CORNERS[args.corner]
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    output = Path(args.output)
    work = Path(args.work) if args.work else output.parent / f"characterise_{args.corner}"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (work / "cells.sp").write_text(deck(process, vdd, temp, pdk_root))
    try:
        run = subprocess.run(["ngspice", "-b", "cells.sp"], cwd=work, capture_output=True, text=True)
    except FileNotFoundError:
        print("characterise: error: ngspice not found", file=sys.stderr)
        return 1
    (work / "cells.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(f"characterise: error: ngspice failed at {args.corner} (log in {work / 'cells.log'})", file=sys.stderr)
        return 1
    try:
        text = liberty(args.corner, process, vdd, temp, parse(run.stdout))
    except CharacteriseError as error:
        print(f"characterise: error: {args.corner}: {error} (log in {work / 'cells.log'})", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"{output}: inibit_inlatch and inibit_latchen at {args.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
