import contextlib
import io
import os
import subprocess
import sys

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sizes_path = globals().get("sizes", "designs/mixer/sizes.tcl")
output_path = globals().get("output", "build/layout/devices.gds")
table_path = globals().get("table")

pcell_names = {"npn13G2": "npn13G2", "rppd": "rppd", "sg13_hv_nmos": "nmosHV"}

# A MOS wider than this is drawn as parts in parallel, one row each.
widest_um = 50.0

layers = {"activ": (1, 0), "poly": (5, 0), "metal1": (8, 0), "metal2": (10, 0), "text": (63, 0)}


def fail(message):
    sys.stderr.write(f"devices.py: {message}\n")
    sys.exit(1)


# Instance rows from the sizes package
listing = r"""
package require gonmix::sizes
if {[catch {::gonmix::sizes::devices [::gonmix::sizes::read [lindex $argv 0]]} rows]} {
    puts stderr $rows
    exit 1
}
foreach row $rows {
    lassign $row name device nodes parameters
    puts [join [list $name $device {*}$parameters] " "]
}
"""


def read_rows():
    environment = dict(os.environ, TCLLIBPATH=os.path.join(root, "lib"))
    result = subprocess.run(["tclsh", "/dev/stdin", sizes_path], input=listing,
                            capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        fail(f"cannot read {sizes_path}: {result.stderr.strip()}")
    rows = []
    for line in result.stdout.splitlines():
        fields = line.split()
        rows.append((fields[0], fields[1], dict(zip(fields[2::2], fields[3::2]))))
    if not rows:
        fail(f"{sizes_path} gives no devices")
    return rows


# Cell name shared with mixer_core.tcl
def cell_name(device, parameters):
    text = "_".join(key + value for key, value in parameters.items())
    return f"{device}_{text}".replace(".", "p")


def microns(value):
    if not value.endswith("u"):
        fail(f"size '{value}' is not in um")
    return float(value[:-1])


# One static cell per distinct device
def draw(layout, library, name, device, parameters):
    values = {key: (int(value) if key in ("Nx", "ng") else value)
              for key, value in parameters.items()}
    # The kit's PCells clamp an illegal size with only a print, so any
    # output at all while a PCell is drawn stops the build.
    captured = io.StringIO()
    with contextlib.redirect_stdout(captured), contextlib.redirect_stderr(captured):
        variant = layout.create_cell(pcell_names[device], library, values)
        if variant is not None:
            layout.refresh()
    message = captured.getvalue().strip()
    if message:
        fail(f"{name}: PCell {pcell_names[device]} {values} says: {message!r}")
    if variant is None:
        fail(f"{name}: library {library} has no PCell {pcell_names[device]}")
    drawn = variant.pcell_parameters_by_name()
    for key, value in values.items():
        if key not in drawn:
            fail(f"{name}: PCell {pcell_names[device]} has no parameter {key}")
        if str(drawn[key]) != str(value):
            fail(f"{name}: PCell {pcell_names[device]} drew {key} {drawn[key]!r}, not {value!r}")
    if variant.bbox().empty():
        fail(f"{name}: PCell {pcell_names[device]} drew nothing")
    if device == "sg13_hv_nmos":
        check_mos(name, variant, parameters)
    cell = layout.create_cell(cell_name(device, parameters))
    cell.copy_tree(variant)
    return cell


# The kit's nmosHV snaps gate length and finger width to its grid without a
# word, so both are measured on the drawn cell.
def check_mos(name, variant, parameters):
    fingers = int(parameters["ng"])
    gates = boxes(variant, "poly")
    if len(gates) != fingers:
        fail(f"{name}: PCell nmosHV drew {len(gates)} gates, not {fingers}")
    asked = {"gate length": microns(parameters["l"]), "finger width": microns(parameters["w"]) / fingers}
    drawn = {"gate length": [gate.width() for gate in gates],
             "finger width": [max(boxes(variant, "activ"), key=lambda box: box.area()).height()]}
    for what, values in drawn.items():
        for value in values:
            if abs(value - asked[what]) > 0.0005:
                fail(f"{name}: PCell nmosHV drew a {what} of {value:g} um, not {asked[what]:g} um")


# Parts of a wide MOS, the fewest that fit, larger parts first
def parts(layout, library, name, device, parameters):
    if device != "sg13_hv_nmos":
        return [parameters]
    fingers, width = int(parameters["ng"]), microns(parameters["w"])
    finger = width / fingers

    # Finger pitch and ends from small probes, so that no wide cell is drawn
    def probe(count):
        cell = layout.create_cell(pcell_names[device], library, dict(parameters, w=f"{finger * count:g}u", ng=count))
        extent = cell.dbbox().width()
        cell.delete()
        return extent

    one, two = probe(1), probe(2)
    if one > widest_um:
        fail(f"{name}: one finger is {one:g} um wide, over the {widest_um:g} um of a row")
    count = next(count for count in range(1, fingers + 1)
                 if one + (two - one) * (-(-fingers // count) - 1) <= widest_um)
    if count == 1:
        return [parameters]
    smaller, extra = divmod(fingers, count)
    counts = [smaller + 1] * extra + [smaller] * (count - extra)

    # Part widths keep the row's decimals, with more where a part needs them
    digits = len(parameters["w"][:-1].partition(".")[2])
    result = []
    for part in counts:
        value = finger * part
        places = digits
        while abs(float(f"{value:.{places}f}") - value) > 1e-9:
            places += 1
        result.append(dict(parameters, w=f"{value:.{places}f}u", ng=str(part)))
    return result


# Pin geometry for the Magic script
def boxes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(cell.layout().layer(*layers[layer])))
    return [polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.merged().each()]


def holding(cell, layer, text):
    layout = cell.layout()
    for shape in cell.shapes(layout.layer(*layers["text"])).each():
        if shape.is_text() and shape.text_string == text:
            point = shape.dtext.trans.disp
            found = [box for box in boxes(cell, layer) if box.contains(pya.DPoint(point.x, point.y))]
            if len(found) == 1:
                return found[0]
    fail(f"{cell.name}: no {layer} under the text {text}")


def pins(cell, device):
    if device == "npn13G2":
        return {"collector": holding(cell, "metal1", "C"), "base": holding(cell, "metal1", "B"),
                "emitter": holding(cell, "metal2", "E")}
    if device == "rppd":
        ends = sorted(boxes(cell, "metal1"), key=lambda box: box.bottom)
        if len(ends) != 2:
            fail(f"{cell.name}: a resistor with {len(ends)} metal ends")
        return {"ends": ends}
    return {"diffusions": sorted(boxes(cell, "metal1"), key=lambda box: box.left),
            "gates": sorted(boxes(cell, "poly"), key=lambda box: box.left),
            "active": max(boxes(cell, "activ"), key=lambda box: box.area())}


def tcl(value):
    if isinstance(value, pya.DBox):
        return "{" + " ".join(f"{round(number, 4):.10g}" for number in (value.left, value.bottom, value.right, value.top)) + "}"
    if isinstance(value, list):
        return "{" + " ".join(tcl(each) for each in value) + "}"
    return str(value)


def write_table(path, drawn, instances):
    lines = [f"# Written by layout/devices.py from {sizes_path}; pins in um, relative to each cell's origin.", "set devices {", "    cells {"]
    for name, (cell, device) in sorted(drawn.items()):
        entries = {"device": device, "bbox": cell.dbbox(), **pins(cell, device)}
        lines.append(f"        {name} {{")
        lines += [f"            {key} {tcl(value)}" for key, value in entries.items()]
        lines.append("        }")
    lines += ["    }", "    instances {"]
    lines += [f"        {name} {{{' '.join(cells)}}}" for name, cells in instances]
    lines += ["    }", "}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    if pya.Library.library_by_name("SG13_dev") is None:
        kit = os.path.join(os.environ.get("PDK_ROOT", "$PDK_ROOT"), "ihp-sg13g2", "libs.tech", "klayout")
        fail(f"no library SG13_dev; KLayout loads it at start from KLAYOUT_PATH={kit}")

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    drawn, instances = {}, []
    for name, device, parameters in read_rows():
        cells = []
        for part in parts(layout, "SG13_dev", name, device, parameters):
            cell = cell_name(device, part)
            if cell not in drawn:
                drawn[cell] = (draw(layout, "SG13_dev", name, device, part), device)
            cells.append(cell)
        instances.append((name, cells))

    # Drop the library proxies, keep only our static cells
    keep = {cell.cell_index() for cell, _ in drawn.values()}
    for cell in list(layout.each_cell()):
        if cell.cell_index() not in keep and cell.is_top():
            cell.prune_cell()

    os.makedirs(os.path.dirname(output_path) or ".", exist_ok=True)
    layout.write(output_path)
    if table_path:
        write_table(table_path, drawn, instances)
    for cell in sorted(drawn):
        box = drawn[cell][0].dbbox()
        print(f"{cell}: {box.width():.2f} x {box.height():.2f} um")


main()
