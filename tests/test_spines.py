import re
from pathlib import Path

import pytest

from uvmon import cell, placer, router, rows
from uvmon.devices import Drawing
from uvmon.placer import Column, Device
from uvmon.tech import RULES_FILE, Rules

CASES = Path(__file__).resolve().parent / "cases" / "generator"
M1M2_PAD_HEIGHT = 260   # nm, met1 pad of the block router's M1M2_PR across its track


@pytest.fixture(scope="module")
def rules():
    return Rules()


def nfet(name, gate, left, right):
    return Device(name, gate, left, right, 420)


def pfet(name, gate, left, right):
    return Device(name, gate, left, right, 420)


def drawn(rules, columns, ports=()):
    drawing = Drawing()
    return drawing, rows.draw(rules, drawing, columns, [0] * len(columns), ports)


def table_with(tmp_path, old, new):
    text = RULES_FILE.read_text()
    assert old in text
    path = tmp_path / "rules.toml"
    path.write_text(text.replace(old, new))
    return Rules(path)


# TEMPLATE CAPACITY
def test_three_li1_tracks_pass_a_strap_column(rules):
    assert rows.channel_rows(rules) == [850, 1020, 1190, 1360, 1530]
    assert rows.tracks(rules, rows.channel_rows(rules)) == [850, 1190, 1530]
    assert rows.tracks(rules, [1530, 1360, 1190, 1020, 850]) == [850, 1190, 1530]


@pytest.mark.parametrize("end, count", [
    ("0.085", 3),
    pytest.param("0.09", 3, marks=pytest.mark.xfail(strict=True, reason=(
        "the signal cut moves up with li.5 as well as the strap's end, so the n strap's top rises by twice "
        "the change and the 0.85 um row is lost from li.5 = 0.09 on"))),
    ("0.095", 2),
])
def test_li5_decides_the_tracks_past_a_strap(tmp_path, end, count):
    table = table_with(tmp_path, '"li.5" = 0.08\n', f'"li.5" = {end}\n')
    assert len(rows.tracks(table, rows.channel_rows(table))) == count


@pytest.mark.parametrize("y, flat, past", [
    (1190, True, [850, 1530]),
    (1020, False, [1530]),
    (1360, False, [850]),
    (1190, False, []),
    (1195, True, [850]),
])
def test_rows_past_a_pad(rules, y, flat, past):
    assert rows.rows_past(rules, rows.pad_li1(rules, 600, y, flat)) == past


def test_router_rows_out_of_phase_with_the_tracks_are_refused(tmp_path):
    table = table_with(tmp_path, "track_pitch_y = 0.34\n", "track_pitch_y = 0.345\n")
    with pytest.raises(rows.RowError, match=r"y track pitch of 345 nm is no multiple of li\.1 \(170 nm\)"):
        rows.route_rows(table)


def block_rows_clear_of_rails(rules, bottom_rail, top_rail):
    """Router rows on the block's met1 tracks whose M1M2_PR pad keeps m1.2 from rails of the given widths."""
    half, space, height = M1M2_PAD_HEIGHT // 2, rules.nm("m1.2"), rules.nm("height")
    offset, pitch = rules.nm("track_offset_y"), rules.nm("track_pitch_y")
    return [y for y in rows.route_rows(rules) if (y - offset) % pitch == 0
            and y - half >= bottom_rail // 2 + space and y + half <= height - top_rail // 2 - space]


@pytest.mark.parametrize("bottom, top, clear", [
    (0, 0, [510, 850, 1190, 1530, 1870, 2210]),
    (10, 0, [850, 1190, 1530, 1870, 2210]),
    (0, 10, [510, 850, 1190, 1530, 1870]),
])
def test_six_block_rows_clear_the_rails(rules, bottom, top, clear):
    rail = rules.nm("rail_width")
    assert rows.route_rows(rules)[:3] == [170, 340, 510]
    assert block_rows_clear_of_rails(rules, rail + bottom, rail + top) == clear


# PAD CANDIDATES
def test_flat_pad_comes_first_and_the_band_centre_after_the_heights(rules):
    forms = rows.pad_forms(rules)
    assert forms[0] == (1190, True)
    assert rows.pad_heights(rules) == [1020, 1190, 1360]
    centre = rows.band_centre(rules)
    assert centre == 1160
    last_height = max(forms.index((y, flat)) for y in rows.pad_heights(rules) for flat in (False, True))
    assert min(forms.index((centre, flat)) for flat in (False, True)) > last_height


def inverter(turn):
    left, right = ("Y", "VGND") if turn else ("VGND", "Y")
    p_left, p_right = ("Y", "VPWR") if turn else ("VPWR", "Y")
    return [Column(nfet("MN0", "A", left, right), pfet("MP0", "A", p_left, p_right))]


def pass_pair():
    return [Column(nfet("MN0", "A", "Y", "Z"), pfet("MP0", "A", "Y", "Z"))]


def placed_pad(rules, columns):
    drawing, drawn_rows = drawn(rules, columns)
    pads = rows.place_pads(rules, drawing, drawn_rows)
    blocking = [way.net for way in rows.corridors(rules, drawn_rows)
                if way.net != pads[0].net and not router.spaced(pads[0].li1, way, rules.nm("li.3"))]
    return pads[0], blocking


@pytest.mark.parametrize("turn", [False, True])
def test_pad_leaves_the_output_its_way_when_it_can(rules, turn):
    # The gate's own x comes first among the offsets, but there the pad would stand in Y's way.
    columns = inverter(turn)
    pad, blocking = placed_pad(rules, columns)
    assert blocking == []
    _, drawn_rows = drawn(rules, columns)
    rail = drawn_rows.plan.steps[0] + (1 if turn else -1)
    assert (pad.licon.x0 + pad.licon.x1) // 2 == drawn_rows.x(rail)


def test_pad_blocks_one_way_when_every_candidate_blocks(rules):
    pad, blocking = placed_pad(rules, pass_pair())
    assert len(blocking) == 1


def test_corridors_by_kind_of_strap(rules):
    # An inverter (Y meets itself across the channel), then a NAND2 whose output straps sit in two
    # columns, then an nfet whose drain Z is a port and nothing else.
    columns = [Column(nfet("MN0", "A", "VGND", "Y"), pfet("MP0", "A", "VPWR", "Y")),
               Column(nfet("MN1", "A", "Y", "VGND"), pfet("MP1", "A", "Y", "VPWR")),
               Column(nfet("MN2", "B", "VGND", "m"), pfet("MP2", "B", "VPWR", "W")),
               Column(nfet("MN3", "C", "m", "W"), pfet("MP3", "C", "W", "VPWR")),
               Column(nfet("MN4", "D", "VGND", "Z"), None)]
    _, drawn_rows = drawn(rules, columns, ports=("Z",))
    ways = rows.corridors(rules, drawn_rows)
    n_top = max(strap.y1 for strap in drawn_rows.straps if strap.y1 < rules.nm("nwell_bottom"))
    p_bottom = min(strap.y0 for strap in drawn_rows.straps if strap.y0 > rules.nm("nwell_bottom"))
    channel, half = rows.channel_rows(rules), rules.nm("li.1") // 2

    assert [(way.y0, way.y1) for way in ways if way.net == "Y"] == [(n_top, p_bottom)]
    assert sorted((way.y0, way.y1) for way in ways if way.net == "W") == [
        (n_top, channel[0] + half), (channel[-1] - half, p_bottom)]
    assert [strap.net for strap in drawn_rows.straps].count("Z") == 1
    assert [way for way in ways if way.net in ("Z", "m")] == []


# SPINE PLANNING
def spine_columns(rules):
    name, schematic, recipe = cell.load(CASES / "spine")
    return placer.place(schematic, recipe["ORDER"], cell.device_kinds(rules, schematic).get), recipe


@pytest.mark.parametrize("least, spines", [(6, ["EN"]), (7, [])])
def test_spine_pads_count_makes_a_spine(rules, least, spines):
    columns, _ = spine_columns(rules)
    assert rows.spine_nets(columns, {"SPINE_PADS": least}) == spines


@pytest.mark.parametrize("turn", [False, True])
def test_spines_by_count_most_pads_first(rules, turn):
    columns, _ = spine_columns(rules)
    columns = columns[::-1] if turn else columns
    assert rows.spine_nets(columns, {"SPINE_PADS": 2}) == ["EN", "X1", "X2", "X3"]


@pytest.mark.parametrize("net, groups", [("A", 1), ("Y", 0), ("Q", 0)])
def test_spine_needs_two_pad_groups(rules, net, groups):
    columns, _ = spine_columns(rules)
    with pytest.raises(rows.RowError, match=rf"spine {net} gates {groups} pad groups"):
        rows.spine_nets(columns, {"SPINES": ["EN", net]})
    assert rows.spine_nets(columns, {"SPINES": ["EN", "X1"]}) == ["EN", "X1"]


def test_spines_beyond_the_tracks_are_refused(rules):
    tracks = rows.spine_tracks(rules)
    assert tracks == [850, 1530, 1190]
    assert rows.plan_spines(rules, ["a", "b", "c"]) == dict(zip("abc", tracks))
    with pytest.raises(rows.RowError, match=r"4 spines \(a, b, c, d\) but 3 channel tracks"):
        rows.plan_spines(rules, ["a", "b", "c", "d"])


# SPINE CELLS
def built(tmp_path, monkeypatch, cell_dir):
    """Build a cell into tmp_path and return the drawing that went into it."""
    drawings = []
    draw = cell.draw

    def keep(*arguments):
        result = draw(*arguments)
        drawings.append(result[0])
        return result

    monkeypatch.setattr(cell, "draw", keep)
    cell.build(cell_dir, tmp_path / "gds", tmp_path / "lef")
    assert (tmp_path / "gds" / f"{Path(cell_dir).name}.gds").is_file()
    return drawings[0]


def variant(tmp_path, name, recipe_line, replacement):
    """A copy of a case whose recipe has one line replaced."""
    folder = tmp_path / "case" / name
    folder.mkdir(parents=True)
    (folder / f"{name}.cdl").write_text((CASES / name / f"{name}.cdl").read_text())
    recipe = (CASES / name / f"{name}.py").read_text()
    assert re.search(recipe_line, recipe, re.M)
    (folder / f"{name}.py").write_text(re.sub(recipe_line, replacement, recipe, flags=re.M))
    return folder


def trunks(drawing, net):
    """met1 of a net that runs from its first pad licon to its last."""
    pads = drawing.on("licon1.drawing", net)
    first, last = min(pad.x0 for pad in pads), max(pad.x1 for pad in pads)
    return [rect for rect in drawing.on("met1.drawing", net) if rect.x0 <= first and rect.x1 >= last]


def one_piece(rules, drawing, net):
    """The router's own check that a net's li1 and met1, joined through its mcons, are one piece."""
    spaces = {"li1.drawing": rules.nm("li.3"), "met1.drawing": rules.nm("m1.2")}
    router.check_nets(drawing, list(spaces), spaces, {net: drawing.on("li1.drawing", net)})
    return True


def test_spine_crosses_three_local_nets(tmp_path, monkeypatch, rules):
    drawing = built(tmp_path, monkeypatch, CASES / "spine")
    track = rows.plan_spines(rules, ["EN"])["EN"]
    half_wire = rules.nm("m1.1") // 2

    # One trunk on the track, one mcon on each pad
    pads = drawing.on("licon1.drawing", "EN")
    assert len(pads) == 6
    [trunk] = trunks(drawing, "EN")
    assert (trunk.y0, trunk.y1) == (track - half_wire, track + half_wire)
    cuts = drawing.on("mcon.drawing", "EN")
    assert sorted((cut.x0, cut.y0, cut.x1, cut.y1) for cut in cuts) == sorted(
        (pad.x0, pad.y0, pad.x1, pad.y1) for pad in pads)

    # Local nets from left of the span to right of it, each in one piece
    for net in ("X1", "X2", "X3"):
        ends = drawing.on("li1.drawing", net)
        assert min(rect.x1 for rect in ends) < trunk.x0 and max(rect.x0 for rect in ends) > trunk.x1
        assert one_piece(rules, drawing, net)

    # The trunk belongs to pin EN in the LEF
    lef = (tmp_path / "lef" / "spine.lef").read_text()
    line = f"RECT {trunk.x0 / 1000:.3f} {trunk.y0 / 1000:.3f} {trunk.x1 / 1000:.3f} {trunk.y1 / 1000:.3f} ;"
    pin = re.search(r"^  PIN EN$(.*?)^  END EN$", lef, re.M | re.S)[1]
    obstructions = re.search(r"^  OBS$(.*?)^  END$", lef, re.M | re.S)[1]
    assert line in pin.split("LAYER met1 ;")[1]
    assert line not in obstructions


@pytest.mark.parametrize("least, count", [(6, 1), (7, 0)])
def test_spine_pads_count_just_past_the_limit(tmp_path, monkeypatch, least, count):
    folder = variant(tmp_path, "spine", r"^SPINES = .*$", f"SPINE_PADS = {least}")
    drawing = built(tmp_path, monkeypatch, folder)
    assert len(trunks(drawing, "EN")) == count


def test_net_that_only_the_spine_track_would_carry_is_named(tmp_path):
    with pytest.raises(cell.BuildError, match=r"\bnet L cannot be routed"):
        cell.build(CASES / "spine_blocked", tmp_path / "gds", tmp_path / "lef")
    assert not (tmp_path / "gds").exists()


def test_without_the_enb_spine_its_track_carries_the_net(tmp_path, monkeypatch, rules):
    folder = variant(tmp_path, "spine_blocked", r"^SPINES = .*$", 'SPINES = ["EN"]')
    drawing = built(tmp_path, monkeypatch, folder)
    track = rows.plan_spines(rules, ["EN", "ENB"])["ENB"]
    assert trunks(drawing, "ENB") == []
    assert any(rect.y0 < track < rect.y1 and rect.width > rules.nm("m1.1") for rect in drawing.on("met1.drawing", "L"))
    assert one_piece(rules, drawing, "L")
