import json

from fuslc.kitcells import SHAPES, run_klayout
from fuslc.layout import Rect, run_magic

READ_SCRIPT = SHAPES + """
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
found = {}
for name, (layer, datatype) in json.loads(layers).items():
    found[name] = boxes(layout, top, layer, datatype, merged=True)
with open(result, "w") as handle:
    json.dump(found, handle)
"""


def generated_shapes(command, layers, folder):
    """Merged boxes of each layer of one kit generator call placed at the origin, in um."""
    (folder / "draw.tcl").write_text(
        "load probe -silent\n"
        "box 0 0 0 0\n"
        f"{command}\n"
        "select top cell\n"
        "gds write probe.gds\n"
        'puts "fuslc: layout written"\n'
        "quit -noprompt\n")
    run_magic("draw.tcl", folder, ["probe.gds"])
    result = folder / "probe.json"
    run_klayout(READ_SCRIPT, folder / "read.py",
                {"gds": folder / "probe.gds", "layers": json.dumps(layers), "result": result},
                [result])
    return {name: [Rect(*(round(value, 4) for value in box)) for box in boxes]
            for name, boxes in json.loads(result.read_text()).items()}


def read_layer(gds, layer, datatype, folder):
    """Merged boxes of one layer of a built cell's GDS, in um."""
    result = folder / "layer.json"
    run_klayout(READ_SCRIPT, folder / "read_layer.py",
                {"gds": gds, "layers": json.dumps({"layer": [layer, datatype]}),
                 "result": result}, [result])
    return [Rect(*(round(value, 4) for value in box))
            for box in json.loads(result.read_text())["layer"]]
