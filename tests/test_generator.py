import re
import time
from pathlib import Path

import gdstk
import pytest

from uvmon import cell, devices, placer, router
from uvmon.devices import DeviceError, Drawing
from uvmon.schematic import SchematicError
from uvmon.tech import LAYERS, RULES_FILE, RuleError, Rules

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "generator"


@pytest.fixture(scope="module")
def rules():
    return Rules()


def build_into(tmp_path, cell_dir, rules_file=None):
    return cell.build(cell_dir, tmp_path / "gds", tmp_path / "lef", rules_file)


def written(tmp_path):
    return sorted(path.name for path in tmp_path.rglob("*") if path.is_file())


# REFUSALS
def test_device_under_model_limit_is_refused(tmp_path):
    with pytest.raises(DeviceError, match="nfet_01v8 of width 0.36 um is under its model limit of 0.42 um"):
        build_into(tmp_path, CASES / "narrow")
    assert written(tmp_path) == []


def test_device_at_model_limit_is_drawn(rules):
    assert devices.check_device(rules, "MN0", "nfet_01v8", 0.42, 0.15) == ("n", None)
    with pytest.raises(DeviceError, match="MP0: pfet_01v8 of width 0.415 um is under"):
        devices.check_device(rules, "MP0", "pfet_01v8", 0.415, 0.15)


def test_device_off_the_grid_is_refused(tmp_path):
    with pytest.raises(DeviceError, match=r"MN0: nfet_01v8 of width 0\.4225 um is off the 0\.005 um grid"):
        build_into(tmp_path, CASES / "off_grid")
    assert written(tmp_path) == []


@pytest.mark.parametrize("width", [0.4225, 0.4251])
def test_width_off_the_grid_is_named(rules, width):
    assert rules.grid == 5
    with pytest.raises(DeviceError, match=rf"MN3: nfet_01v8 of width {width} um is off the 0\.005 um grid"):
        devices.check_device(rules, "MN3", "nfet_01v8", width, 0.15)


def test_length_off_the_grid_is_named(rules):
    with pytest.raises(DeviceError, match=r"MP1: pfet_01v8 of length 0\.1502 um is off the 0\.005 um grid"):
        devices.check_device(rules, "MP1", "pfet_01v8", 0.595, 0.1502)


def test_unknown_device_is_refused(tmp_path):
    with pytest.raises(DeviceError, match="unknown device nokit_nfet"):
        build_into(tmp_path, CASES / "unknown")
    assert written(tmp_path) == []


def test_missing_rule_is_named(tmp_path):
    table = tmp_path / "rules.toml"
    table.write_text(RULES_FILE.read_text().replace('"poly.8" = 0.13\n', ""))
    with pytest.raises(RuleError, match=r"rule poly\.8 is missing"):
        build_into(tmp_path / "out", ROOT / "cells" / "uvmon_inv_1", table)
    assert not (tmp_path / "out").exists()


def test_garbled_table_is_refused(tmp_path):
    table = tmp_path / "rules.toml"
    table.write_text(RULES_FILE.read_text().replace('"poly.2" = 0.21', '"poly.2" = 0.21 0.22'))
    with pytest.raises(RuleError, match="garbled"):
        build_into(tmp_path / "out", ROOT / "cells" / "uvmon_inv_1", table)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("case, message", [
    ("unclosed", "subcircuit unclosed has no .ENDS"),
    ("nested", "subcircuit nested_spare opens before nested is closed by .ENDS"),
    ("stray_ends", ".ENDS with no subcircuit open"),
    ("twice", "subcircuit twice is defined twice"),
])
def test_unbalanced_subcircuit_is_refused(tmp_path, case, message):
    schematic = CASES / case / f"{case}.cdl"
    with pytest.raises(SchematicError) as caught:
        build_into(tmp_path, CASES / case)
    assert str(caught.value) == f"{schematic}: {message}"
    assert written(tmp_path) == []


def test_missing_schematic_is_refused(tmp_path):
    folder = tmp_path / "lonely"
    folder.mkdir()
    (folder / "lonely.py").write_text('ORDER = [("MN0", "MP0")]\n')
    with pytest.raises(SchematicError, match="not found"):
        build_into(tmp_path / "out", folder)


def test_cli_reports_each_failure(tmp_path, capsys):
    status = cell.main([str(CASES / "narrow"), str(ROOT / "cells" / "uvmon_inv_1"),
                        "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")])
    assert status == 1
    assert "narrow: DeviceError" in capsys.readouterr().err
    assert (tmp_path / "gds" / "uvmon_inv_1.gds").is_file()


# PRIMITIVES
def test_contact_column_counts_and_enclosure(rules):
    drawing = Drawing()
    bottom, top = devices.contact_column(rules, drawing, 0, 0, 420, "d")
    cuts = drawing.on("licon1.drawing")
    assert len(cuts) == 1
    assert bottom >= rules.nm("licon.5c") and 420 - top >= rules.nm("licon.5c")
    drawing = Drawing()
    devices.contact_column(rules, drawing, 0, 0, 1000, "d", "high")
    cuts = sorted(drawing.on("licon1.drawing"), key=lambda rect: rect.y0)
    assert len(cuts) == 3
    assert 1000 - cuts[-1].y1 == rules.nm("licon.5c")
    assert cuts[1].y0 - cuts[0].y1 == rules.nm("licon.2")
    with pytest.raises(DeviceError, match="no licon fits"):
        devices.contact_column(rules, Drawing(), 0, 0, 280, "d")


def test_poly_contact_and_mcon_enclosures(rules):
    drawing = Drawing()
    pad = devices.poly_contact(rules, drawing, 100, 100, "a")
    assert (100 - pad.x0, 100 - pad.y0) == (rules.nm("licon.8"), rules.nm("licon.8a"))
    metal = devices.mcon_stack(rules, drawing, 0, 0, "a", "y")
    assert (0 - metal.x0, 0 - metal.y0) == (rules.nm("791_m1.4"), rules.nm("m1.5"))


def test_tap_has_contacts_and_implant(rules):
    drawing = Drawing()
    li = devices.tap(rules, drawing, "n", 0, 0, 340, 600, "VNB")
    assert drawing.on("psdm.drawing") and drawing.on("licon1.drawing")
    assert li.net == "VNB"
    with pytest.raises(DeviceError, match="too small"):
        devices.tap(rules, Drawing(), "p", 0, 0, 200, 300, "VPB")


# PLACER
KINDS = {"nfet_01v8": "n", "pfet_01v8": "p"}.get


@pytest.fixture(scope="module")
def inverter():
    _, schematic, recipe = cell.load(ROOT / "cells" / "uvmon_inv_4")
    return schematic, recipe["ORDER"]


def row_devices(columns, kind):
    return [column.device(kind) for column in columns if column.device(kind) is not None]


def test_placer_turns_devices_to_share_diffusion(inverter):
    schematic, order = inverter
    columns = placer.place(schematic, order, KINDS)
    assert [(column.nmos and column.nmos.name, column.pmos.name) for column in columns] == order
    for kind, width in (("n", 420), ("p", 595)):
        row = row_devices(columns, kind)
        assert all(first.right == second.left for first, second in zip(row, row[1:]))
        for device in row:
            transistor = schematic.transistor(device.name)
            assert {device.left, device.right} == {transistor.source, transistor.drain}
            assert (device.gate, device.width) == ("A", width)


def test_placer_puts_the_rails_at_the_row_ends(inverter):
    schematic, order = inverter
    columns = placer.place(schematic, order, KINDS)
    assert [(device.left, device.right) for device in row_devices(columns, "n")] == [("VGND", "Y"), ("Y", "VGND")] * 2
    assert [(device.left, device.right) for device in row_devices(columns, "p")] == [("VPWR", "Y"), ("Y", "VPWR")] * 4


@pytest.mark.parametrize("change, message", [
    (lambda order: [("MP0", "MN0")] + order[1:], r"MP0 \(pfet_01v8\) is placed in the n row"),
    (lambda order: order + [("MN0", None)], "MN0 is placed twice"),
    (lambda order: order[:-1], "recipe leaves out MP7"),
])
def test_placer_refuses_a_bad_order(inverter, change, message):
    schematic, order = inverter
    with pytest.raises(placer.PlacementError, match=message):
        placer.place(schematic, change(order), KINDS)


def test_gap_in_a_row_is_built(tmp_path, rules):
    # The nfets meet on VGND, so their diffusion runs on under the pfet-only column.
    build_into(tmp_path, CASES / "gap")
    top = gdstk.read_gds(str(tmp_path / "gds" / "gap.gds")).top_level()[0]
    diffusion = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == LAYERS["diff.drawing"]]
    islands = gdstk.boolean(diffusion, [], "or")
    n_row = [island for island in islands if island.bounding_box()[1][1] < rules.um("nwell_bottom")]
    assert len(n_row) == 1


# WHOLE CELLS
@pytest.mark.parametrize("name, sites", [("uvmon_inv_1", 3), ("uvmon_inv_4", 9)])
def test_inverters_fill_the_row_template(tmp_path, rules, name, sites):
    width = build_into(tmp_path, ROOT / "cells" / name)
    assert width == sites * rules.nm("site_width")
    library = gdstk.read_gds(str(tmp_path / "gds" / f"{name}.gds"))
    top = library.top_level()[0]
    labels = {label.text for label in top.labels}
    assert labels == {"A", "Y", "VGND", "VPWR", "VNB", "VPB"}
    boundary = [p for p in top.polygons if (p.layer, p.datatype) == (236, 0)]
    (x0, y0), (x1, y1) = boundary[0].bounding_box()
    assert (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)) == (0, 0, width / 1000, rules.um("height"))
    lef = (tmp_path / "lef" / f"{name}.lef").read_text()
    assert f"SIZE {width / 1000:.3f} BY 2.720 ;" in lef
    committed = (ROOT / "cells" / name / f"{name}.lef").read_text()
    assert lef == committed, "committed LEF is stale: run make views"


def test_rebuild_is_byte_identical(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    build_into(first, ROOT / "cells" / "uvmon_inv_1")

    # Without a fixed timestamp the GDS header takes the clock's second.
    time.sleep(1.1)
    build_into(second, ROOT / "cells" / "uvmon_inv_1")

    for view in ("gds/uvmon_inv_1.gds", "lef/uvmon_inv_1.lef"):
        assert (first / view).read_bytes() == (second / view).read_bytes(), f"{view} differs between builds"


# ROUTER
def test_access_point_is_reached_with_the_least_li1(rules):
    drawing = Drawing()
    drawing.add("li1.drawing", 300, 700, 470, 1400, "A")
    x, y, area = router.reserve_access(rules, drawing, "A", [230, 690], [850, 1190], 1380)
    assert (x, y) == (230, 1190)
    assert any(rect.x0 <= 230 - rules.nm("li.1") // 2 for rect in drawing.on("li1.drawing", "A"))
    assert area.net == "A" and area.x0 < 230 < area.x1 and area.y0 < 1190 < area.y1
    crowded = Drawing()
    crowded.add("li1.drawing", 300, 700, 470, 1400, "A")
    crowded.add("li1.drawing", 0, 0, 100, 2000, "B")
    crowded.add("li1.drawing", 600, 0, 700, 2000, "C")
    with pytest.raises(router.RoutingError, match="pin A has no access point"):
        router.reserve_access(rules, crowded, "A", [230, 690], [850, 1190], 1380)


def test_pad_access_grows_a_strip_over_its_pads(rules):
    drawing = Drawing()
    drawing.add("li1.drawing", 155, 800, 325, 1325, "A")
    assert router.pad_access(rules, drawing, "A", [230, 690], [850, 1190], 1380) == []
    assert drawing.rects[-1] == devices.Rect("li1.drawing", 145, 765, 325, 1325, "A")


@pytest.mark.parametrize("top, refused", [(595, []), (600, [(230, 850)])])
def test_pad_access_keeps_li3_to_another_net(rules, top, refused):
    drawing = Drawing()
    drawing.add("li1.drawing", 155, 800, 325, 1325, "A")
    drawing.add("li1.drawing", 0, 300, 400, top, "VGND")
    assert router.pad_access(rules, drawing, "A", [230], [850, 1190], 1380) == refused
    assert min(rect.y0 for rect in drawing.on("li1.drawing", "A")) - top >= rules.nm("li.3")


@pytest.mark.parametrize("top, refused", [(595, []), (600, [(230, 850)])])
def test_pad_access_leaves_no_narrow_gap_in_its_own_net(rules, top, refused):
    drawing = Drawing()
    drawing.add("li1.drawing", 155, 800, 325, 1325, "A")
    drawing.add("li1.drawing", 100, 300, 400, top, "A")
    assert router.pad_access(rules, drawing, "A", [230], [850], 1380) == refused


@pytest.mark.parametrize("track, refused", [(170, []), (165, [(165, 1190)])])
def test_pad_access_keeps_half_li3_from_the_side(rules, track, refused):
    drawing = Drawing()
    drawing.add("li1.drawing", 90, 1000, 260, 1400, "A")
    assert router.pad_access(rules, drawing, "A", [track], [1190], 1380) == refused
    assert min(rect.x0 for rect in drawing.on("li1.drawing", "A")) >= rules.nm("li.3") // 2


@pytest.mark.parametrize("bar, column, grown", [
    ((0, 800, 2000, 970), (1465, 600, 1635, 1200), (1465, 600, 1695, 1200)),
    ((1300, 800, 1800, 970), (1465, 300, 1635, 2025), (1300, 765, 1800, 970)),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_pad_access_takes_the_smaller_growth(rules, bar, column, grown, reverse):
    drawing = Drawing()
    for box in (column, bar) if reverse else (bar, column):
        drawing.add("li1.drawing", *box, "Y")
    assert router.pad_access(rules, drawing, "Y", [1610], [850], 4140) == []
    assert drawing.rects[-1] == devices.Rect("li1.drawing", *grown, "Y")


def test_maximal_rectangles_and_cover():
    cross = [(0, 400, 1000, 600), (400, 0, 600, 1000)]
    assert router.maximal_rectangles(cross) == [(0, 400, 1000, 600), (400, 0, 600, 1000)]
    step = [(0, 0, 200, 1000), (0, 0, 500, 300)]
    assert router.maximal_rectangles(step) == [(0, 0, 200, 1000), (0, 0, 500, 300)]
    assert router.covered((0, 200, 500, 300), step)
    assert router.covered((100, 0, 200, 1000), step)
    assert not router.covered((100, 0, 205, 1000), step)
    assert not router.covered((0, 0, 500, 305), step)


# PINS AND LEF
def lef_pin_boxes(text, pin):
    """RECTs of one PIN of a LEF macro, in nm."""
    block = re.search(rf"^  PIN {pin}$(.*?)^  END {pin}$", text, re.M | re.S)
    assert block, f"no PIN {pin}"
    return [tuple(round(float(value) * 1000) for value in match)
            for match in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block[1])]


@pytest.mark.parametrize("name", ["uvmon_inv_1", "uvmon_inv_4"])
def test_every_pad_on_a_pin_track_lies_inside_the_pin(tmp_path, rules, name):
    # Checked point by point on the grid, apart from the router's own geometry.
    width = build_into(tmp_path, ROOT / "cells" / name)
    lef = (tmp_path / "lef" / f"{name}.lef").read_text()
    half, step = rules.nm("ct.1_a") // 2, rules.grid
    for pin in ("A", "Y"):
        boxes = lef_pin_boxes(lef, pin)

        def inside(x, y):
            return any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for box in boxes)

        crossings = [(x, y) for x in range(rules.nm("track_offset_x"), width, rules.nm("track_pitch_x"))
                     for y in range(rules.nm("track_offset_y"), rules.nm("height"), rules.nm("track_pitch_y"))
                     if inside(x, y)]
        assert crossings, f"pin {pin} of {name} holds no track crossing"
        for x, y in crossings:
            assert all(inside(pad_x, pad_y) for pad_x in range(x - half, x + half + 1, step)
                       for pad_y in range(y - half, y + half + 1, step)), f"pad at ({x}, {y}) hangs over pin {pin}"


def test_lef_has_the_kit_header_and_footer(tmp_path):
    build_into(tmp_path, ROOT / "cells" / "uvmon_inv_1")
    lines = (tmp_path / "lef" / "uvmon_inv_1.lef").read_text().splitlines()
    assert lines[:4] == ["VERSION 5.7 ;", '  DIVIDERCHAR "/" ;', '  BUSBITCHARS "[]" ;', "MACRO uvmon_inv_1"]
    assert lines[-2:] == ["END uvmon_inv_1", "END LIBRARY"]


def lef_layer_boxes(block, layer):
    """RECTs under one LAYER of a PORT or OBS block, in nm."""
    section = re.search(rf"LAYER {layer} ;\n(.*?)(?=\n\s*(?:LAYER|END)\b|\Z)", block, re.S)
    if not section:
        return []
    return [tuple(round(float(value) * 1000) for value in match)
            for match in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", section[1])]


def lef_block(text, start, end):
    block = re.search(rf"^  {start}$(.*?)^  {end}$", text, re.M | re.S)
    assert block, f"no {start}"
    return block[1]


def clocked_inverter(tmp_path, clocks):
    """uvmon_inv_1 with a CLOCKS entry in its recipe, as a cell folder under tmp_path."""
    folder = tmp_path / "cell" / "uvmon_inv_1"
    folder.mkdir(parents=True)
    source = ROOT / "cells" / "uvmon_inv_1"
    (folder / "uvmon_inv_1.cdl").write_text((source / "uvmon_inv_1.cdl").read_text())
    (folder / "uvmon_inv_1.py").write_text((source / "uvmon_inv_1.py").read_text() + f"CLOCKS = {clocks!r}\n")
    return folder


def test_recipe_clock_is_written_as_use_clock(tmp_path):
    build_into(tmp_path / "out", clocked_inverter(tmp_path, ["A"]))
    lef = (tmp_path / "out" / "lef" / "uvmon_inv_1.lef").read_text()
    assert "    USE CLOCK ;" in lef_block(lef, "PIN A", "END A")
    assert "    USE SIGNAL ;" in lef_block(lef, "PIN Y", "END Y")


@pytest.mark.parametrize("clock", ["Y", "CK"])
def test_clock_that_is_no_input_is_refused(tmp_path, clock):
    with pytest.raises(cell.BuildError, match=f"clock {clock} is not an input of uvmon_inv_1"):
        build_into(tmp_path / "out", clocked_inverter(tmp_path, [clock]))


def test_refused_clock_leaves_nothing_written(tmp_path):
    with pytest.raises(cell.BuildError):
        build_into(tmp_path / "out", clocked_inverter(tmp_path, ["Y"]))
    assert written(tmp_path / "out") == []


def test_pin_met1_is_written_under_its_pin(tmp_path, rules):
    _, schematic, recipe = cell.load(ROOT / "cells" / "uvmon_inv_1")
    drawing, width, inputs, outputs = cell.draw(rules, schematic, recipe)
    drawing.add("met1.drawing", 300, 1000, 700, 1140, "Y")
    drawing.add("met1.drawing", 300, 1500, 700, 1640, "n1")
    path = tmp_path / "uvmon_inv_1.lef"
    cell.write_lef(rules, drawing, "uvmon_inv_1", width, inputs, outputs, path)
    lef = path.read_text()
    assert (300, 1000, 700, 1140) in lef_layer_boxes(lef_block(lef, "PIN Y", "END Y"), "met1")
    obstructions = lef_layer_boxes(lef_block(lef, "OBS", "END"), "met1")
    assert (300, 1000, 700, 1140) not in obstructions
    assert (300, 1500, 700, 1640) in obstructions


@pytest.mark.xfail(strict=True, reason="uvmon_inv_4 now routes Y on li1 alone, so its LEF has no pin met1 to check")
def test_inverter_output_met1_is_under_its_pin(tmp_path):
    build_into(tmp_path, ROOT / "cells" / "uvmon_inv_4")
    lef = (tmp_path / "lef" / "uvmon_inv_4.lef").read_text()
    metal = lef_layer_boxes(lef_block(lef, "PIN Y", "END Y"), "met1")
    assert metal
    assert not set(metal) & set(lef_layer_boxes(lef_block(lef, "OBS", "END"), "met1"))


# PAD PLACEMENTS TRIED IN TURN
def test_second_pad_placement_is_routed_when_the_first_fails(tmp_path, monkeypatch):
    tried = []
    route = cell.route

    def first_fails(rules, placed, layout, pads, *arguments):
        tried.append(len(tried))
        if len(tried) == 1:
            raise router.RoutingError("net Y cannot be routed in the cell")
        return route(rules, placed, layout, pads, *arguments)

    monkeypatch.setattr(cell, "route", first_fails)
    width = build_into(tmp_path, ROOT / "cells" / "uvmon_inv_1")
    assert tried == [0, 1] and width == 3 * Rules().nm("site_width")


def test_every_placement_failing_names_them_all(tmp_path, monkeypatch):
    def never(*arguments):
        raise router.RoutingError("net Y cannot be routed in the cell")

    monkeypatch.setattr(cell, "route", never)
    monkeypatch.setattr(cell, "MAX_EXTRA_SITES", 1)
    with pytest.raises(cell.BuildError, match=r"\(pads by forms\); tried 2 pad placements at 1 more sites"):
        build_into(tmp_path / "out", ROOT / "cells" / "uvmon_inv_1")
    assert written(tmp_path / "out") == []


def test_recipe_names_the_first_pad_placement(tmp_path, monkeypatch):
    rankings = []
    with_pads = cell.rows.with_pads

    def record(rules, build_rows, columns, spines, ranking):
        rankings.append(ranking)
        return with_pads(rules, build_rows, columns, spines, ranking)

    monkeypatch.setattr(cell.rows, "with_pads", record)
    folder = tmp_path / "uvmon_inv_1"
    folder.mkdir()
    (folder / "uvmon_inv_1.cdl").write_text((ROOT / "cells" / "uvmon_inv_1" / "uvmon_inv_1.cdl").read_text())
    recipe = (ROOT / "cells" / "uvmon_inv_1" / "uvmon_inv_1.py").read_text()
    (folder / "uvmon_inv_1.py").write_text(recipe + 'PADS = "forms"\n')
    build_into(tmp_path / "out", folder)
    assert rankings == ["forms", "rails"]
    (folder / "uvmon_inv_1.py").write_text(recipe + 'PADS = "nowhere"\n')
    with pytest.raises(cell.BuildError, match="PADS = 'nowhere'"):
        build_into(tmp_path / "bad", folder)
