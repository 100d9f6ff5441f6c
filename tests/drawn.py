import json

from fuslc.kitcells import SHAPES, generate_gds, run_klayout
from fuslc.layout import Rect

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
    gds = generate_gds(command, "probe", folder)
    result = folder / "probe.json"
    run_klayout(READ_SCRIPT, folder / "read.py",
                {"gds": gds, "layers": json.dumps(layers), "result": result}, [result])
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
