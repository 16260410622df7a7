# Boxes, vias and the kit's PCells, shared by the block scripts in this folder
import pya

# drawing rules shared by the blocks, um
VIA = 0.19
DEVICE_GAP = 0.42
TAP_GAP = 0.8
PAD = 0.29
PAD_LONG = 0.34
STUB = 0.2
PITCH = 0.52
GATE_DROP = 0.36
FIRST_TRACK = 0.9
TRACK_GAP = 0.6
RISER_PITCH = 0.52


class LayoutError(Exception):
    pass


class Drawing:
    """One block's layout. Shapes go into `cell`, which is the top cell unless a script
    draws part of the block in a cell of its own first."""

    def __init__(self, name, layers, pad, captured=("activ", "gatpoly", "metal1")):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cell = self.top
        self.layers = {layer: self.layout.layer(*number) for layer, number in layers.items()}
        self.pad_size = pad
        self.captured = captured
        self.pcells = {}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layers[layer]).insert(pya.DBox(left, bottom, right, top))

    def pad(self, layer, x, y, width=None, height=None):
        width = self.pad_size if width is None else width
        height = self.pad_size if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, layer, x, y, size=VIA):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params):
        """The kit's PCell and the bounding boxes of its captured layers, made once for each
        set of parameters."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"the kit has no PCell {name}")
            shapes = {}
            for layer in self.captured:
                region = pya.Region(cell.begin_shapes_rec(self.layers[layer]))
                shapes[layer] = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()]
            self.pcells[key] = (cell, shapes)
        return self.pcells[key]

    def place(self, cell, x, y=0.0):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def label(self, net, x, y, layer):
        self.cell.shapes(self.layers[layer]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))


def micron(value):
    return f"{value:.3f}u"
