import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LIBRARY = "SG13_dev"

DRAWING = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Substrate": (40, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN_PURPOSE = 2
TEXT_PURPOSE = 25


def um(value):
    return int(round(value * 1000))


class Sheet:
    """One top cell drawn from the kit's PCells, in micrometres."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def layer(self, name, purpose=0):
        number, _ = DRAWING[name]
        return self.layout.layer(number, purpose)

    def device(self, pcell, x, y, rotation=0, mirror=False, **params):
        # sizes go in as strings with units ('2u'); counts stay integers
        cell = self.layout.create_cell(pcell, LIBRARY, params)
        if cell is None:
            raise ValueError(f"{pcell}: no such PCell in {LIBRARY}")
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        return self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def shapes(self, instance, layer, purpose=0):
        """Merged shapes of one layer of a placed instance, as DBoxes in the top's frame."""
        region = db.Region(instance.cell.begin_shapes_rec(self.layer(layer, purpose)))
        region.transform(instance.cplx_trans)
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each_merged()),
                      key=lambda box: (box.left, box.bottom))

    def box(self, layer, x1, y1, x2, y2, purpose=0):
        self.top.shapes(self.layer(layer, purpose)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, x1, y1, x2, y2, width):
        """A straight wire, horizontal or vertical, centred on its end points."""
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, bottom, top, x, y, rows=2, columns=2):
        return self.device("via_stack", x, y, b_layer=bottom, t_layer=top,
                           vn_rows=rows, vn_columns=columns)

    def port(self, name, layer, x1, y1, x2, y2):
        """A port as signoff's LVS reads it: metal, the same shape as pin, and a text on it."""
        self.box(layer, x1, y1, x2, y2)
        self.box(layer, x1, y1, x2, y2, PIN_PURPOSE)
        text = db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.top.shapes(self.layer(layer, TEXT_PURPOSE)).insert(text)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
