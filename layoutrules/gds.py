from pathlib import Path

import klayout.db as db

from .layers import NAMES


class LayoutError(Exception):
    pass


class Cell:
    def __init__(self, path, name=None):
        path = Path(path)
        if not path.is_file():
            raise LayoutError(f"{path}: no such file")

        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"{path}: unreadable: {error}") from None

        if name is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = ", ".join(sorted(cell.name for cell in tops)) or "none"
                raise LayoutError(f"{path}: top cells {names}; name one with --cell")
            self.cell = tops[0]
        else:
            self.cell = self.layout.cell(name)
            if self.cell is None:
                raise LayoutError(f"{path}: no cell {name}")
        self.name = self.cell.name
        self.dbu = self.layout.dbu

    def region(self, layer, required=False):
        index = self.layout.find_layer(*layer)
        if index is None:
            region = db.Region()
        else:
            region = db.Region(self.cell.begin_shapes_rec(index))
            region.merge()
        if required and region.is_empty():
            raise LayoutError(f"cell {self.name} has no {NAMES[layer]} ({layer[0]}/{layer[1]})")
        return region

    def units(self, microns):
        return round(microns / self.dbu)

    def microns(self, units):
        return units * self.dbu
