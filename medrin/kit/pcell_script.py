import json
import sys

import pya


def fail(message):
    print(message, file=sys.stderr)
    raise SystemExit(1)


request = json.loads(open(request_path).read())  # noqa: F821, set by klayout -rd
layout = pya.Layout()
layout.technology_name = request["technology"]
library = pya.Library.library_by_name(request["library"])
if library is None:
    fail(f"library {request['library']} is not loaded")
if request["device"] not in library.layout().pcell_names():
    fail(f"library {request['library']} has no PCell {request['device']}")

top = layout.create_cell(request["cell"])
device = layout.create_cell(request["device"], request["library"], request["parameters"])
if device is None or device.bbox().empty():
    fail(f"PCell {request['device']} drew nothing")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)

# Leave the time out of the GDS, so that the same kit and parameters give the same bytes in the cache.
options = pya.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(output_path, options)  # noqa: F821, set by klayout -rd
