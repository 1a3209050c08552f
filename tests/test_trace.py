from dataclasses import replace
from pathlib import Path

import pytest

from uvmon import trace
from uvmon.tech import RULES_FILE, RuleError, Rules

CASES = Path(__file__).parent / "cases" / "trace"


@pytest.fixture(scope="module")
def kit():
    return trace.Kit.find()


@pytest.fixture(scope="module")
def fake_kit(kit):
    return replace(kit, klayout=CASES / "deck.drc", magic=CASES / "deck.tech", models=CASES / "models" / "good")


def faults_of(table, kit):
    return trace.check(CASES / table, kit)


# REAL TABLE AND KIT

def test_real_table_traces_clean(kit):
    traces, faults = trace.trace(RULES_FILE, kit)
    assert faults == []
    assert {entry.name for entry in traces} >= set(Rules().values)

    # One grid step off against the kit cell, read once more
    boxes = trace.cell_boxes(kit.gds)
    off = trace.trace_cell({"npc_top": 1.35, "rail_width": 0.475, "nwell_bottom": 1.305}, boxes, kit.gds)
    assert [entry.name for entry in off if entry.fault] == ["npc_top", "rail_width"]


def test_cli_exit_codes(capsys):
    assert trace.main(["--table", str(CASES / "table_klayout_up.toml")]) == 1
    assert "m1.1 = 0.145 in the table but 0.14" in capsys.readouterr().out
    assert trace.main(["--pdk", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().out


# KLAYOUT DECK

def test_klayout_clean(fake_kit):
    assert faults_of("table_klayout.toml", fake_kit) == []


@pytest.mark.parametrize("table", ["table_klayout_up.toml", "table_klayout_down.toml"])
def test_klayout_one_grid_step_off(fake_kit, table):
    faults = faults_of(table, fake_kit)
    assert len(faults) == 1 and "m1.1" in faults[0]


def test_klayout_absent_name(fake_kit):
    faults = faults_of("table_klayout_absent.toml", fake_kit)
    assert len(faults) == 1 and "m1.9 is not an output" in faults[0]


def test_klayout_check_and_message_disagree(fake_kit):
    faults = faults_of("table_klayout_disagree.toml", fake_kit)
    assert len(faults) == 1 and "checks 0.15 but its message says 0.14" in faults[0]


def test_klayout_takes_larger_of_two_in_either_order(fake_kit):
    traces, faults = trace.trace(CASES / "table_klayout.toml", fake_kit)
    assert faults == []
    where = {entry.name: entry.where for entry in traces}
    assert where["m1.3a"] == "deck.drc:15"
    assert where["m1.3b"] == "deck.drc:18"


def test_full_deck_is_unescaped(kit):
    traces, faults = trace.trace(CASES / "table_klayout_full.toml", replace(kit, klayout_full=CASES / "deck.lydrc"))
    assert faults == ["[klayout_full] hvtp.4 = 0.175 in the table but 0.18 in deck.lydrc:9"]
    assert traces[0].text.startswith("mcon.drc(width < 0.17).output(")


# MAGIC TECH FILE

def test_magic_clean(fake_kit):
    traces, faults = trace.trace(CASES / "table_magic.toml", fake_kit)
    assert faults == []
    where = {entry.name: entry.where for entry in traces}
    assert where["licon.11"] == "deck.tech:42"
    assert where["licon.7"] == "deck.tech:48"
    assert where["poly.8"] == "deck.tech:28"


def test_magic_one_grid_step_off(fake_kit):
    faults = faults_of("table_magic_off.toml", fake_kit)
    assert len(faults) == 2
    assert "licon.11 = 0.06" in faults[0] and "licon.7 = 0.115" in faults[1]


def test_magic_rule_carried_by_klayout(fake_kit):
    faults = faults_of("table_magic_in_klayout.toml", fake_kit)
    assert len(faults) == 1 and "belongs in [klayout]" in faults[0]


def test_magic_unread_statement(fake_kit):
    faults = faults_of("table_magic_unread.toml", fake_kit)
    assert len(faults) == 1 and "cannot read the statement at deck.tech:54" in faults[0]


def test_magic_units(kit):
    tech = trace.MagicTech(kit.magic)
    assert (tech.lambda_nm, tech.drc_scale, tech.unit_nm) == (10, 10, 1)


# CIF OUTPUT

def test_npc_enclosure_traces(kit):
    traces, faults = trace.trace(CASES / "table_npc.toml", kit)
    assert faults == []
    enclosure = [entry for entry in traces if entry.name == "npc_enclosure"]
    assert len(enclosure) == 1 and enclosure[0].text == "layer NPC pc: grow 100"


def test_npc_enclosure_one_grid_step_off(kit):
    faults = faults_of("table_npc_off.toml", kit)
    assert len(faults) == 1 and "npc_enclosure = 0.095 in the table but 0.1" in faults[0]


def test_npc_enclosure_without_npc_block(kit):
    faults = faults_of("table_npc.toml", replace(kit, magic=CASES / "deck.tech"))
    assert len(faults) == 1
    assert "npc_enclosure not traced" in faults[0] and "no 'layer NPC pc' block" in faults[0]


# MODEL FILES

def test_models_clean_in_either_bin_order(fake_kit):
    traces, faults = trace.trace(CASES / "table_model.toml", fake_kit)
    assert faults == []
    where = {entry.name: entry.where for entry in traces}
    assert where["nfet_01v8"] == "models.spice:18"
    assert where["pfet_01v8"] == "models.spice:29"


def test_models_one_grid_step_off(fake_kit):
    faults = faults_of("table_model_off.toml", fake_kit)
    assert len(faults) == 2
    assert any("nfet_01v8 = 0.425" in fault for fault in faults)
    assert any("pfet_01v8 = 0.415" in fault for fault in faults)


# ROW TEMPLATE

def test_row_one_grid_step_off(kit):
    faults = faults_of("table_row_off.toml", kit)
    assert len(faults) == 2
    assert "site_width = 0.465" in faults[0] and "track_pitch_y = 0.335" in faults[1]


def test_untraced_key(kit):
    assert faults_of("table_row_unknown.toml", kit) == ["cell_margin in [row] is not traced"]


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize(
    "deck, table, message",
    [
        ({"klayout": CASES / "absent.drc"}, "table_klayout.toml", "absent.drc not found"),
        ({"klayout": CASES / "garbled.drc"}, "table_klayout.toml", "cannot read the output call"),
        ({"magic": CASES / "absent.tech"}, "table_magic.toml", "absent.tech not found"),
        ({"magic": CASES / "garbled.tech"}, "table_magic.toml", "cannot read one drc scalefactor"),
        ({"models": CASES / "models" / "absent"}, "table_model.toml", "no model files"),
        ({"models": CASES / "models" / "noscale"}, "table_model.toml", "give scales [], not one"),
        ({"tracks": CASES / "absent.info"}, "table_row_off.toml", "absent.info not found"),
    ],
)
def test_missing_or_garbled_deck(fake_kit, deck, table, message):
    faults = faults_of(table, replace(fake_kit, **deck))
    assert faults and message in faults[0]


@pytest.mark.parametrize(
    "table, message",
    [
        ("table_garbled.toml", "table_garbled.toml is garbled"),
        ("table_string.toml", "rule m1.1 in [klayout] is not a positive number"),
        ("table_no_row.toml", "has no [row] section"),
        ("table_absent.toml", "table_absent.toml not found"),
    ],
)
def test_bad_table(kit, table, message):
    with pytest.raises(RuleError, match=message.replace("[", r"\[").replace("]", r"\]")):
        Rules(CASES / table)
    faults = faults_of(table, kit)
    assert len(faults) == 1 and message in faults[0]


def test_wrong_kit_name():
    with pytest.raises(trace.TraceError, match="nokit"):
        trace.Kit.find(pdk="nokit")
    faults = trace.check(pdk="nokit")
    assert len(faults) == 1 and "nokit not found" in faults[0]


# RULE TABLE LOADER

def test_rules_missing_rule():
    with pytest.raises(RuleError, match=r"poly\.99"):
        Rules().um("poly.99")


def test_rules_off_grid_value():
    rules = Rules(CASES / "table_off_grid.toml")
    with pytest.raises(RuleError, match="site_width = 0.4625 um is off the 5 nm grid"):
        rules.nm("site_width")
    assert Rules().nm("site_width") == 460


# VIA PAD OF THE BLOCK ROUTER

def test_pad_length_one_grid_step_off(kit):
    faults = faults_of("table_pad_off.toml", kit)
    assert len(faults) == 1 and "m1m2_pad_length = 0.325" in faults[0] and "0.32" in faults[0]


def test_pad_length_without_the_via(kit):
    faults = faults_of("table_pad_off.toml", replace(kit, techlef=CASES / "novia.tlef"))
    assert faults == ["[row] novia.tlef has no met1 pad in VIA M1M2_PR"]
