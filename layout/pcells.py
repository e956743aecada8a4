# klayout -zz -r layout/pcells.py -rd devices=devices.json -rd out=devices.gds
# needs KLAYOUT_PATH set to the kit's klayout folder, so that SG13_dev is loaded
import json
import sys

import pya


def fail(message):
    print("pcells.py: " + message, file=sys.stderr)
    sys.exit(1)


requests = json.load(open(devices))  # noqa: F821 (set by -rd)
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
if pya.Library.library_by_name("SG13_dev") is None:
    fail("library SG13_dev is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

# pin shapes and texts only annotate the PCell, and would turn into stray ports
# once the device sits inside a larger cell
for request in requests:
    params = {key: request[key] for key in ("w", "l", "ng") if key in request}
    variant = layout.create_cell(request["pcell"], "SG13_dev", params)
    if variant is None:
        fail("PCell %s did not draw" % request["pcell"])
    cell = layout.create_cell(request["cell"])
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        if layout.get_info(index).datatype == 2:
            shapes.clear()
            continue
        texts = [shape for shape in shapes.each(pya.Shapes.STexts)]
        for shape in texts:
            shapes.erase(shape)

wanted = {request["cell"] for request in requests}
for index in [cell.cell_index() for cell in layout.each_cell() if cell.name not in wanted]:
    layout.delete_cell(index)

options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)  # noqa: F821 (set by -rd)
