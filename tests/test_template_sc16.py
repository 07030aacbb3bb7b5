import re
from pathlib import Path

import pytest

from stiltra.template import RULES, TemplateError, load
from toml_copy import edited

ROOT = Path(__file__).resolve().parent.parent
SC8 = ROOT / "templates" / "sc8.toml"
SC16 = ROOT / "templates" / "sc16.toml"


# Committed template

def test_sc16_matches_plan():
    sc16 = load(SC16)
    assert sc16.name == "sc16" and sc16["kit"] == "sky130A"
    assert (sc16["row.height"], sc16["row.tracks"], sc16["row.track_pitch"]) == (5.44, 16, 0.34)
    assert (sc16["site.name"], sc16["site.width"], sc16["site.height"]) == ("stiltra16", 0.46, 5.44)
    assert (sc16["rails.met1_width"], sc16["rails.ground_y"], sc16["rails.power_y"]) == (0.48, 0, 5.44)
    assert (sc16["rails.li1_width"], sc16["rails.mcon_pitch"]) == (0.17, 0.46)
    assert (sc16["nwell.bottom"], sc16["nwell.top"], sc16["nwell.overhang"]) == (3.025, 5.63, 0.19)
    assert (sc16["ndiff.bottom"], sc16["ndiff.max_finger"]) == (0.235, 1.53)
    assert sc16["bands.gap"] == 1.44
    assert (sc16["pdiff.top"], sc16["pdiff.max_finger"]) == (5.205, 2.00)
    assert [sc16[f"pins.{key}"] for key in ("x_first", "x_pitch", "y_first", "y_pitch")] \
        == [0.23, 0.46, 0.17, 0.34]


def test_sc16_shares_devices_and_areaid_with_sc8():
    sc8, sc16 = load(SC8), load(SC16)
    for section in ("devices", "areaid", "pins"):
        assert sc16[section] == sc8[section], section


def test_sc16_bands():
    sc16 = load(SC16)
    assert sc16.n_band == [0.235, 1.765]
    assert sc16.p_band == [3.205, 5.205]
    # By hand from the rules, 1.765 + 0.125, 3.205 - 0.125, 3.205 - 0.18,
    # 1.765 + 0.09 and 3.205 - 0.235 + 0.1.
    assert sc16["implant.nsdm"] == [-0.19, 1.89]
    assert sc16["implant.psdm"] == [3.08, 5.63]
    assert sc16["implant.hvtp"] == [3.025, 5.44]
    assert sc16["implant.npc"] == [1.855, 3.07]


def test_rule_values_come_from_the_table():
    sc16 = load(SC16)
    assert str(sc16.rules["met1_spacing"]) == "m1.2 (0.14)"
    assert sc16.rules["implant_enclosure_of_diff"].name == "n/psdm.5a"


# Schema and kit

def test_sc16_missing_key_is_named(tmp_path):
    with pytest.raises(TemplateError, match=r"pdiff\.max_finger: missing"):
        load(edited(tmp_path, SC16, {"pdiff.max_finger": None}))


@pytest.mark.parametrize("key, value", [
    ("nwell.bottom", '"3.025"'),
    ("row.tracks", "16.0"),
    ("implant.npc", "[3.07, 1.855]"),
    ("rails.met1_width", "0.4801"),
])
def test_sc16_garbled_value_is_named(tmp_path, key, value):
    with pytest.raises(TemplateError, match=re.escape(key)):
        load(edited(tmp_path, SC16, {key: value}))


def test_sc16_unknown_kit(tmp_path):
    with pytest.raises(TemplateError, match="kit 'nokit' is not installed"):
        load(edited(tmp_path, SC16, {"kit": '"nokit"'}))


def test_rules_of_another_kit(tmp_path, monkeypatch):
    (tmp_path / "kits" / "nokit" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    with pytest.raises(TemplateError, match="kit = 'nokit' but .* holds the rules of 'sky130A'"):
        load(edited(tmp_path, SC16, {"kit": '"nokit"'}))


# Rule table

def rules_edited(tmp_path, old, new):
    text = RULES.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "sky130.toml"
    path.write_text(text.replace(old, new))
    return path


def test_missing_rule_table(tmp_path):
    with pytest.raises(TemplateError, match="no such rule table"):
        load(SC16, rules=tmp_path / "sky130.toml")


@pytest.mark.parametrize("old, new, message", [
    ("[met1_spacing]", "[met1_gap]", r"met1_spacing: missing"),
    ('name = "m1.2"\nvalue = 0.14', 'name = "m1.2"\nvalue = "0.14"', r"met1_spacing\.value: expected a positive number"),
    ('name = "hvtp.3"\nvalue = 0.18', 'name = "hvtp.3"\nvalue = -0.18', r"hvtp_enclosure_of_pfet\.value"),
    ('name = "npc.4"\nvalue = 0.09\ndeck = "klayout"', 'name = "npc.4"\nvalue = 0.09\ndeck = "calibre"',
     r"npc_spacing_to_gate\.deck: expected one of klayout, magic"),
    ('name = "licon.1"', "name = 1", r"licon_width\.name: expected the rule's name"),
    ('name = "via.4a"\nvalue = 0.055', 'name = "via.4a"\nvalue = 0.0551', r"met1_enclosure_of_via = via\.4a \(0\.0551\) is off the 0\.005 um"),
    ('kit = "sky130A"', "", r"kit: expected the kit's name"),
    ("[met1_width]", "[met1_width", "not readable as TOML"),
])
def test_broken_rule_table(tmp_path, old, new, message):
    with pytest.raises(TemplateError, match=message):
        load(SC16, rules=rules_edited(tmp_path, old, new))


# Relations that must hold exactly

@pytest.mark.parametrize("source, changes, message", [
    (SC16, {"site.height": 5.445}, r"site\.height = 5\.445 differs from row\.height = 5\.44"),
    (SC8, {"site.height": 2.715}, r"site\.height = 2\.715 differs from row\.height = 2\.72"),
    (SC16, {"rails.ground_y": 0.005}, r"rails\.ground_y = 0\.005 must be 0"),
    (SC16, {"rails.power_y": 5.435}, r"rails\.power_y = 5\.435 differs from row\.height = 5\.44"),
    (SC8, {"rails.power_y": 2.725}, r"rails\.power_y = 2\.725 differs from row\.height = 2\.72"),
    (SC16, {"pins.x_pitch": 0.465}, r"pins\.x_pitch = 0\.465 differs from site\.width = 0\.46"),
    (SC16, {"pins.y_pitch": 0.345}, r"pins\.y_pitch = 0\.345 differs from row\.track_pitch = 0\.34"),
    (SC16, {"pins.x_first": 0.235}, r"pins\.x_first = 0\.235 is not half of pins\.x_pitch = 0\.46"),
    (SC16, {"pins.y_first": 0.165}, r"pins\.y_first = 0\.165 is not half of pins\.y_pitch = 0\.34"),
    (SC8, {"pins.y_first": 0.175}, r"pins\.y_first = 0\.175 is not half of pins\.y_pitch = 0\.34"),
    (SC16, {"row.tracks": 15}, r"row\.height is not row\.tracks times row\.track_pitch"),
])
def test_equality_broken(tmp_path, source, changes, message):
    with pytest.raises(TemplateError, match=message):
        load(edited(tmp_path, source, changes))


# Relations with a limit

PAST = [
    # Diffusion inside the row
    ({"ndiff.bottom": -0.005, "ndiff.max_finger": 1.77}, r"ndiff\.bottom = -0\.005 lies below the row"),
    ({"pdiff.top": 5.445, "pdiff.max_finger": 2.24, "implant.hvtp": "[3.025, 5.625]"},
     r"pdiff\.top = 5\.445 lies above row\.height = 5\.44"),
    # Under half a 0.48 rail
    ({"implant.nsdm": "[-0.245, 1.89]"}, r"implant\.nsdm = \[-0\.245, 1\.89\] reaches 0\.245 um beyond the row, more than the 0\.240 um"),
    ({"implant.psdm": "[3.08, 5.685]"}, r"implant\.psdm = \[3\.08, 5\.685\] reaches 0\.245 um beyond"),
    ({"implant.hvtp": "[3.025, 5.685]"}, r"implant\.hvtp = .* reaches 0\.245 um beyond"),
    ({"nwell.top": 5.685}, r"nwell = \[3\.025, 5\.685\] reaches 0\.245 um beyond"),
    # Nwell overhang when larger
    ({"nwell.overhang": 0.25, "implant.nsdm": "[-0.255, 1.89]"}, r"reaches 0\.255 um beyond the row, more than the 0\.250 um"),
    # Under half a 0.60 rail
    ({"rails.met1_width": 0.6, "implant.nsdm": "[-0.305, 1.89]"}, r"reaches 0\.305 um beyond the row, more than the 0\.300 um"),
    # Nwell around the bands
    ({"nwell.bottom": 3.03}, r"nwell = \[3\.03, 5\.63\] encloses the P band \[3\.205, 5\.205\] by 0\.175, less than difftap\.8 \(0\.18\)"),
    ({"nwell.top": 5.38}, r"encloses the P band \[3\.205, 5\.205\] by 0\.175, less than difftap\.8"),
    ({"nwell.bottom": 2.1}, r"nwell = \[2\.1, 5\.63\] comes within 0\.335 of the N band \(to 1\.765\), less than difftap\.9 \(0\.34\)"),
    # Source and drain implants
    ({"implant.nsdm": "[-0.19, 1.885]"}, r"implant\.nsdm = .* encloses the N band \[0\.235, 1\.765\] by 0\.120, less than n/psdm\.5a \(0\.125\)"),
    ({"implant.nsdm": "[0.115, 1.89]"}, r"encloses the N band \[0\.235, 1\.765\] by 0\.120, less than n/psdm\.5a"),
    ({"implant.psdm": "[3.085, 5.63]"}, r"implant\.psdm = .* encloses the P band \[3\.205, 5\.205\] by 0\.120"),
    ({"implant.psdm": "[3.08, 5.325]"}, r"implant\.psdm = .* encloses the P band \[3\.205, 5\.205\] by 0\.120"),
    ({"implant.nsdm": "[-0.19, 3.08]"}, r"implant\.nsdm = .* comes within 0\.125 of the P band \(from 3\.205\), less than n/psdm\.7 \(0\.13\)"),
    ({"implant.psdm": "[1.89, 5.63]"}, r"implant\.psdm = .* comes within 0\.125 of the N band \(to 1\.765\), less than n/psdm\.7"),
    ({"implant.nsdm": "[-0.19, 2.405]", "implant.psdm": "[2.4, 5.63]"}, r"implant\.nsdm = \[-0\.19, 2\.405\] overlaps implant\.psdm"),
    # Threshold implant
    ({"implant.hvtp": "[3.03, 5.44]"}, r"implant\.hvtp = .* encloses the P band \[3\.205, 5\.205\] by 0\.175, less than hvtp\.3 \(0\.18\)"),
    ({"implant.hvtp": "[3.025, 5.38]"}, r"implant\.hvtp = .* by 0\.175, less than hvtp\.3"),
    # Nitride spacing and contact room
    ({"implant.npc": "[1.85, 3.07]"}, r"implant\.npc = .* comes within 0\.085 of the N band \(to 1\.765\), less than npc\.4 \(0\.09\)"),
    ({"implant.npc": "[1.855, 3.12]"}, r"implant\.npc = .* comes within 0\.085 of the P band \(from 3\.205\), less than npc\.4"),
    ({"implant.npc": "[1.855, 2.22]"}, r"implant\.npc = \[1\.855, 2\.22\] leaves 0\.165 um for a poly contact .* less than licon\.1 \(0\.17\)"),
    ({"implant.npc": "[2.7, 3.065]"}, r"implant\.npc = \[2\.7, 3\.065\] leaves 0\.165 um for a poly contact"),
    ({"implant.npc": "[1.855, 2.225]", "implant.psdm": "[2.23, 5.63]"}, r"implant\.npc = .* leaves 0\.165 um"),
    ({"implant.psdm": "[2.23, 5.63]"}, r"leaves 0\.165 um for a poly contact .* 0\.110 to implant\.psdm = \[2\.23, 5\.63\]"),
]

# The same limits met exactly, in the order of PAST.
AT = [
    {"ndiff.bottom": 0.0, "ndiff.max_finger": 1.765},
    {"pdiff.top": 5.44, "pdiff.max_finger": 2.235, "implant.hvtp": "[3.025, 5.62]"},
    {"implant.nsdm": "[-0.24, 1.89]"},
    {"implant.psdm": "[3.08, 5.68]"},
    {"implant.hvtp": "[3.025, 5.68]"},
    {"nwell.top": 5.68},
    {"nwell.overhang": 0.25, "implant.nsdm": "[-0.25, 1.89]"},
    {"rails.met1_width": 0.6, "implant.nsdm": "[-0.3, 1.89]"},
    {"nwell.bottom": 3.025},
    {"nwell.top": 5.385},
    {"nwell.bottom": 2.105},
    {"implant.nsdm": "[-0.19, 1.89]"},
    {"implant.nsdm": "[0.11, 1.89]"},
    {"implant.psdm": "[3.08, 5.63]"},
    {"implant.psdm": "[3.08, 5.33]"},
    {"implant.nsdm": "[-0.19, 3.075]"},
    None,  # n/psdm.7 on psdm never binds: licon.9 keeps psdm further up, as below
    {"implant.nsdm": "[-0.19, 2.4]", "implant.psdm": "[2.4, 5.63]"},
    {"implant.hvtp": "[3.025, 5.44]"},
    {"implant.hvtp": "[3.025, 5.385]"},
    {"implant.npc": "[1.855, 3.07]"},
    {"implant.npc": "[1.855, 3.115]"},
    {"implant.npc": "[1.855, 2.225]"},
    {"implant.npc": "[2.7, 3.07]"},
    {"implant.npc": "[1.855, 2.225]", "implant.psdm": "[2.235, 5.63]"},
    {"implant.psdm": "[2.235, 5.63]"},
]


@pytest.mark.parametrize("changes, message", PAST)
def test_just_past_the_limit(tmp_path, changes, message):
    with pytest.raises(TemplateError, match=message):
        load(edited(tmp_path, SC16, changes))


@pytest.mark.parametrize("changes", [case for case in AT if case is not None])
def test_exactly_at_the_limit_loads(tmp_path, changes):
    load(edited(tmp_path, SC16, changes))


def test_past_and_at_cases_pair_up():
    assert len(PAST) == len(AT)


def test_psdm_at_its_implant_spacing_stops_at_the_poly_contacts(tmp_path):
    # n/psdm.7 passes at 1.895, and the poly contact rule is what refuses it.
    with pytest.raises(TemplateError, match=r"implant\.npc = .* leaves 0\.000 um for a poly contact"):
        load(edited(tmp_path, SC16, {"implant.psdm": "[1.895, 5.63]"}))


def test_sc8_band_beyond_the_row(tmp_path):
    with pytest.raises(TemplateError, match=r"implant\.nsdm = \[-0\.245, 1\.015\] reaches 0\.245 um beyond"):
        load(edited(tmp_path, SC8, {"implant.nsdm": "[-0.245, 1.015]"}))


def test_sc8_npc_holds_exactly_one_contact(tmp_path):
    # The kit's npc is one poly contact tall: 0.17 and 0.10 on either side.
    with pytest.raises(TemplateError, match=r"implant\.npc = \[0\.975, 1\.34\] leaves 0\.165 um"):
        load(edited(tmp_path, SC8, {"implant.npc": "[0.975, 1.34]"}))


# Rail-side tracks (design review R3)

def uses(template):
    return {track.y: track.use for track in template.met1_tracks()}


def test_sc16_tracks_at_the_starting_rail():
    sc16 = load(SC16)
    tracks = uses(sc16)
    assert len(tracks) == 16
    assert tracks[0.17] == tracks[5.27] == "none"
    assert all(use == "pin" for y, use in tracks.items() if 0.17 < y < 5.27)
    assert sc16.wire_only_tracks() == []


@pytest.mark.parametrize("source, width, wire_only", [
    (SC16, 0.48, []),
    (SC16, 0.49, [0.51, 4.93]),
    (SC8, 0.48, []),
    (SC8, 0.49, [0.51, 2.21]),
])
def test_first_track_beside_the_rail(tmp_path, source, width, wire_only):
    template = load(edited(tmp_path, source, {"rails.met1_width": width}))
    assert [track.y for track in template.wire_only_tracks()] == wire_only


def test_wide_rail_by_hand(tmp_path):
    # Beside a 0.60 rail the pad bottom is at 0.51 - 0.13 = 0.38 and the rail top at 0.30,
    # so 0.08 < 0.14, while a bare 0.14 wire keeps 0.44 - 0.30 = 0.14.
    sc16 = load(edited(tmp_path, SC16, {"rails.met1_width": 0.6}))
    wire = sc16.wire_only_tracks()
    assert [(track.y, track.pad_clearance) for track in wire] == [(0.51, 0.08), (4.93, 0.08)]
    assert uses(sc16)[0.85] == "pin"


def test_rail_over_the_first_track(tmp_path):
    # The top of a 0.88 rail at 0.44 touches a wire on 0.51 (0.44 to 0.58), so the next track is the first.
    tracks = uses(load(edited(tmp_path, SC16, {"rails.met1_width": 0.88})))
    assert (tracks[0.51], tracks[0.85], tracks[4.59], tracks[4.93]) == ("none", "pin", "pin", "none")
