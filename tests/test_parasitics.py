"""Tests of the hand-written parasitics against the drawn core."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE_GDS = ROOT / "build" / "layout" / "lna_core.gds"
PARASITICS = ROOT / "spice" / "lna_parasitics.spice"
TOLERANCE = 0.05
GRID = 0.005

# RF line segments, n side (the p side is their mirror image about x = 0)
# Each runs from start to end in the order of its elements' nodes; an end meets a core pin
# ("pin NAME"), a via tap, a crossing or corner of the same layer, the edge of a wider shape
# ("edge", the same layer or a MIM's capm), or a pin of the side's RF device cell.
SEGMENTS = [
    ("in", "met3", (105.2, 0.0), (105.2, 3.7), "pin inn", "edge"),
    ("in1", "met4", (74.09, 0.0), (74.09, 1.8), "pin in1n", "cross"),
    ("g1a", "met3", (6.2, 0.0), (6.2, 22.0), "pin g1n", "via"),
    ("g1b", "met3", (6.2, 22.0), (6.2, 40.0), "via", "device lna_rf1 g"),
    ("s1a", "met4", (21.5, 0.0), (21.5, 22.0), "pin s1n", "via"),
    ("s1b", "met4", (21.5, 22.0), (21.5, 39.6), "via", "device lna_rf1 s"),
    ("d1a", "met5", (36.0, 0.0), (36.0, 22.0), "pin d1n", "via"),
    ("d1b", "met5", (36.0, 22.0), (36.0, 40.3), "via", "device lna_rf1 d"),
    ("in2a", "met5", (49.0, 50.0), (49.0, 90.0), "via", "cross"),
    ("in2b", "met5", (49.0, 90.0), (200.0, 90.0), "cross", "pin in2n"),
    ("g2a", "met5", (200.0, 252.85), (181.5, 252.85), "pin g2n", "via"),
    ("g2b", "met3", (181.5, 252.85), (181.5, 303.68), "via", "device lna_rf2 g"),
    ("s2a", "met5", (200.0, 289.25), (174.5, 289.25), "pin s2n", "via"),
    ("s2b", "met3", (174.5, 289.25), (174.5, 304.55), "via", "device lna_rf2 s"),
    ("d2", "met4", (165.75, 360.0), (165.75, 311.925), "pin d2n", "edge"),
]

# Branches that join a segment on the way and that the subcircuit takes at one of its ends, n side
BRANCHES = {"d2": [(165.75, 317.25), (165.75, 340.0)]}

# RF device cells and the stage that names their gate-resistance elements
DEVICES = [("lna_rf1", "1"), ("lna_rf2", "2")]

# Extraction-rule values of Magic's sky130A.tech, in ohm per square and ohm per contact
POLY_SHEET = 48.2
POLY_CONTACT = 152.0
SHEET = {"met3": 0.047, "met4": 0.047, "met5": 0.029}
THICKNESS = {"met3": 0.845, "met4": 0.845, "met5": 1.26}
WIRE_MODELS = {"met3": "sky130_fd_pr__res_generic_m3", "met4": "sky130_fd_pr__res_generic_m4",
               "met5": "sky130_fd_pr__res_generic_m5"}
SMALLEST_MUTUAL = 2.0

# GDS layers, pins on datatype 16 and their labels on 5
LAYERS = {
    "diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}
STACK = ["poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
PIN, LABEL = 16, 5


# Partial inductances in pH, lengths in um

def lbar(length, width, thickness):
    return 0.2 * length * (math.log(2 * length / (width + thickness)) + 0.5)


def mfil(x, d):
    return x * math.asinh(x / d) - math.sqrt(x * x + d * d)


def mpar(a0, a1, b0, b1, d):
    return 0.1 * (mfil(b1 - a0, d) - mfil(b1 - a1, d) - mfil(b0 - a0, d) + mfil(b0 - a1, d))


def xlnx(x):
    return x * math.log(x) if x > 0 else 0.0


def mcol(length, other, gap):
    return 0.1 * (xlnx(length + other + gap) - xlnx(length + gap) - xlnx(other + gap) + xlnx(gap))


# Segment geometry

def mirrored(point):
    return (-point[0], point[1])


def side_segments():
    # Give both sides of every segment, the p side mirrored
    segments = []
    for name, layer, start, end, first, last in SEGMENTS:
        for side in "pn":
            flip = mirrored if side == "p" else (lambda point: point)
            kinds = [kind[:-1] + side if kind.startswith("pin ") else kind for kind in (first, last)]
            branches = [flip(point) for point in BRANCHES.get(name, [])]
            segments.append({"name": name, "side": side, "layer": layer, "start": flip(start),
                             "end": flip(end), "kinds": kinds, "branches": branches})
    return segments


def axis(segment):
    # Return the axis name, the lateral coordinate and the axial span
    (x0, y0), (x1, y1) = segment["start"], segment["end"]
    if x0 == x1:
        return "y", x0, (y0, y1)
    if y0 == y1:
        return "x", y0, (x0, x1)
    raise ValueError(f"segment {segment['name']} is not horizontal or vertical")


def segment_length(segment):
    (x0, y0), (x1, y1) = segment["start"], segment["end"]
    return math.hypot(x1 - x0, y1 - y0)


def mutual(first, second):
    # Return the partial mutual in pH of two segments as filaments on their centre lines
    axis_a, lateral_a, (a_from, a_to) = axis(first)
    axis_b, lateral_b, (b_from, b_to) = axis(second)
    if axis_a != axis_b:
        return 0.0
    sign = 1.0 if (a_to - a_from) * (b_to - b_from) > 0 else -1.0
    a0, a1 = sorted((a_from, a_to))
    b0, b1 = sorted((b_from, b_to))
    distance = abs(lateral_a - lateral_b)
    if distance > GRID:
        return sign * mpar(a0, a1, b0, b1, distance)
    gap = max(b0 - a1, a0 - b1)
    if gap < -GRID:
        raise ValueError(f"segments {first['name']} and {second['name']} overlap on one axis")
    return sign * mcol(a1 - a0, b1 - b0, max(gap, 0.0))


# Measurements in KLayout's Python

def dbu_box(db, layout, x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)).to_itype(layout.dbu)


def shapes_near(db, layout, cell, layer, box, devices=True):
    # Return the merged shapes of a layer touching a box, clipped to it, with or without the RF cells
    shapes = cell.begin_shapes_rec_touching(layout.layer(*LAYERS[layer]), box)
    if not devices:
        shapes.unselect_cells("lna_rf*")
    return (db.Region(shapes) & db.Region(box)).merged()


def along(segment_axis, axial, lateral):
    return (lateral, axial) if segment_axis == "y" else (axial, lateral)


def slice_region(db, layout, region, segment_axis, axial, lateral, reach, across):
    # Return the pieces of a region on a thin line across the axis at axial (as lateral intervals)
    # or along it at lateral (as axial intervals)
    half = layout.dbu
    axial_half, lateral_half = (half, reach) if across else (reach, half)
    x0, y0 = along(segment_axis, axial - axial_half, lateral - lateral_half)
    x1, y1 = along(segment_axis, axial + axial_half, lateral + lateral_half)
    pieces = region & db.Region(dbu_box(db, layout, x0, y0, x1, y1))
    intervals = []
    for polygon in pieces.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        lateral_pair = (box.left, box.right) if segment_axis == "y" else (box.bottom, box.top)
        axial_pair = (box.bottom, box.top) if segment_axis == "y" else (box.left, box.right)
        intervals.append(lateral_pair if across else axial_pair)
    return sorted(intervals)


def cut(db, layout, region, segment_axis, axial, lateral, reach):
    return slice_region(db, layout, region, segment_axis, axial, lateral, reach, True)


def probe(db, layout, region, segment_axis, axial, lateral, reach):
    return slice_region(db, layout, region, segment_axis, axial, lateral, reach, False)


def cell_pins(db, layout, cell, recursive):
    # Return the labelled pin rectangles of a cell: name, layer name, box
    names = {number: name for name, (number, datatype) in LAYERS.items() if datatype == 20}
    pins = []
    for number, name in names.items():
        boxes = db.Region(cell.begin_shapes_rec(layout.layer(number, PIN))) if recursive \
            else db.Region(cell.shapes(layout.layer(number, PIN)))
        texts = db.Texts(cell.begin_shapes_rec(layout.layer(number, LABEL))) if recursive \
            else db.Texts(cell.shapes(layout.layer(number, LABEL)))
        for polygon in boxes.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            for text in texts.each():
                position = text.position().to_dtype(layout.dbu)
                if box.contains(position):
                    pins.append((text.string, name, box))
    return pins


def on_boundary(box, x, y, tolerance=GRID):
    inside = box.left - tolerance <= x <= box.right + tolerance and box.bottom - tolerance <= y <= box.top + tolerance
    near = min(abs(x - box.left), abs(x - box.right), abs(y - box.bottom), abs(y - box.top)) <= tolerance
    return inside and near


def end_report(db, layout, top, segment, width, at_end):
    # Report what lies at one end of a segment, in coordinates of that end
    segment_axis, lateral, (a_from, a_to) = axis(segment)
    point = segment["end"] if at_end else segment["start"]
    axial = a_to if at_end else a_from
    away = (1.0 if a_to > a_from else -1.0) * (1.0 if at_end else -1.0)
    reach = 8.0
    x0, y0 = along(segment_axis, axial - reach, lateral - width / 2 - reach)
    x1, y1 = along(segment_axis, axial + reach, lateral + width / 2 + reach)
    window = dbu_box(db, layout, x0, y0, x1, y1)
    report = {"pins": [], "device_pins": [], "vias": [], "bands": []}

    # find the core's pins at the point
    frame = top.dbbox()
    for name, layer, box in cell_pins(db, layout, top, False):
        if on_boundary(box, *point):
            report["pins"].append({"name": name, "layer": layer, "at_frame": on_boundary(frame, *point)})

    # find the RF device pins at the point
    for instance in top.each_inst():
        if not instance.cell.name.startswith("lna_rf"):
            continue
        side = "n" if instance.dcplx_trans.disp.x > 0 else "p"
        for name, layer, box in cell_pins(db, layout, instance.cell, True):
            placed = box.transformed(instance.dcplx_trans)
            if placed.enlarged(GRID, GRID).contains(db.DPoint(*point)):
                report["device_pins"].append({"cell": instance.cell.name, "side": side, "pin": name, "layer": layer})

    # group the via cuts on the line into taps
    index = STACK.index(segment["layer"])
    for via in [STACK[index - 1], STACK[index + 1] if index + 1 < len(STACK) else None]:
        if via is None:
            continue
        cuts = db.Region(top.begin_shapes_rec_touching(layout.layer(*LAYERS[via]), window)) & db.Region(window)
        x0, y0 = along(segment_axis, axial - reach, lateral - width / 2)
        x1, y1 = along(segment_axis, axial + reach, lateral + width / 2)
        cuts = cuts.interacting(db.Region(dbu_box(db, layout, x0, y0, x1, y1)))
        spread = int(round(0.25 / layout.dbu))
        for cluster in cuts.sized(spread).merged().each():
            members = cuts.interacting(db.Region(cluster)).bbox().to_dtype(layout.dbu)
            centre = members.center()
            centre_axial, centre_lateral = (centre.y, centre.x) if segment_axis == "y" else (centre.x, centre.y)
            extent = members.height() if segment_axis == "y" else members.width()
            report["vias"].append({"layer": via, "at": (centre_axial - axial) * away, "extent": extent,
                                   "off_axis": centre_lateral - lateral,
                                   "count": cuts.interacting(db.Region(cluster)).count()})

    # probe the line's layer beside it and the capm across it
    for layer, offsets in [(segment["layer"], (-1, 1)), ("capm", (-1, 0, 1))]:
        region = shapes_near(db, layout, top, layer, window)
        for offset in offsets:
            at = lateral + offset * (width / 2 + 0.05)
            for low, high in probe(db, layout, region, segment_axis, axial, at, reach):
                near, far = sorted(((low - axial) * away, (high - axial) * away))
                report["bands"].append({"layer": layer, "offset": offset, "from": near, "to": far})
    return report


def measure_line(db, layout, top, segment, width):
    # Sample the width across a segment and report its ends
    segment_axis, lateral, (a_from, a_to) = axis(segment)
    reach = width / 2 + 10.0
    x0, y0 = along(segment_axis, min(a_from, a_to) - 1.0, lateral - reach)
    x1, y1 = along(segment_axis, max(a_from, a_to) + 1.0, lateral + reach)
    region = shapes_near(db, layout, top, segment["layer"], dbu_box(db, layout, x0, y0, x1, y1), devices=False)

    # sample every quarter micron, just inside both ends
    total = abs(a_to - a_from)
    count = max(8, int(math.ceil(total / 0.25)))
    samples = []
    for k in range(count + 1):
        distance = 0.01 + (total - 0.02) * k / count
        axial = a_from + math.copysign(distance, a_to - a_from)
        edges = None
        for low, high in cut(db, layout, region, segment_axis, axial, lateral, reach):
            if low - GRID / 10 <= lateral <= high + GRID / 10:
                edges = (lateral - low, high - lateral)
        samples.append({"at": distance, "edges": edges})

    # find what the footprint of the subcircuit's width leaves uncovered
    x0, y0 = along(segment_axis, a_from, lateral - width / 2)
    x1, y1 = along(segment_axis, a_to, lateral + width / 2)
    uncovered = db.Region(dbu_box(db, layout, x0, y0, x1, y1)) - region
    return {"samples": samples, "uncovered": uncovered.area() * layout.dbu ** 2,
            "ends": [end_report(db, layout, top, segment, width, at_end) for at_end in (False, True)]}


def measure_device(db, layout, name):
    # Find each finger's size, poly contacts and the net its poly reaches
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"cell {name} is not in the layout")
    merged = {layer: db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
              for layer in ("diff", "poly", "licon")}
    gates = merged["poly"] & merged["diff"]
    contacts = merged["licon"].inside(merged["poly"]).not_interacting(merged["diff"])

    # join poly up to metal3 to tell the gate fingers from the grounded ones
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    stack = STACK[:STACK.index("met3") + 1]
    layers = {layer: netlist.make_layer(layout.layer(*LAYERS[layer]), layer) for layer in stack}
    for layer in stack:
        netlist.connect(layers[layer])
    for lower, upper in zip(stack, stack[1:]):
        netlist.connect(layers[lower], layers[upper])
    netlist.extract_netlist()
    pins = {}
    for pin, layer, box in cell_pins(db, layout, cell, True):
        net = netlist.probe_net(layers[layer], box.center()) if layer in layers else None
        if net is not None:
            pins[(net.circuit().name, net.cluster_id)] = pin

    fingers = []
    for gate in gates.each():
        box = gate.bbox().to_dtype(layout.dbu)
        poly = merged["poly"].interacting(db.Region(gate))
        outline = poly.bbox().to_dtype(layout.dbu)
        vertical = outline.height() > outline.width()
        along_finger = (lambda point: point.y) if vertical else (lambda point: point.x)
        low, high = (box.bottom, box.top) if vertical else (box.left, box.right)
        ends = []
        for contact in contacts.interacting(poly).each():
            centre = along_finger(contact.bbox().to_dtype(layout.dbu).center())
            ends.append("high" if centre > high else "low" if centre < low else "over")
        probe_at = contacts.interacting(poly).bbox().to_dtype(layout.dbu).center() if ends else box.center()
        net = netlist.probe_net(layers["poly"], probe_at)
        pin = pins.get((net.circuit().name, net.cluster_id)) if net is not None else None
        fingers.append({"x": box.center().x if vertical else box.center().y,
                        "w": box.height() if vertical else box.width(),
                        "l": box.width() if vertical else box.height(),
                        "contacts": sorted(ends), "net": pin})
    fingers.sort(key=lambda finger: finger["x"])
    return {"fingers": fingers}


def write_layout(db, path, cell_name, rects, texts):
    # Write a one-cell GDS of rectangles and labels, in um
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, datatype, x0, y0, x1, y1 in rects:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x0, y0, x1, y1))
    for layer, datatype, text, x, y in texts:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))


def serve(request_path, result_path):
    # Answer each request of a JSON list, reading each GDS once
    import klayout.db as db

    layouts = {}
    results = []
    for request in json.loads(Path(request_path).read_text()):
        if request["kind"] == "write":
            write_layout(db, request["gds"], request["cell"], request["rects"], request["texts"])
            print(f"wrote {request['gds']}", flush=True)
            results.append({})
            continue
        if request["gds"] not in layouts:
            if not Path(request["gds"]).is_file():
                raise SystemExit(f"no layout {request['gds']}")
            layout = db.Layout()
            layout.read(request["gds"])
            layouts[request["gds"]] = layout
        layout = layouts[request["gds"]]
        if request["kind"] == "device":
            result = measure_device(db, layout, request["cell"])
            print(f"measured {request['cell']}: {len(result['fingers'])} fingers", flush=True)
        else:
            top = layout.cell(request["cell"])
            if top is None:
                raise SystemExit(f"cell {request['cell']} is not in {request['gds']}")
            segment = request["segment"]
            result = measure_line(db, layout, top, segment, request["width"])
            print(f"measured {segment['name']}{segment['side']} on {segment['layer']}", flush=True)
        results.append(result)
    Path(result_path).write_text(json.dumps(results))


if __name__ == "__main__":
    # KLayout's Python runs this file as the measuring script, and has no pytest
    serve(*sys.argv[1:])
    sys.exit(0)


import numpy as np  # noqa: E402
import pytest  # noqa: E402


def klayout(tmp_path, requests):
    # Run the requests through KLayout's Python and return its answers
    python = os.environ.get("PYTHON_EXE")
    if not python or shutil.which(python) is None:
        pytest.fail("PYTHON_EXE does not name a Python with the klayout module")
    request_path, result_path = tmp_path / "requests.json", tmp_path / "results.json"
    request_path.write_text(json.dumps(requests))
    done = subprocess.run([python, str(Path(__file__).resolve()), str(request_path), str(result_path)],
                          capture_output=True, text=True)
    print(done.stdout, end="")
    assert done.returncode == 0, f"the measuring script failed:\n{done.stdout}{done.stderr}"
    return json.loads(result_path.read_text())


# The subcircuit's elements

def subcircuit():
    # Read the elements of lna_parasitics, continuation lines joined
    if not PARASITICS.is_file():
        pytest.fail(f"no subcircuit file {PARASITICS}")
    lines = []
    for line in PARASITICS.read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    start = next((k for k, line in enumerate(lines) if re.match(r"\.subckt\s+lna_parasitics\b", line, re.I)), None)
    assert start is not None, "lna_parasitics has no .subckt line"
    stop = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    ports = lines[start].split()[2:]
    elements = {}
    for line in lines[start + 1:stop]:
        words = line.split()
        if words[0][0].lower() in "rxlk":
            elements[words[0].lower()] = words
    return ports, elements


def parameters(words):
    return {key.lower(): float(value) for key, value in (word.split("=") for word in words if "=" in word)}


def show_table(text, row):
    # Collect one row of ngspice's show tables by device name
    values, devices = {}, []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            devices = words[1:]
        elif words[:1] == [row] and len(words) == len(devices) + 1:
            values.update(zip(devices, (float(word) for word in words[1:])))
    return values


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    # Take the resistances, inductances and mutuals of lna_parasitics from ngspice at 30 C
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.is_file():
        pytest.fail(f"no kit models at {models}")
    ports, elements = subcircuit()
    resistors = [words for name, words in elements.items() if name[0] in "rx"]

    # Set tnom too, since ngspice ignores the models' tref = 30 and would take 27 C as their nominal.
    deck = ["* lna_parasitics values", f".lib {models} tt", ".option scale=1.0u tnom=30", ".temp 30",
            f".include {PARASITICS}", f"xcore {' '.join(ports)} lna_parasitics"]
    deck += [f"rtie{k} {port} 0 1meg" for k, port in enumerate(ports)]

    # copy each resistor alone, driven by 1 A
    for words in resistors:
        deck += [f"i_{words[0]} 0 t_{words[0]} dc 1", " ".join([words[0], f"t_{words[0]}", "0", *words[3:]])]
    deck += [".control", "op", *[f"print v(t_{words[0]})" for words in resistors],
             "show l : inductance", "show k : k", ".endc", ".end"]
    folder = tmp_path_factory.mktemp("parasitics")
    (folder / "values.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "values.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and "TNOM = 30" in output, f"ngspice failed:\n{output[-3000:]}"
    assert not re.search(r"(?im)^\s*error", output), f"ngspice reported an error:\n{output[-3000:]}"

    # read the printed voltages and the shown tables
    resistance = {name.lower(): float(value) for name, value in re.findall(r"v\(t_(\w+)\)\s*=\s*(\S+)", output)}
    missing = [words[0] for words in resistors if words[0].lower() not in resistance]
    assert not missing, f"ngspice printed no value for {missing}"
    inductance = {name.split(".")[-1]: value for name, value in show_table(output, "inductance").items()}
    mutual_values = {name.split(".")[-1]: value for name, value in show_table(output, "k").items()}
    inductors = [name for name in elements if name[0] == "l"]
    couplings = [name for name in elements if name[0] == "k"]
    assert sorted(inductance) == sorted(inductors), "ngspice showed other inductors than the subcircuit holds"
    assert sorted(mutual_values) == sorted(couplings), "ngspice showed other couplings than the subcircuit holds"
    print(f"ngspice: {len(resistance)} resistors, {len(inductance)} inductors, {len(mutual_values)} couplings at 30 C")
    return {"elements": elements, "resistance": resistance, "inductance": inductance, "mutual": mutual_values}


# Known answers of the formulas

def test_bar_inductance_known_answer():
    # A 1 mm bar 10 um wide and 1 um thick: 0.2*1000*(ln(2000/11) + 0.5) pH
    value = lbar(1000, 10, 1)
    print(f"1000 x 10 x 1 um bar: {value:.2f} pH")
    assert value == pytest.approx(1140.60, abs=0.01)


def test_bar_inductance_is_the_mean_filament_mutual():
    # Average the filament mutual over pairs of points of a 200 x 4 x 1 um bar's cross-section
    bar, width, thickness = 200.0, 4.0, 1.0
    points = []
    for count in (24, 25):
        nodes, weights = np.polynomial.legendre.leggauss(count)
        x, y = np.meshgrid(nodes * width / 2, nodes * thickness / 2)
        points.append((x.ravel(), y.ravel(), np.outer(weights, weights).ravel() / 4))
    (xa, ya, wa), (xb, yb, wb) = points
    distance = np.hypot(xa[:, None] - xb[None, :], ya[:, None] - yb[None, :])
    filament = 0.2 * bar * (np.arcsinh(bar / distance) - np.sqrt(1 + (distance / bar) ** 2) + distance / bar)
    mean = float((wa[:, None] * wb[None, :] * filament).sum())
    print(f"200 x 4 x 1 um bar: mean filament mutual {mean:.3f} pH, lbar {lbar(bar, width, thickness):.3f} pH")
    assert lbar(bar, width, thickness) == pytest.approx(mean, rel=0.01)


@pytest.mark.parametrize("filament, distance", [(20.0, 5.0), (150.0, 14.5), (3.0, 40.0)])
def test_parallel_filaments_closed_form(filament, distance):
    # Two equal aligned filaments, M = 0.2*l*(asinh(l/d) - sqrt(1 + (d/l)^2) + d/l)
    closed = 0.2 * filament * (math.asinh(filament / distance) - math.sqrt(1 + (distance / filament) ** 2)
                               + distance / filament)
    value = mpar(0, filament, 0, filament, distance)
    print(f"l = {filament}, d = {distance}: mpar {value:.4f} pH, closed form {closed:.4f} pH")
    assert value == pytest.approx(closed, rel=1e-9)


def test_inline_filaments_known_answers():
    # Two equal filaments end to end give 0.2*l*ln 2, and in-line ones are parallel ones at d -> 0
    touching = mcol(30, 30, 0)
    print(f"30 um + 30 um end to end: {touching:.4f} pH, 0.2*l*ln 2 = {0.2 * 30 * math.log(2):.4f} pH")
    assert touching == pytest.approx(0.2 * 30 * math.log(2), rel=1e-9)
    near = mpar(0, 22, 25, 43, 1e-4)
    print(f"22 um and 18 um, 3 um apart in line: mcol {mcol(22, 18, 3):.4f} pH, mpar at d = 0.1 nm {near:.4f} pH")
    assert mcol(22, 18, 3) == pytest.approx(near, rel=1e-4)


def test_mutual_sign_follows_direction():
    # Reverse one of two parallel segments and the mutual changes sign
    forward = {"name": "a", "start": (0.0, 0.0), "end": (0.0, 20.0)}
    beside = {"name": "b", "start": (5.0, 0.0), "end": (5.0, 20.0)}
    reverse = {"name": "c", "start": (5.0, 20.0), "end": (5.0, 0.0)}
    across = {"name": "d", "start": (-10.0, 30.0), "end": (10.0, 30.0)}
    print(f"same way {mutual(forward, beside):.3f} pH, opposite {mutual(forward, reverse):.3f} pH")
    assert mutual(forward, beside) == pytest.approx(mpar(0, 20, 0, 20, 5))
    assert mutual(forward, reverse) == pytest.approx(-mpar(0, 20, 0, 20, 5))
    assert mutual(forward, across) == 0.0


# Width and ends of a line

def judge_line(segment, measured, width):
    # Return the problems of a measured line against the subcircuit's width and its table ends
    problems = []
    samples = measured["samples"]
    total = segment_length(segment)
    label = f"{segment['name']}{segment['side']}"

    # find the narrowest width, and the stretches wider than it
    widths = [None if sample["edges"] is None else sum(sample["edges"]) for sample in samples]
    gaps = [sample["at"] for sample, value in zip(samples, widths) if value is None]
    if gaps:
        return [f"{label}: {segment['layer']} leaves the centre line at {gaps[0]:.2f} um from the start"]
    narrowest = min(widths)
    wide = [value > narrowest + GRID / 5 for value in widths]
    stretches, k = [], 0
    while k < len(wide):
        if wide[k]:
            stop = next((j for j in range(k, len(wide)) if not wide[j]), len(wide))
            stretches.append((k, stop))
            k = stop
        else:
            k += 1

    # accept a widening at an end, where the line meets what it ends at, or at a listed branch
    segment_axis, _, (a_from, _) = axis(segment)
    branches = [abs((point[1] if segment_axis == "y" else point[0]) - a_from) for point in segment["branches"]]
    found_branches = set()
    for first, stop in stretches:
        low, high = samples[first]["at"], samples[stop - 1]["at"]
        if first == 0 or stop == len(samples):
            continue
        one_sided = all(min(samples[j]["edges"]) <= narrowest / 2 + GRID / 5 for j in range(first, stop))
        listed = [branch for branch in branches if low - 0.3 <= branch <= high + 0.3]
        if listed and one_sided:
            found_branches.update(listed)
            print(f"  branch joins from {low:.2f} to {high:.2f} um")
        else:
            problems.append(f"{label}: width not constant, {narrowest:.3f} um widens from {low:.2f} to {high:.2f} um"
                            f" from the start")
    for branch in sorted(set(branches) - found_branches):
        problems.append(f"{label}: no branch joins at {branch:.2f} um from the start")

    # check that the line's own stretches are centred on the table's axis
    clean = [sample for sample, flag in zip(samples, wide) if not flag]
    if len(clean) < 3:
        problems.append(f"{label}: fewer than 3 points of the line away from its ends")
    offsets = [sample["edges"][1] - sample["edges"][0] for sample in clean]
    if any(abs(offset) > GRID / 5 for offset in offsets):
        problems.append(f"{label}: the line is not centred on its table axis")
    print(f"{label} {segment['layer']}: width {narrowest:.3f} um at {len(clean)} of {len(samples)} points"
          f" from {clean[0]['at']:.2f} to {clean[-1]['at']:.2f} um, length {total:.3f} um")
    if abs(narrowest - width) > GRID / 5:
        problems.append(f"{label}: {segment['layer']} width {narrowest:.3f} um differs from the subcircuit's"
                        f" w = {width:g}")
    if measured["uncovered"] > 1e-6:
        problems.append(f"{label}: {segment['layer']} leaves {measured['uncovered']:.3f} um2 of the {width:g} um"
                        f" wide footprint uncovered")

    # check each end against the table
    for kind, report, where in zip(segment["kinds"], measured["ends"], ("start", "end")):
        found = end_found(segment, kind, report, width)
        print(f"  {where} {kind}: {found or 'not found'}")
        if not found:
            problems.append(f"{label}: {where} is not at {kind}: {json.dumps(report)[:600]}")
    return problems


def end_found(segment, kind, report, width):
    # Describe the feature an end meets, or return None
    # Take a tap's cuts as centred on the end within a quarter of their extent, since Magic places
    # the cuts of a via area on its own grid.
    tolerance = 0.01
    vias = [via for via in report["vias"]
            if abs(via["at"]) <= via["extent"] / 4 + tolerance and abs(via["off_axis"]) < width / 2]
    if kind.startswith("pin "):
        name = kind.split()[1]
        pins = [pin for pin in report["pins"] if pin["name"] == name and pin["layer"] == segment["layer"]
                and pin["at_frame"]]
        return f"edge of pin {name} at the core's frame" if pins else None
    if kind.startswith("device "):
        cell, name = kind.split()[1:]
        pins = [pin for pin in report["device_pins"]
                if pin["cell"] == cell and pin["side"] == segment["side"] and pin["pin"] == name]
        if not pins:
            return None
        if pins[0]["layer"] != segment["layer"] and not vias:
            return None
        return f"pin {name} of {cell} on {pins[0]['layer']}" + (f" through {vias[0]['layer']}" if vias else "")
    if kind == "via":
        return f"{vias[0]['count']} {vias[0]['layer']} cuts centred on it" if vias else None
    bands = [band for band in report["bands"] if band["offset"] != 0 or band["layer"] != segment["layer"]]
    if kind == "cross":
        crossing = [band for band in bands if band["layer"] == segment["layer"]
                    and abs(band["from"] + band["to"]) / 2 <= tolerance and band["to"] > tolerance]
        if not crossing:
            return None
        return f"{segment['layer']} crossing {crossing[0]['to'] - crossing[0]['from']:.2f} um wide"
    if kind == "edge":
        edges = [band for band in bands if abs(band["from"]) <= tolerance and band["to"] > 0.1]
        return f"edge of a wider {edges[0]['layer']} shape" if edges else None
    raise ValueError(f"unknown end kind {kind}")


def test_synthetic_line_is_measured(tmp_path):
    # Draw a 4 um metal5 line 20 um long from a pin to a plate, then a narrowed and a notched copy
    line = {"name": "d1a", "side": "n", "layer": "met5", "start": (36.0, 0.0), "end": (36.0, 20.0),
            "kinds": ["pin d1n", "edge"], "branches": []}
    pin = [(72, 16, 34, 0, 38, 1), (72, 20, 34, 0, 38, 1)]
    plate = [(72, 20, 30, 20, 42, 30)]
    texts = [(72, 5, "d1n", 36, 0.5)]
    drawings = {"drawn": [(72, 20, 34, 0, 38, 20)],
                "narrowed": [(72, 20, 35, 0, 37, 20)],
                "notched": [(72, 20, 34, 0, 38, 9), (72, 20, 34.5, 9, 38, 11), (72, 20, 34, 11, 38, 20)]}
    requests = []
    for name, rects in drawings.items():
        gds = str(tmp_path / f"{name}.gds")
        requests.append({"kind": "write", "gds": gds, "cell": "lna_core", "rects": rects + pin + plate, "texts": texts})
        requests.append({"kind": "line", "gds": gds, "cell": "lna_core", "segment": line, "width": 4.0})
    results = klayout(tmp_path, requests)[1::2]
    found = {name: judge_line(line, result, 4.0) for name, result in zip(drawings, results)}
    print(json.dumps(found, indent=1))
    assert found["drawn"] == []
    assert any("width 2.000 um differs" in problem for problem in found["narrowed"])
    assert any("uncovered" in problem for problem in found["narrowed"])
    assert any("uncovered" in problem for problem in found["notched"])


# The drawn core

@pytest.fixture(scope="module")
def measured(tmp_path_factory, simulated):
    # Measure every RF device cell and both sides of every segment
    if not CORE_GDS.is_file():
        pytest.fail(f"no layout {CORE_GDS}: run make layout")
    requests = [{"kind": "device", "gds": str(CORE_GDS), "cell": cell} for cell, _ in DEVICES]
    for segment in side_segments():
        element = simulated["elements"].get(f"r{segment['name']}{segment['side']}")
        width = parameters(element).get("w", 0.0) if element else 0.0
        requests.append({"kind": "line", "gds": str(CORE_GDS), "cell": "lna_core", "segment": segment,
                         "width": width or 1.0})
    results = klayout(tmp_path_factory.mktemp("layout"), requests)
    devices = dict(zip((cell for cell, _ in DEVICES), results[:len(DEVICES)]))
    lines = {(segment["name"], segment["side"]): result
             for segment, result in zip(side_segments(), results[len(DEVICES):])}
    return {"devices": devices, "lines": lines}


def gate_resistance(fingers):
    # Add the fingers in parallel, each contacted at one end or at both
    conductance = 0.0
    for finger in fingers:
        ends = [finger["contacts"].count(end) for end in ("low", "high")]
        contact = [POLY_CONTACT / count for count in ends if count]
        if len(contact) == 2:
            one = POLY_SHEET * finger["w"] / (12 * finger["l"]) + contact[0] * contact[1] / (contact[0] + contact[1])
        else:
            one = POLY_SHEET * finger["w"] / (3 * finger["l"]) + contact[0]
        conductance += 1 / one
    return 1 / conductance


def test_gate_resistance_known_answers():
    # 48 fingers of 1.5/0.15 um contacted at one end, and one such finger contacted at both
    one_end = [{"w": 1.5, "l": 0.15, "contacts": ["low" if k % 2 else "high"]} for k in range(48)]
    both_ends = [{"w": 1.5, "l": 0.15, "contacts": ["high", "low"]}]
    print(f"48 fingers at one end {gate_resistance(one_end):.4f} ohm, "
          f"one finger at both {gate_resistance(both_ends):.4f} ohm")
    assert gate_resistance(one_end) == pytest.approx((48.2 * 1.5 / 0.45 + 152) / 48, rel=1e-9)
    assert gate_resistance(both_ends) == pytest.approx(48.2 * 1.5 / 1.8 + 76, rel=1e-9)


@pytest.mark.parametrize("cell, stage", DEVICES)
def test_gate_resistance(measured, simulated, cell, stage):
    fingers = measured["devices"][cell]["fingers"]
    nets = [finger["net"] for finger in fingers]
    row = "".join("G" if net == "g" else "v" if net == "vss" else "?" for net in nets)
    print(f"{cell}: {len(fingers)} fingers, poly on g (G) or vss (v): {row}")
    assert set(nets) <= {"g", "vss"}, f"{cell}: fingers whose poly reaches neither g nor vss: {nets}"

    # drop the dummies, whose poly reaches vss instead of g
    dummies = [k for k, net in enumerate(nets) if net == "vss"]
    assert dummies == [0, len(fingers) - 1], f"{cell}: grounded fingers at {dummies}, not one at each end of the row"
    active = [finger for finger in fingers if finger["net"] == "g"]
    assert all(finger["contacts"] for finger in active), f"{cell}: a gate finger has no poly contact"
    assert all("over" not in finger["contacts"] for finger in active), f"{cell}: a poly contact sits over the channel"
    sizes = {(round(finger["w"], 3), round(finger["l"], 3)) for finger in active}
    patterns = {}
    for finger in active:
        pattern = " + ".join(f"{finger['contacts'].count(end)} at the {end} end" for end in ("low", "high")
                             if end in finger["contacts"])
        patterns[pattern] = patterns.get(pattern, 0) + 1
    print(f"{cell}: {len(active)} active fingers of W, L = {sorted(sizes)} um, dummies at positions {dummies}; "
          f"poly contacts: " + ", ".join(f"{count} fingers with {pattern}" for pattern, count in patterns.items()))
    drawn = gate_resistance(active)

    # compare with the subcircuit's poly bar and contacts on each side
    for side in "pn":
        poly, contact = f"xrg{stage}{side}", f"rgc{stage}{side}"
        assert poly in simulated["resistance"] and contact in simulated["resistance"], \
            f"the subcircuit has no {poly} and {contact} for {cell}"
        value = simulated["resistance"][poly] + simulated["resistance"][contact]
        print(f"{cell} {side}: Rg drawn {drawn:.4f} ohm, subcircuit {value:.4f} ohm "
              f"({simulated['resistance'][poly]:.4f} + {simulated['resistance'][contact]:.4f}), "
              f"{100 * (value / drawn - 1):+.2f} %")
        assert value == pytest.approx(drawn, rel=TOLERANCE), \
            f"{cell} {side}: gate resistance {value:.4f} ohm in the subcircuit, {drawn:.4f} ohm drawn"


def test_segment_table_matches_subcircuit(simulated):
    # Match the table's segments with the subcircuit's wire resistors and inductors
    elements = simulated["elements"]
    wires = {name for name, words in elements.items()
             if name[0] == "r" and len(words) > 3 and words[3].lower() in WIRE_MODELS.values()}
    inductors = {name for name in elements if name[0] == "l"}
    table = {f"{segment['name']}{segment['side']}" for segment in side_segments()}
    print(f"table {len(table)} segments, subcircuit {len(wires)} wire resistors, {len(inductors)} inductors")
    assert {name[1:] for name in wires} == table, \
        f"wire resistors not in the table: {sorted({name[1:] for name in wires} - table)}; " \
        f"table segments without one: {sorted(table - {name[1:] for name in wires})}"
    assert {name[1:] for name in inductors} == table, \
        f"inductors not in the table: {sorted({name[1:] for name in inductors} - table)}; " \
        f"table segments without one: {sorted(table - {name[1:] for name in inductors})}"


def segment_ids():
    return [f"{segment['name']}{segment['side']}" for segment in side_segments()]


@pytest.mark.parametrize("segment", side_segments(), ids=segment_ids())
def test_segment(measured, simulated, segment):
    label = f"{segment['name']}{segment['side']}"
    elements = simulated["elements"]
    resistor, inductor = elements.get(f"r{label}"), elements.get(f"l{label}")
    assert resistor and inductor, f"the subcircuit has no r{label} and l{label}"
    values = parameters(resistor)
    assert resistor[3].lower() == WIRE_MODELS[segment["layer"]], \
        f"r{label} is {resistor[3]}, the line is drawn on {segment['layer']}"

    # check that the nodes run from start to end, pins named as in the table
    assert resistor[2] == inductor[1], f"{label}: r{label} and l{label} are not in series"
    for kind, node in zip(segment["kinds"], (resistor[1], inductor[2])):
        if kind.startswith("pin "):
            assert node == kind.split()[1], f"{label}: the subcircuit's node {node} is at pin {kind.split()[1]}"

    # measure the line in the layout
    problems = judge_line(segment, measured["lines"][(segment["name"], segment["side"])], values["w"])
    drawn_length = segment_length(segment)
    width = values["w"]
    drawn_r = SHEET[segment["layer"]] * drawn_length / width
    drawn_l = lbar(drawn_length, width, THICKNESS[segment["layer"]])
    r = simulated["resistance"][f"r{label}"]
    l_ph = simulated["inductance"][f"l{label}"] * 1e12
    print(f"{label}: l = {drawn_length:.3f} um (subcircuit {values['l']:g}), R drawn {drawn_r * 1e3:.2f} mohm, "
          f"subcircuit {r * 1e3:.2f} mohm ({100 * (r / drawn_r - 1):+.2f} %), L drawn {drawn_l:.3f} pH, "
          f"subcircuit {l_ph:.3f} pH ({100 * (l_ph / drawn_l - 1):+.2f} %)")
    if values["l"] != pytest.approx(drawn_length, rel=TOLERANCE):
        problems.append(f"{label}: l = {values['l']:g} um in the subcircuit, {drawn_length:.3f} um drawn")
    if r != pytest.approx(drawn_r, rel=TOLERANCE):
        problems.append(f"{label}: R {r * 1e3:.2f} mohm in the subcircuit, {drawn_r * 1e3:.2f} mohm drawn")
    if l_ph != pytest.approx(drawn_l, rel=TOLERANCE):
        problems.append(f"{label}: L {l_ph:.3f} pH in the subcircuit, {drawn_l:.3f} pH drawn")
    for problem in problems:
        print(problem)
    assert not problems, "\n".join(problems)


def test_mutuals(simulated):
    # Compute every pair's mutual and compare with the subcircuit's couplings
    segments = {f"{segment['name']}{segment['side']}": segment for segment in side_segments()}
    couplings = {}
    for name, words in simulated["elements"].items():
        if name[0] == "k":
            pair = frozenset(word.lower()[1:] for word in words[1:3])
            assert pair <= set(segments), f"{name} couples {words[1:3]}, not both in the table"
            couplings[pair] = (name, simulated["mutual"][name] * 1e12)
    problems, left_out = [], []
    labels = sorted(segments)
    for k, first in enumerate(labels):
        for second in labels[k + 1:]:
            drawn = mutual(segments[first], segments[second])
            name, value = couplings.pop(frozenset((first, second)), (None, None))
            if name is None:
                left_out.append((abs(drawn), first, second, drawn))
                if abs(drawn) >= SMALLEST_MUTUAL:
                    problems.append(f"{first} and {second}: {drawn:.3f} pH drawn, no coupling in the subcircuit")
                continue
            print(f"{name}: M drawn {drawn:.3f} pH, subcircuit {value:.3f} pH")
            if value != pytest.approx(drawn, rel=TOLERANCE):
                problems.append(f"{name}: M {value:.3f} pH in the subcircuit, {drawn:.3f} pH drawn")
    for _, first, second, drawn in sorted(left_out, reverse=True)[:4]:
        print(f"{first} and {second}: M drawn {drawn:.3f} pH, left out")
    for problem in problems:
        print(problem)
    assert not problems, "\n".join(problems)
