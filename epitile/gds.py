import klayout.db as kdb

from .kit import Kit


def write_gds(placement, path, kit=None):
    """GDS of a placement, with no timestamps and a fixed cell order."""
    kit = kit or Kit()
    placement.check()
    layout = kdb.Layout()
    layout.dbu = 0.001
    cells = {}
    top = draw_cell(layout, placement, kit, cells, top=True)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_write_cell_properties = False
    options.select_all_layers()
    layout.write(str(path), options)
    return top


def draw_cell(layout, placement, kit, cells, top=False):
    if placement.name in cells:
        return cells[placement.name]
    cell = layout.create_cell(placement.name)
    cells[placement.name] = cell
    layer_index = {}

    def index(name):
        if name not in layer_index:
            number, datatype = kit.layer(name)
            layer_index[name] = layout.layer(number, datatype)
        return layer_index[name]

    for shape in placement.shapes:
        box = shape.box
        cell.shapes(index(shape.layer)).insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
    # names only in the top cell, so that a tile's port names never join nets across its instances
    for pin in placement.pins if top else ():
        metal = pin.layer.split(".")[0]
        box = pin.box
        cell.shapes(index(f"{metal}.pin")).insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
        centre = kdb.Trans((box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2)
        cell.shapes(index(f"{metal}.text")).insert(kdb.Text(pin.name, centre))
    for label in placement.labels:
        metal = label.layer.split(".")[0]
        box = label.box
        centre = kdb.Trans((box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2)
        cell.shapes(index(f"{metal}.text")).insert(kdb.Text(label.name, centre))
    if placement.boundary:
        box = placement.boundary
        cell.shapes(index("prBoundary.boundary")).insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
    for child in placement.children:
        sub = draw_cell(layout, child.placement, kit, cells)
        flip = {(False, False): kdb.Trans.R0, (True, False): kdb.Trans.M90,
                (False, True): kdb.Trans.M0, (True, True): kdb.Trans.R180}[(child.flip_x, child.flip_y)]
        turn = kdb.Trans(kdb.Trans.R90 if child.rotate else kdb.Trans.R0, 0, 0)
        trans = kdb.Trans(child.dx, child.dy) * kdb.Trans(flip, 0, 0) * turn
        cell.insert(kdb.CellInstArray(sub.cell_index(), trans))
    return cell
