"""Gate and diffusion area on each net of a drawing, for the LEF's antenna figures."""

import gdstk


class AntennaError(Exception):
    """The drawing's diffusion cannot be given to nets."""


def _polygons(rects):
    return [gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1)) for rect in rects]


def _area(polygons):
    return round(sum(polygon.area() for polygon in polygons))


def gate_area(drawing, net):
    """Poly of the net over diffusion, in nm^2."""
    poly = gdstk.boolean(_polygons(drawing.on("poly.drawing", net)), [], "or")
    return _area(gdstk.boolean(poly, _polygons(drawing.on("diff.drawing")), "and"))


def diffusion_areas(drawing):
    """Source and drain diffusion of every contacted net, in nm^2.

    Diffusion outside the poly falls into islands, and each island takes the net of the
    licons that stand on it. An island without a licon belongs to no net.
    """
    islands = gdstk.boolean(_polygons(drawing.on("diff.drawing")), _polygons(drawing.on("poly.drawing")), "not")
    contacts = drawing.on("licon1.drawing")
    centres = [((cut.x0 + cut.x1) / 2, (cut.y0 + cut.y1) / 2) for cut in contacts]
    areas = {}
    for island in islands:
        nets = {cut.net for cut, inside in zip(contacts, gdstk.inside(centres, island)) if inside}
        if len(nets) > 1:
            x0, y0 = island.bounding_box()[0]
            raise AntennaError(f"diffusion at ({x0 / 1000}, {y0 / 1000}) joins nets {sorted(nets)}")
        if nets:
            net = nets.pop()
            areas[net] = areas.get(net, 0) + round(island.area())
    return areas
