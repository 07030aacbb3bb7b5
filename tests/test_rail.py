import importlib.util
import math
import os
import sys
from pathlib import Path

import pytest

from toml_copy import edited

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rail"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
MODELS = PDK / "libs.tech" / "combined" / "sky130.lib.spice"

spec = importlib.util.spec_from_file_location("rail", ROOT / "bench" / "rail.py")
rail = importlib.util.module_from_spec(spec)
sys.modules["rail"] = rail
spec.loader.exec_module(rail)

STUDY = rail.load_study(ROOT / "bench" / "rail.toml")
SC16 = rail.read_template(ROOT / "templates" / "sc16.toml")
STRAPS = {"strap_width": 1.6, "strap_pitch": 27.14, "strap_offset": 13.57,
          "rail_width": 0.48, "rail_pitch": 5.44}
MET1 = {"sheet_resistance": 0.145, "density_limit": 2.8, "density_temperature": 90.0}
COEFFICIENTS = {"tc1": 3.179e-3, "tc2": 3.094e-7, "tref": 30.0}


def stage(average=20e-6, pwr_peak=0.6e-3, gnd_peak=1.5e-3, pwr_average=None):
    """Figures of one stage run, as stage_figures returns them."""
    return {
        "time_end": 15e-9, "pwr_average": pwr_average or average, "gnd_average": average,
        "pwr_peak": pwr_peak, "gnd_peak": gnd_peak, "pwr_peak_at": 13.6e-9, "gnd_peak_at": 11.06e-9,
        "out_rise_start": 13.63e-9, "out_rise": 200e-12, "out_fall_start": 11.05e-9,
        "out_fall": 70e-12, "pfet_saturation": 0.53e-3, "nfet_saturation": 1.4e-3,
    }


def closed_form_ladder(cases, sites):
    """A stand-in for the ngspice ladder that returns the closed form."""
    return {name: rail.closed_form_drop(current * sites, resistance * sites)
            for name, (current, resistance) in cases.items()}


def evaluate(stages, study=STUDY, template=SC16):
    return rail.evaluate(study, template, STRAPS, MET1, COEFFICIENTS, stages, closed_form_ladder)


def report(result, template=SC16):
    paths = {"pdn": "pdn.tcl", "techlef": "max.tlef", "resistors": "models_resistors.spice",
             "template": "sc16.toml"}
    return rail.report(STUDY, template, STRAPS, MET1, COEFFICIENTS, result, paths)


def template_copy(tmp_path, changes):
    return edited(tmp_path, ROOT / "templates" / "sc16.toml", changes)


# Closed form and ladder

def test_closed_form_against_hand_calculation():
    # 59 mA drawn evenly from a 10 ohm rail fed at both ends: 0.059 x 10 / 8 = 73.75 mV in the
    # middle. Fed from one end it would be 0.059 x 10 / 2 = 295 mV.
    assert rail.closed_form_drop(0.059, 10.0) == pytest.approx(73.75e-3, rel=1e-9)
    assert rail.drop_along(0.059, 10.0, 0.5) == pytest.approx(73.75e-3, rel=1e-9)
    # A quarter of the way along: I R / 2 x 1/4 x 3/4 = 3/32 I R = 55.3125 mV
    assert rail.drop_along(0.059, 10.0, 0.25) == pytest.approx(55.3125e-3, rel=1e-9)


@pytest.mark.parametrize("sites", [59, 60])
def test_ladder_against_closed_form(tmp_path, sites):
    cases = {"even": (1e-3, 0.1), "light": (13.3e-6, 0.18)}
    drops = rail.run_ladder(cases, sites, tmp_path)
    for name, (current, resistance) in cases.items():
        closed = rail.closed_form_drop(current * sites, resistance * sites)
        assert drops[name] == pytest.approx(closed, rel=0.05)
    # 59 mA through 5.9 ohm, by hand 43.51 mV
    if sites == 59:
        assert drops["even"] == pytest.approx(43.5125e-3, rel=0.01)


def test_study_refuses_ladder_that_disagrees():
    def doubled(cases, sites):
        return {name: 2 * drop for name, drop in closed_form_ladder(cases, sites).items()}
    with pytest.raises(rail.StudyError, match="differ by more than 5%"):
        rail.evaluate(STUDY, SC16, STRAPS, MET1, COEFFICIENTS, {125: stage()}, doubled)


def test_ladder_log_with_a_node_missing_fails():
    text = "v(even_1) = -1.0e-03\n"
    with pytest.raises(rail.StudyError, match="no voltage for 1 ladder nodes, first v\\(even_2\\)"):
        rail.ladder_drops(text, {"even": (1e-3, 0.1)}, 2)


# Other figures by hand

def test_sheet_resistance_against_hand_calculation():
    # 0.145 x (1 + 3.179e-3 x 95 + 3.094e-7 x 95^2) = 0.145 x 1.304797 = 0.189196 ohm/sq at 125 C
    assert rail.sheet_resistance(0.145, COEFFICIENTS, 125) == pytest.approx(0.189196, rel=1e-5)
    assert rail.sheet_resistance(0.145, COEFFICIENTS, 30) == pytest.approx(0.145, rel=1e-12)
    assert rail.sheet_resistance(0.145, COEFFICIENTS, -40) < 0.145


def test_derated_limit_against_hand_calculation():
    # Ea / (n k) = 0.7 / (2 x 8.617333e-5) = 4061.58 K; 1/398.15 - 1/363.15 = -2.42067e-4 /K;
    # exp(-0.983174) = 0.374122, so 2.8 mA/um at 90 C is 1.04754 mA/um at 125 C.
    assert rail.derated_limit(2.8, 90, 125, 0.7, 2) == pytest.approx(1.04754, rel=1e-5)
    assert rail.derated_limit(2.8, 90, 90, 0.7, 2) == pytest.approx(2.8, rel=1e-12)
    assert rail.derated_limit(2.8, 90, 60, 0.7, 2) > 2.8


def test_larger_activation_energy_against_hand_calculation():
    # Ea / (n k) = 0.9 / (2 x 8.617333e-5) = 5222.03 K; x -2.42067e-4 /K = -1.264081;
    # exp(-1.264081) = 0.282499, so 2.8 mA/um at 90 C is 0.790997 mA/um at 125 C. The 0.48 um
    # rail at 0.819444 mA/um exceeds it by 3.6%, and stays within it up to
    # 200 MHz x 0.790997 / 0.819444 = 193.06 MHz.
    assert rail.derated_limit(2.8, 90, 125, 0.9, 2) == pytest.approx(0.790997, rel=1e-5)
    result = evaluate({125: stage(average=20e-6)})
    assert result["sensitivity_limit"] == pytest.approx(0.790997, rel=1e-5)
    assert result["sensitivity_rate_limit"] == pytest.approx(193.06e6, rel=1e-4)
    # 0.393333 mA against 0.790997 mA/um asks 0.49726 um.
    assert result["sensitivity_em_width"] == pytest.approx(0.49726, rel=1e-4)
    assert result["rate_limit"] == pytest.approx(200e6 * 1.04754 / 0.819444, rel=1e-4)


def test_rail_current_against_hand_calculation():
    # 20 uA a cell of 3 sites, two rows: 13.33 uA a site; 59 sites fed from both ends put
    # 393.3 uA in the rail at each strap, 0.8194 mA/um on 0.48 um.
    per_site = rail.site_current(20e-6, 3, 2)
    assert per_site == pytest.approx(13.3333e-6, rel=1e-5)
    assert rail.end_current(per_site, 59) == pytest.approx(393.333e-6, rel=1e-5)
    result = evaluate({125: stage(average=20e-6)})
    assert result["rail_current"] == pytest.approx(393.333e-6, rel=1e-5)
    assert result["decision"].density == pytest.approx(0.819444, rel=1e-5)


def test_peak_drop_against_hand_calculation():
    # 1.5 mA a cell, 3 sites, 2 rows: 1 mA a site, 59 mA in all. At 125 C the rail is
    # 0.189196 x 27.14 / 0.48 = 10.6974 ohm, and 0.059 x 10.6974 / 8 = 78.893 mV.
    result = evaluate({125: stage(gnd_peak=1.5e-3)})
    assert result["corners"][125]["resistance"] == pytest.approx(10.6974, rel=1e-4)
    assert result["decision"].drop == pytest.approx(78.893e-3, rel=1e-4)


def test_limit_rate_against_hand_calculation():
    assert rail.limit_rate(200e6, 0.8, 1.0) == pytest.approx(250e6, rel=1e-12)


# The width and its limits

def test_width_stays_just_inside_both_limits():
    decision = rail.choose_width(0.48, 0.01, 0.4799, 1.0, 0.0899, 0.09)
    assert decision.width == 0.48
    assert decision.em_margin > 0 and decision.drop_margin > 0


def test_width_grows_just_past_the_current_limit():
    decision = rail.choose_width(0.48, 0.01, 0.4801, 1.0, 0.01, 0.09)
    assert decision.width == pytest.approx(0.49)
    assert decision.em_margin < 0


def test_width_grows_just_past_the_drop_budget():
    decision = rail.choose_width(0.48, 0.01, 0.1, 1.0, 0.0901, 0.09)
    assert decision.width == pytest.approx(0.49)
    assert decision.drop_margin < 0


def test_width_at_exactly_each_limit_stays():
    assert rail.choose_width(0.48, 0.01, 0.48, 1.0, 0.09, 0.09).width == 0.48


def test_width_against_hand_calculation():
    # 1.0 mA against 1.048 mA/um needs 0.954 um, so 0.96 on the 0.01 step; the drop
    # 0.12 V at 0.48 um against 0.09 V needs 0.64 um.
    decision = rail.choose_width(0.48, 0.01, 1.0, 1.048, 0.12, 0.09)
    assert decision.em_width == pytest.approx(0.954198, rel=1e-5)
    assert decision.drop_width == pytest.approx(0.64, rel=1e-9)
    assert decision.width == pytest.approx(0.96)


def test_width_refuses_a_zero_limit():
    with pytest.raises(rail.StudyError, match="positive"):
        rail.choose_width(0.48, 0.01, 0.4, 0.0, 0.01, 0.09)


# The report

@pytest.mark.parametrize("average, width, fate", [
    # 30 uA a cell puts 0.59 mA in the rail, which needs 0.563 um and so 0.57 um. A bare
    # met1 wire on the track at 0.51 still keeps 0.155 um from it.
    (30e-6, 0.57, "become wire-only"),
    # 40 uA a cell needs 0.76 um, which leaves 0.06 um beside a wire on that track.
    (40e-6, 0.76, "can no longer take a wire either"),
])
def test_report_of_a_wider_rail_takes_the_tracks_off_the_pin_grid(average, width, fate):
    result = evaluate({125: stage(average=average)})
    assert result["decision"].width == pytest.approx(width)
    text = report(result)
    assert f"At {width:.2f} um the met1 tracks at y = 0.51 and 4.93 leave the pin grid and {fate}." in text
    assert text.splitlines()[0].startswith("<!-- Generated by bench/rail.py")


def test_report_of_the_starting_rail_keeps_the_tracks():
    text = report(evaluate({125: stage(average=20e-6)}))
    assert "The rail stays 0.48 um wide" in text and "wire-only" not in text
    assert "tracks at y = 0.51 and 4.93 stay on the pin grid" in text
    assert "A rail one step wider, 0.49 um, would take them off it." in text


@pytest.mark.parametrize("average, outcome", [
    # 19.2 and 19.4 uA a cell put 0.787 and 0.795 mA/um in the rail, either side of 0.791.
    (19.2e-6, "would still hold it with 0.5% to spare at 200 MHz"),
    (19.4e-6, "would exceed it by 0.5% at 200 MHz"),
    (20e-6, "would exceed it by 4% at 200 MHz"),
])
def test_report_weighs_the_larger_activation_energy(average, outcome):
    text = report(evaluate({125: stage(average=average)}))
    result_section = text.split("## Result")[1].split("## The row")[0]
    assert "With 0.9 eV the limit would be 0.791 mA/um" in result_section
    assert f"the 0.48 um rail {outcome}" in result_section
    assert "is not a kit figure" in result_section


def test_report_gives_the_sign_off_bar_as_the_drop_budget():
    text = report(evaluate({125: stage()}))
    budget = next(line for line in text.splitlines() if line.startswith("| IR budget |"))
    assert "5% of 1.80 V at the peak" in budget and "ir_drop_pct" in budget
    assert "stricter than holding its static (average) drop" in budget
    assert "allowance" not in text


# The template's numbers

def test_template_numbers():
    result = evaluate({125: stage()})
    assert (result["site_width"], result["decision"].start, result["step"]) == (0.46, 0.48, 0.01)
    assert (result["sites"], result["length"]) == (59, pytest.approx(27.14))


def test_template_site_width_sets_the_span(tmp_path):
    # 27.14 / 0.48 = 56.54, so 57 sites and 27.36 um. 1.5 mA a cell is 1 mA a site, 57 mA in
    # all, through 0.189196 x 27.36 / 0.48 = 10.7842 ohm: 0.057 x 10.7842 / 8 = 76.837 mV.
    path = template_copy(tmp_path, {"site.width": 0.48, "pins.x_pitch": 0.48, "pins.x_first": 0.24})
    result = evaluate({125: stage(gnd_peak=1.5e-3)}, template=rail.read_template(path))
    assert (result["sites"], result["length"]) == (57, pytest.approx(27.36))
    assert result["decision"].drop == pytest.approx(76.837e-3, rel=1e-4)


def test_template_rail_width_sets_the_start(tmp_path):
    # 0.393333 mA on 0.50 um is 0.786667 mA/um; the rail is 0.189196 x 27.14 / 0.50 = 10.2696 ohm.
    path = template_copy(tmp_path, {"rails.met1_width": 0.5})
    template = rail.read_template(path)
    result = evaluate({125: stage(average=20e-6)}, template=template)
    assert result["decision"].start == 0.5
    assert result["decision"].density == pytest.approx(0.786667, rel=1e-5)
    assert result["corners"][125]["resistance"] == pytest.approx(10.2696, rel=1e-4)
    # At 0.50 um the tracks at 0.51 and 4.93 are wire-only already, so none is at stake.
    assert result["tracks"] == []
    assert "stay on the pin grid" not in report(result, template)


@pytest.mark.parametrize("width, expected", [
    (0.48, []),
    (0.49, [(0.51, "wire"), (4.93, "wire")]),
    # A bare wire on the track at 0.51 keeps m1.2 (0.14) up to a 0.60 um rail, not past it.
    (0.60, [(0.51, "wire"), (4.93, "wire")]),
    (0.61, [(0.51, "none"), (4.93, "none")]),
])
def test_lost_pin_tracks(width, expected):
    assert rail.lost_pin_tracks(SC16, width) == expected


# Broken templates

def test_missing_template_fails(tmp_path):
    with pytest.raises(rail.StudyError, match="no such template"):
        rail.read_template(tmp_path / "sc16.toml")


def test_template_without_a_site_width_fails(tmp_path):
    path = template_copy(tmp_path, {"site.width": None})
    with pytest.raises(rail.StudyError, match="site.width: missing"):
        rail.read_template(path)


def test_template_of_a_wrong_kit_fails(tmp_path):
    path = template_copy(tmp_path, {"kit": '"nokit"'})
    with pytest.raises(rail.StudyError, match="kit 'nokit' is not installed"):
        rail.read_template(path)


def test_missing_rule_table_fails(tmp_path):
    with pytest.raises(rail.StudyError, match="no such rule table"):
        rail.read_template(ROOT / "templates" / "sc16.toml", tmp_path / "sky130.toml")


# Worst picks, in both orders

@pytest.mark.parametrize("power, ground, expected", [
    (1.6e-3, 1.5e-3, ("pwr", 1.6e-3)),
    (1.5e-3, 1.6e-3, ("gnd", 1.6e-3)),
])
def test_worst_rail(power, ground, expected):
    assert rail.worst_rail({"pwr_peak": power, "gnd_peak": ground}, "peak") == expected


@pytest.mark.parametrize("cold, hot, expected", [
    (stage(gnd_peak=2.4e-3), stage(gnd_peak=1.2e-3), -40),
    (stage(gnd_peak=1.2e-3), stage(gnd_peak=1.5e-3), 125),
])
def test_worst_drop_corner(cold, hot, expected):
    assert evaluate({-40: cold, 125: hot})["drop_corner"] == expected


@pytest.mark.parametrize("cold, hot, expected", [
    (stage(average=21e-6), stage(average=20e-6), -40),
    (stage(average=20e-6), stage(average=21e-6), 125),
])
def test_worst_current_corner(cold, hot, expected):
    result = evaluate({-40: cold, 125: hot})
    assert result["current_corner"] == expected
    assert result["rail_current"] == pytest.approx(21e-6 / 3 * 2 * 59 / 2, rel=1e-9)


@pytest.mark.parametrize("power, ground", [(22e-6, 20e-6), (20e-6, 22e-6)])
def test_worst_average_rail(power, ground):
    result = evaluate({125: stage(average=ground, pwr_average=power)})
    assert result["corners"][125]["average"] == 22e-6


# Stage logs

def test_stage_log_reads():
    figures = rail.stage_figures_from_text((CASES / "stage.txt").read_text(), 5e-9, "stage.txt")
    assert figures["gnd_peak"] == pytest.approx(1.271623e-3)
    assert figures["gnd_peak_at"] == pytest.approx(11.0625e-9)
    assert figures["nfet_saturation"] == pytest.approx(1.27587e-3)


def test_missing_result_fails(tmp_path):
    with pytest.raises(rail.StudyError, match="no ngspice result"):
        rail.check_log(tmp_path)


def test_failed_exit_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text((CASES / "stage.txt").read_text())
    (tmp_path / "status").write_text("1\n")
    with pytest.raises(rail.StudyError, match="ngspice exited 1"):
        rail.check_log(tmp_path)


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "gnd_peak has no number"),
    ("short.txt", "ended at 1.35e-08 s"),
    ("aborted.txt", "too small"),
])
def test_bad_stage_log_fails(tmp_path, case, message):
    (tmp_path / "ngspice.log").write_text((CASES / case).read_text())
    (tmp_path / "status").write_text("0\n")
    with pytest.raises(rail.StudyError, match=message):
        rail.stage_figures(tmp_path, 5e-9)


def test_stage_log_without_a_figure_fails():
    text = "\n".join(line for line in (CASES / "stage.txt").read_text().splitlines()
                     if not line.startswith("out_fall "))
    with pytest.raises(rail.StudyError, match="no figure for out_fall"):
        rail.stage_figures_from_text(text, 5e-9, "stage.txt")


def test_stage_log_with_a_figure_twice_fails():
    text = (CASES / "stage.txt").read_text() + "time_end = 1.5E-08\n"
    with pytest.raises(rail.StudyError, match="time_end is printed twice"):
        rail.stage_figures_from_text(text, 5e-9, "stage.txt")


# Broken kit and flow files

@pytest.mark.parametrize("case, message", [
    ("no_temperature.tlef", "names no mA/um unit or Tj"),
    ("no_resistance.tlef", "lacks RESISTANCE RPERSQ"),
    ("nothing.tlef", "no such technology LEF"),
])
def test_bad_technology_lef_fails(case, message):
    with pytest.raises(rail.StudyError, match=message):
        rail.read_met1(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("no_met4.tcl", "found 0 and 1"),
    ("garbled_pitch.tcl", "lacks a numeric width, pitch or offset"),
    ("nothing.tcl", "no such power grid script"),
])
def test_bad_power_grid_fails(case, message):
    with pytest.raises(rail.StudyError, match=message):
        rail.read_straps(CASES / case)


def test_missing_resistor_model_fails(tmp_path):
    (tmp_path / "models.spice").write_text(".param tc1sky130_fd_pr__res_generic_m1 = 3e-3\n")
    with pytest.raises(rail.StudyError, match="no tc2"):
        rail.read_temperature_coefficients(tmp_path / "models.spice")


# Broken study inputs

def test_garbled_study_fails(tmp_path):
    (tmp_path / "rail.toml").write_text("[stage]\nload = 50e-15\n")
    with pytest.raises(rail.StudyError, match="no supply.vdd"):
        rail.load_study(tmp_path / "rail.toml")


def test_wrong_kit_fails(tmp_path, capsys):
    models = tmp_path / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice"
    code = rail.main(["--models", str(models), "--pdn", str(CASES / "no_met4.tcl"),
                      "--out", str(tmp_path / "out"), "--report", str(tmp_path / "rail.md")])
    assert code == 1
    assert "no such model library" in capsys.readouterr().err
    assert not (tmp_path / "rail.md").exists()


def test_missing_template_stops_the_study(tmp_path, capsys):
    code = rail.main(["--models", str(MODELS), "--pdn", str(CASES / "no_met4.tcl"),
                      "--template", str(tmp_path / "sc16.toml"),
                      "--out", str(tmp_path / "out"), "--report", str(tmp_path / "rail.md")])
    assert code == 1
    assert "no such template" in capsys.readouterr().err
    assert not (tmp_path / "rail.md").exists()


def test_models_that_ngspice_cannot_load_fail(tmp_path):
    models = tmp_path / "nokit.lib.spice"
    models.write_text(".lib ff\n.endl ff\n")
    study = dict(STUDY, supply=dict(STUDY["supply"], temperatures=[125]))
    with pytest.raises(rail.StudyError, match="ngspice exited 1"):
        rail.run_stages(study, models, tmp_path)


# The kit's own files

def test_kit_figures():
    met1 = rail.read_met1(PDK / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef")
    assert met1 == {"sheet_resistance": 0.145, "density_limit": 2.8, "density_temperature": 90.0}
    coefficients = rail.read_temperature_coefficients(
        PDK / "libs.tech/combined/continuous/models_resistors.spice")
    assert coefficients == {"tc1": 3.179e-3, "tc2": 3.094e-7, "tref": 30.0}


@pytest.mark.skipif("FLOW_HOME" not in os.environ, reason="FLOW_HOME is not set")
def test_flow_straps():
    straps = rail.read_straps(Path(os.environ["FLOW_HOME"]) / "platforms/sky130hd/pdn.tcl")
    assert straps == STRAPS


# Output stage

@pytest.fixture(scope="module")
def hot_stage(tmp_path_factory):
    study = dict(STUDY, supply=dict(STUDY["supply"], temperatures=[125]))
    return rail.run_stages(study, MODELS, tmp_path_factory.mktemp("stage"))[125]


def test_stage_average_against_charge_a_cycle(hot_stage):
    # The load alone takes C V f = 50 fF x 1.8 V x 200 MHz = 18 uA from VPWR and returns it to
    # VGND; the stage's drain capacitance and crossover current add a little on top.
    for name in ("pwr_average", "gnd_average"):
        assert 18e-6 <= hot_stage[name] <= 1.3 * 18e-6


def test_stage_peaks_against_saturation_current(hot_stage):
    assert 0.7 <= hot_stage["pwr_peak"] / hot_stage["pfet_saturation"] <= 1.3
    assert 0.7 <= hot_stage["gnd_peak"] / hot_stage["nfet_saturation"] <= 1.3


def test_stage_peaks_on_their_own_edges(hot_stage):
    ramp = STUDY["stage"]["input_slew"] / 0.8
    rise_start, fall_start = hot_stage["out_rise_start"], hot_stage["out_fall_start"]
    assert rise_start - ramp <= hot_stage["pwr_peak_at"] <= rise_start + hot_stage["out_rise"]
    assert fall_start - ramp <= hot_stage["gnd_peak_at"] <= fall_start + hot_stage["out_fall"]


def test_stage_edges_against_hand_calculation(hot_stage):
    # From 90% to 10% the load moves 1.44 V; at the saturation current that takes C x 1.44 / I.
    # The current falls off near the end of the swing, so the edge is somewhat slower.
    for edge, device in (("out_rise", "pfet_saturation"), ("out_fall", "nfet_saturation")):
        estimate = 50e-15 * 1.44 / hot_stage[device]
        assert 1.0 <= hot_stage[edge] / estimate <= 1.6
