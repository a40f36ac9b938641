# Layout helpers on the SG13G2 PCells

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(KLAYOUT), str(KLAYOUT / "pycell4klayout-api" / "source" / "python")]

# The PCell library writes and deletes <module>_pre.py in the temporary folder, so
# parallel runs race in /tmp. Give this process a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LIBRARY = "SG13_dev"

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "salblock": (28, 0),
    "metal1": (8, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "nbulay": (32, 0),
    "mim": (36, 0),
    "substrate": (40, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
    "extblock": (111, 0),
    "text": (63, 0),
}

# names of the routing layers in the via_stack PCell
STACK_NAMES = {
    "activ": "Activ",
    "gatpoly": "GatPoly",
    "metal1": "Metal1",
    "metal2": "Metal2",
    "metal3": "Metal3",
    "metal4": "Metal4",
    "metal5": "Metal5",
    "topmetal1": "TopMetal1",
    "topmetal2": "TopMetal2",
}

PIN_DATATYPE = 2
LABEL_DATATYPE = 25


class BuildError(Exception):
    pass


def dbu(value):
    """Micrometres to database units (1 nm)."""
    return int(round(value * 1000))


def layer(cell, name, datatype=None):
    number, drawing = LAYERS[name]
    return cell.layout().layer(number, drawing if datatype is None else datatype)


class Placed:
    """An instance in the top cell, with its shapes in top-cell micrometres."""

    def __init__(self, top, instance, kind):
        self.top = top
        self.instance = instance
        self.kind = kind

    def region(self, name, datatype=None):
        cell = self.instance.cell
        index = layer(self.top, name, datatype)
        return pya.Region(cell.begin_shapes_rec(index)).transformed(self.instance.trans).merged()

    def boxes(self, name, datatype=None):
        """Merged shapes of one layer as DBoxes, left to right, then bottom to top."""
        unit = self.top.layout().dbu
        found = [polygon.bbox().to_dtype(unit) for polygon in self.region(name, datatype).each()]
        return sorted(found, key=lambda box: (round(box.left, 3), round(box.bottom, 3)))

    @property
    def bbox(self):
        return self.instance.bbox().to_dtype(self.top.layout().dbu)


def new_layout(name):
    """A layout of 1 nm grid and its top cell."""
    layout = pya.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


_variants = {}


def pcell(top, kind, params, x=0.0, y=0.0, rotation=0, mirror=False):
    """Place one kit PCell at (x, y) um, turned by a multiple of 90 degrees; sizes go as strings such as "4u"."""
    layout = top.layout()
    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        raise BuildError(f"the kit's PCell library {LIBRARY} did not load")
    declaration = library.layout().pcell_declaration(kind)
    if declaration is None:
        raise BuildError(f"the kit has no PCell {kind}")
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = sorted(set(params) - known)
    if unknown:
        raise BuildError(f"{kind}: unknown parameters {unknown}, which the PCell would ignore")
    key = (id(layout), kind, tuple(sorted((name, str(value)) for name, value in params.items())))
    cell = _variants.get(key)
    if cell is None:
        cell = layout.create_cell(kind, LIBRARY, params)
        if cell is None or cell.bbox().empty():
            raise BuildError(f"{kind} {params}: the PCell drew nothing")
        _variants[key] = cell
    trans = pya.Trans(rotation // 90, mirror, dbu(x), dbu(y))
    instance = top.insert(pya.CellInstArray(cell.cell_index(), trans))
    return Placed(top, instance, kind)


def box(top, name, x1, y1, x2, y2, datatype=None):
    shape = pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))
    if shape.empty() or shape.width() == 0 or shape.height() == 0:
        raise BuildError(f"empty {name} box at ({x1}, {y1}, {x2}, {y2})")
    top.shapes(layer(top, name, datatype)).insert(shape)
    return shape


def wire(top, name, points, width):
    """Straight segments between the points, each extended by half the width at its ends."""
    if len(points) < 2:
        raise BuildError(f"a {name} wire needs two points")
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise BuildError(f"{name} wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        box(top, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


STACK_ORDER = ["activ", "gatpoly", "metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
LANDING = 0.4


def via(top, bottom, upper, x, y, columns=1, rows=1):
    """A kit via stack centred at (x, y), from one routing layer up to another."""
    params = {"b_layer": STACK_NAMES[bottom], "t_layer": STACK_NAMES[upper], "vn_columns": columns, "vn_rows": rows}
    placed = pcell(top, "via_stack", params, x, y)

    # Pad the metals inside the stack: the PCell draws them below the minimum area.
    inside = STACK_ORDER[STACK_ORDER.index(bottom) + 1:STACK_ORDER.index(upper)]
    for name in inside:
        if name.startswith("metal"):
            box(top, name, x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)
    return placed


def label(top, name, text, x, y):
    """A net name on a metal's label layer, which extraction keeps."""
    index = layer(top, name, LABEL_DATATYPE)
    top.shapes(index).insert(pya.Text(text, pya.Trans(dbu(x), dbu(y))))


def pin(top, name, text, x1, y1, x2, y2):
    """A port: the metal, its pin shape and its label, in the top cell."""
    box(top, name, x1, y1, x2, y2)
    box(top, name, x1, y1, x2, y2, PIN_DATATYPE)
    label(top, name, text, (x1 + x2) / 2, (y1 + y2) / 2)


def nwell(top, x1, y1, x2, y2):
    return box(top, "nwell", x1, y1, x2, y2)


def ptap(top, x, y, width, length):
    """A substrate tie of the kit, lower left corner at (x, y)."""
    return pcell(top, "ptap1", {"w": f"{width}u", "l": f"{length}u"}, x, y)


def ntap(top, x, y, width, length):
    """An n-well tie of the kit, lower left corner at (x, y); draw the well around it."""
    return pcell(top, "ntap1", {"w": f"{width}u", "l": f"{length}u"}, x, y)


def write(layout, top, path):
    """Write the top cell and its children; refuse an empty one."""
    if top.bbox().empty():
        raise BuildError(f"{top.name} is empty")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(path), options)
    return path
