import argparse
import os
import sys
import tempfile
from pathlib import Path

import odb
import openroad

# openroad runs this script by its path, so the project's root is put on the path for uvmon
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from uvmon.router import covered  # noqa: E402

SITE_GAP = 10  # empty sites on either side of each cell
ROUTING_LAYERS = "met1-met5"  # MIN_ROUTING_LAYER and MAX_ROUTING_LAYER of the platform
SIGNALS = ("SIGNAL", "CLOCK")  # pins that the block's router reaches


def fail(message):
    raise SystemExit(f"pin_access: {message}")


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="openroad -python -exit scripts/pin_access.py",
        description="Count the access points that OpenROAD's pin access finds on each signal and clock pin "
                    "of row cells, each placed alone in a row.")
    parser.add_argument("cells", nargs="+", help="cell names, from the kit's LEF or from --lef")
    parser.add_argument("--lef", action="append", default=[], help="a cell LEF to read after the kit's")
    parser.add_argument("--platform", help="platform folder (default: $FLOW_HOME/platforms/sky130hd)")
    parser.add_argument("--kit-lef", help="the kit's cell LEF (default: the sky130_fd_sc_hd LEF under $PDK_ROOT)")
    parser.add_argument("--via", default="L1M1_PR", help="via whose bottom pad is checked against the pin")
    arguments = parser.parse_args(argv)

    if arguments.platform is None:
        if not os.environ.get("FLOW_HOME"):
            fail("FLOW_HOME is not set and no --platform is given")
        arguments.platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd"
    if arguments.kit_lef is None:
        if not os.environ.get("PDK_ROOT"):
            fail("PDK_ROOT is not set and no --kit-lef is given")
        arguments.kit_lef = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
                             / "lef" / "sky130_fd_sc_hd.lef")
    platform = Path(arguments.platform)
    arguments.tech_lef = platform / "lef" / "sky130_fd_sc_hd.tlef"
    arguments.tracks = platform / "make_tracks.tcl"
    for path in [arguments.tech_lef, arguments.tracks, Path(arguments.kit_lef)] + [Path(p) for p in arguments.lef]:
        if not path.is_file():
            fail(f"{path} not found")
    return arguments


def read_lef(tech, path, name=None):
    try:
        tech.readLef(str(path))
    except RuntimeError as error:
        fail(f"cannot read {name or path}: OpenROAD reports {error}")


def place(db, block, names):
    """Each cell alone in one row, on the sites and in orientation R0; returns each one's master and origin."""
    masters = {}
    for name in names:
        master = db.findMaster(name)
        if master is None:
            fail(f"cell {name} is in none of the LEFs read")
        if not any(mterm.getSigType() in SIGNALS for mterm in master.getMTerms()):
            fail(f"cell {name} has no signal pin")
        if master.getSite() is None:
            fail(f"cell {name} names no site that the LEFs define")
        masters[name] = master
    site = masters[names[0]].getSite()
    for name, master in masters.items():
        if master.getSite().getName() != site.getName():
            fail(f"cell {name} stands on site {master.getSite().getName()}, not {site.getName()}")

    gap = SITE_GAP * site.getWidth()
    x = gap
    placed = {}
    for index, (name, master) in enumerate(masters.items()):
        inst = odb.dbInst_create(block, master, f"cell{index}")
        inst.setLocation(x, 0)
        inst.setPlacementStatus("PLACED")
        for iterm in inst.getITerms():
            if iterm.getMTerm().getSigType() in SIGNALS:
                iterm.connect(odb.dbNet_create(block, f"cell{index}_{iterm.getMTerm().getName()}"))
        placed[name] = (master, (x, 0))
        x += master.getWidth() + gap
    odb.dbRow_create(block, "row", site, 0, 0, "R0", "HORIZONTAL", x // site.getWidth(), site.getWidth())
    block.setDieArea(odb.Rect(0, 0, x, max(master.getHeight() for master in masters.values())))
    return placed


def tracks(values):
    """Track positions as a set; OpenROAD's Python gives a lone track as a bare number."""
    return set(values) if isinstance(values, (list, tuple)) else {values}


def main(argv):
    arguments = parse(argv)
    tech = openroad.Tech()
    read_lef(tech, arguments.tech_lef)

    # The kit's cell LEF is read under another name, because OpenROAD names a library after
    # its file and the tech LEF has already made a library called sky130_fd_sc_hd.
    with tempfile.TemporaryDirectory() as scratch:
        kit_link = Path(scratch) / "kit_cells.lef"
        kit_link.symlink_to(Path(arguments.kit_lef).resolve())
        read_lef(tech, kit_link, arguments.kit_lef)
    for path in arguments.lef:
        read_lef(tech, path)

    db = tech.getDB()
    via = db.getTech().findVia(arguments.via)
    if via is None:
        fail(f"via {arguments.via} is not in {arguments.tech_lef}")
    pads = {box.getTechLayer().getName(): (box.xMin(), box.yMin(), box.xMax(), box.yMax())
            for box in via.getBoxes() if box.getTechLayer().getType() == "ROUTING"}

    # PLACE
    design = openroad.Design(tech)
    chip = odb.dbChip_create(db, db.getTech())
    block = odb.dbBlock_create(chip, "pin_access")
    block.setDefUnits(db.getTech().getDbUnitsPerMicron())
    names = list(dict.fromkeys(arguments.cells))
    placed = place(db, block, names)

    # PIN ACCESS
    design.evalTclString(f"source {arguments.tracks}")
    design.evalTclString(f"set_routing_layers -signal {ROUTING_LAYERS}")
    design.evalTclString("pin_access -verbose 1")

    # COUNT
    points = {(name, mterm.getName()): [] for name, (master, _) in placed.items()
              for mterm in master.getMTerms() if mterm.getSigType() in SIGNALS}
    crossings = {}
    for layer in db.getTech().getLayers():
        grid = block.findTrackGrid(layer)
        if grid is not None:
            crossings[layer.getName()] = (tracks(grid.getGridX()), tracks(grid.getGridY()))
    for access in block.getAccessPoints():
        mpin = access.getMPin()
        if mpin is None:
            fail("access point on a pin of no cell")
        mterm = mpin.getMTerm()
        key = (mterm.getMaster().getName(), mterm.getName())
        if key not in points:
            fail(f"access point on {key[0]} {key[1]}, which is no signal or clock pin of a placed cell")
        layer = access.getLayer().getName()
        if layer not in pads:
            fail(f"via {arguments.via} has no pad on {layer}, where {key[0]} {key[1]} is accessed")
        if layer not in crossings:
            fail(f"{layer}, where {key[0]} {key[1]} is accessed, has no tracks")
        x, y = access.getPoint()
        origin = placed[key[0]][1]
        pad = pads[layer]
        boxes = [(box.xMin(), box.yMin(), box.xMax(), box.yMax()) for box in mpin.getGeometry()
                 if box.getTechLayer() is not None and box.getTechLayer().getName() == layer]
        on_track = x + origin[0] in crossings[layer][0] and y + origin[1] in crossings[layer][1]
        inside = covered((x + pad[0], y + pad[1], x + pad[2], y + pad[3]), boxes)
        points[key].append((on_track, inside))

    # REPORT
    print(f"\n{'cell':<28} {'pin':<6} {'points':>6} {'on_track':>8} {'inside':>6}")
    for (cell, pin), found in points.items():
        on_track = sum(on for on, _ in found)
        inside = sum(within for _, within in found)
        print(f"{cell:<28} {pin:<6} {len(found):>6} {on_track:>8} {inside:>6}")
    sys.stdout.flush()
    empty = [f"{cell} {pin}" for (cell, pin), found in points.items() if not found]
    if empty:
        fail(f"no access point on {', '.join(empty)}")


if __name__ == "__main__":
    main(sys.argv[1:])
