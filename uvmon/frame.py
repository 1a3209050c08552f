"""Rails, wells, implants, marker layers and boundary of a unithd row cell."""


def diffusion_spans(rules):
    """Room for the n and p diffusion, as ((lowest, highest), (lowest, highest)) in nm.

    The nfets start an end cap above the poly spacing shared with the row below. The pfets
    stay hvtp.4 below the hvtp band that runs along the top of every cell.
    """
    nwell = rules.nm("nwell_bottom")
    n_bottom = rules.nm("poly.2") // 2 + rules.nm("poly.8")
    p_top = rules.nm("height") - rules.nm("hvtp.1") - rules.nm("hvtp.4")
    return (n_bottom, nwell - rules.nm("difftap.9")), (nwell + rules.nm("difftap.8"), p_top)


def cell_width(rules, drawing, extra_sites=0, npc=()):
    """Width in whole sites that holds every shape with half its spacing, and the pfet gates hvtp.4 inside."""
    margins = {"diff.drawing": rules.nm("difftap.3") // 2, "poly.drawing": rules.nm("poly.2") // 2,
               "li1.drawing": rules.nm("li.3") // 2, "met1.drawing": rules.nm("m1.2") // 2,
               "npc.drawing": rules.nm("npc.2") // 2}
    extent = max(rect.x1 + margins[rect.layer] for rect in list(drawing.rects) + list(npc) if rect.layer in margins)
    nwell = rules.nm("nwell_bottom")
    p_diffusion = [rect for rect in drawing.on("diff.drawing") if rect.y0 >= nwell]
    p_gates = [rect for rect in drawing.on("poly.drawing")
               if any(rect.x0 < diff.x1 and diff.x0 < rect.x1 and rect.y0 < diff.y1 and diff.y0 < rect.y1
                      for diff in p_diffusion)]
    if p_gates:
        extent = max(extent, max(gate.x1 for gate in p_gates) + rules.nm("hvtp.4"))
    site = rules.nm("site_width")
    return (-(-extent // site) + extra_sites) * site


def pfet_finger_limit(rules):
    """Tallest pfet finger that fits the row, in nm."""
    low, high = diffusion_spans(rules)[1]
    return high - low


def add_frame(rules, drawing, width, rails):
    ground, power = rails
    height = rules.nm("height")
    overhang = rules.nm("nwell_overhang")

    # WELLS AND IMPLANTS
    drawing.add("nwell.drawing", -overhang, rules.nm("nwell_bottom"), width + overhang, height + overhang)
    drawing.add("nsdm.drawing", 0, -overhang, width, rules.nm("nsdm_top"))
    drawing.add("psdm.drawing", 0, rules.nm("psdm_bottom"), width, height + overhang)
    drawing.add("npc.drawing", 0, rules.nm("npc_bottom"), width, rules.nm("npc_top"))
    drawing.add("hvtp.drawing", 0, height - rules.nm("hvtp.1"), width, height)

    # RAILS
    half_rail, half_li = rules.nm("rail_width") // 2, rules.nm("rail_li_width") // 2
    size = rules.nm("ct.1_a")
    for net, y in ((ground, 0), (power, height)):
        drawing.add("met1.drawing", 0, y - half_rail, width, y + half_rail, net)
        drawing.add("li1.drawing", 0, y - half_li, width, y + half_li, net)
        x = rules.nm("track_offset_x") - size // 2
        while x + size <= width:
            drawing.add("mcon.drawing", x, y - size // 2, x + size, y + size // 2, net)
            x += rules.nm("track_pitch_x")

    # MARKERS
    drawing.add("areaid.standardc", 0, 0, width, height)
    drawing.add("prBoundary.boundary", 0, 0, width, height)


def add_supply_pins(rules, drawing, width, rails, wells):
    ground, power = rails
    well_ground, well_power = wells
    height = rules.nm("height")
    half_rail = rules.nm("rail_width") // 2
    label_x = rules.nm("track_offset_x")
    for net, y in ((ground, 0), (power, height)):
        drawing.add("met1.pin", 0, y - half_rail, width, y + half_rail, net)
        drawing.label("met1.label", net, label_x, y)
    overhang = rules.nm("nwell_overhang")
    drawing.add("nwell.pin", -overhang, rules.nm("nwell_bottom"), width + overhang, height + overhang, well_power)
    drawing.label("nwell.label", well_power, label_x, height)
    half_li = rules.nm("rail_li_width") // 2
    drawing.add("pwell.pin", label_x - half_li, -half_li, label_x + half_li, half_li, well_ground)
    drawing.label("pwell.label", well_ground, label_x, 0)

