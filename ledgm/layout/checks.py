"""Layout checks on a written GDS: common centroid of matched groups, and the ports of a cell."""

from fractions import Fraction
from pathlib import Path

import klayout.db as db

POLY = (66, 20)
DIFF = (65, 20)
METALS = {68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
METAL_DRAWING = 20
METAL_LABEL = 5


class CheckError(Exception):
    pass


def read(gds_path):
    path = Path(gds_path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable ({error})") from None
    return layout


def top_cell(layout, top, gds_path):
    cell = layout.cell(top)
    if cell is None:
        raise CheckError(f"{gds_path}: no cell {top}")
    return cell


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# centroids

def _moments(region):
    """Area and first moments of a region in dbu, exact: twice the area, and six times the moments."""
    area2 = moment_x6 = moment_y6 = 0
    for polygon in region.each_merged():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for number, points in enumerate(contours):
            a = mx = my = 0
            for p, q in zip(points, points[1:] + points[:1]):
                cross = p.x * q.y - q.x * p.y
                a += cross
                mx += (p.x + q.x) * cross
                my += (p.y + q.y) * cross
            # the hull adds and every hole takes away, whichever way the contours run
            sign = (1 if a > 0 else -1) * (1 if number == 0 else -1)
            area2 += sign * a
            moment_x6 += sign * mx
            moment_y6 += sign * my
    return area2, moment_x6, moment_y6


def _device_centroid(layout, top, device, gds_path):
    unit = layout.cell(f"u_{device}")
    if unit is None:
        raise CheckError(f"{gds_path}: no cell u_{device} for device {device}")

    called = set(top.called_cells())
    for parent in unit.each_parent_cell():
        if parent != top.cell_index() and parent in called:
            raise CheckError(f"{gds_path}: u_{device} is placed in {layout.cell(parent).name}, "
                             f"not directly in {top.name}")

    gate = _region(layout, unit, POLY) & _region(layout, unit, DIFF)
    if gate.is_empty():
        raise CheckError(f"{gds_path}: u_{device} has no gate area (poly {POLY[0]}/{POLY[1]} over "
                         f"diff {DIFF[0]}/{DIFF[1]})")

    area2 = moment_x6 = moment_y6 = 0
    for instance in top.each_inst():
        if instance.cell_index != unit.cell_index():
            continue
        for trans in instance.cell_inst.each_cplx_trans():
            a, mx, my = _moments(gate.transformed(trans))
            area2 += a
            moment_x6 += mx
            moment_y6 += my
    if area2 == 0:
        raise CheckError(f"{gds_path}: {top.name} has no instance of u_{device}")
    return Fraction(moment_x6, 3 * area2), Fraction(moment_y6, 3 * area2)


def _centroids(layout, top, groups, gds_path):
    if not groups:
        raise CheckError("no groups to check")
    result = {}
    for group, devices in groups.items():
        if isinstance(devices, str) or len(devices) < 2:
            raise CheckError(f"group {group} must name two devices or more, not {devices!r}")
        result[group] = {device: _device_centroid(layout, top, device, gds_path) for device in devices}
    return result


def centroids(gds_path, top, groups):
    """Gate-area centroid of every device of every group, in um: {group: {device: (x, y)}}."""
    layout = read(gds_path)
    cell = top_cell(layout, top, gds_path)
    dbu = layout.dbu
    return {group: {device: (float(x) * dbu, float(y) * dbu) for device, (x, y) in points.items()}
            for group, points in _centroids(layout, cell, groups, gds_path).items()}


def centroid_errors(gds_path, top, groups, grid=0.005):
    """One line for every group whose device centroids spread by more than grid (um) in x or in y."""
    if grid < 0:
        raise ValueError(f"grid {grid} um is negative")
    layout = read(gds_path)
    cell = top_cell(layout, top, gds_path)
    dbu = Fraction(repr(layout.dbu))
    limit = Fraction(repr(grid)) / dbu

    errors = []
    for group, points in _centroids(layout, cell, groups, gds_path).items():
        xs = [x for x, _ in points.values()]
        ys = [y for _, y in points.values()]
        spread_x, spread_y = max(xs) - min(xs), max(ys) - min(ys)
        if spread_x <= limit and spread_y <= limit:
            continue
        where = ", ".join(f"{device} ({float(x * dbu):.4f}, {float(y * dbu):.4f})" for device, (x, y) in points.items())
        errors.append(f"{group}: centroids spread {float(spread_x * dbu):.4f} um in x and "
                      f"{float(spread_y * dbu):.4f} um in y, over {grid:g} um: {where}")
    return errors


# ports

def _labels(layout, cell):
    """Every text of the cell itself, by string: [(layer, datatype, point)]."""
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            point = db.Point(text.trans.disp.x, text.trans.disp.y)
            labels.setdefault(text.string, []).append((info.layer, info.datatype, point))
    return labels


def port_errors(gds_path, top, ports, edge_tolerance=0.0):
    """One line for every port that is not labelled exactly once on metal that reaches the cell edge."""
    if edge_tolerance < 0:
        raise ValueError(f"edge tolerance {edge_tolerance} um is negative")
    ports = list(dict.fromkeys(ports))
    if not ports:
        raise CheckError("no ports to check")
    layout = read(gds_path)
    cell = top_cell(layout, top, gds_path)
    dbu = layout.dbu
    tolerance = round(edge_tolerance / dbu)
    edge = cell.bbox()
    labels = _labels(layout, cell)
    metal = {}

    def um(point):
        return f"({point.x * dbu:g}, {point.y * dbu:g})"

    errors = []
    for port in ports:
        found = labels.get(port, [])
        if not found:
            errors.append(f"{port}: no label in {top}")
            continue
        if len(found) > 1:
            places = ", ".join(f"{layer}/{datatype} at {um(point)}" for layer, datatype, point in found)
            errors.append(f"{port}: {len(found)} labels in {top} ({places})")
            continue

        layer, datatype, point = found[0]
        if layer not in METALS or datatype not in (METAL_LABEL, METAL_DRAWING):
            errors.append(f"{port}: label on {layer}/{datatype} at {um(point)}, not on a metal label layer")
            continue
        name = METALS[layer]

        if layer not in metal:
            metal[layer] = _region(layout, cell, (layer, METAL_DRAWING)).merged()
        shape = next((polygon for polygon in metal[layer].each() if polygon.inside(point)), None)
        if shape is None:
            errors.append(f"{port}: label at {um(point)} is not on drawn {name}")
            continue

        box = shape.bbox()
        if not (abs(box.left - edge.left) <= tolerance or abs(box.right - edge.right) <= tolerance
                or abs(box.bottom - edge.bottom) <= tolerance or abs(box.top - edge.top) <= tolerance):
            errors.append(f"{port}: {name} under the label spans {box.to_dtype(dbu)}, "
                          f"which does not reach the edge of {top} at {edge.to_dtype(dbu)}")
    return errors
