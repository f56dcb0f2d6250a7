# ------------------------------------------------------------------------------
# kit.py   SG13G2 PCells and drawing layers for the layout scripts
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.db as db

TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path.insert(0, str(TECH / "python"))
sys.path.insert(0, str(TECH / "python/pycell4klayout-api/source/python"))

import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parents[1]

# ==============================================================================
# Layers
# ==============================================================================

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Metal2.text": (10, 25),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Metal3.pin":  (30, 2),
    "Metal3.text": (30, 25),
    "NWell":       (31, 0),
}


# ==============================================================================
# Cell being drawn
# ==============================================================================

class Sheet:
    """A top cell, drawn in micrometres."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def device(self, pcell, x, y, rotate=0, mirror=False, **params):
        """Place one kit PCell with its origin at (x, y); returns its bounding box."""
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {pcell}")
        transform = db.DCplxTrans(1.0, rotate, mirror, x, y)
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), transform))
        return instance.dbbox()

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pin(self, metal, name, x1, y1, x2, y2):
        """Port: metal with its pin shape and a label in the top cell."""
        self.box(metal, x1, y1, x2, y2)
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        text = db.DText(name, db.DTrans(0.5 * (x1 + x2), 0.5 * (y1 + y2)))
        self.top.shapes(self.layer(f"{metal}.text")).insert(text)

    def write(self, path):
        path = ROOT / path
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path
