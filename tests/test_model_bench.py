import pathlib
import sys

import numpy as np
import pytest

from model.blocks import Waves, pixel_parameters, read_values, read_waves
from model.parameters import ParameterError, load_parameters
from model.pixel import PixelModel

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"

# event times of the synthetic pixel run, in s, as benches/model_pixel.sp writes them
EVENTS = dict(light_capacitance=1.2e-9, light_readout=0.9e-9, release1=1e-6, light_on1=21e-6, light_off1=31e-6,
              release2=31.8e-6, select_on=32.1e-6, reset_sample_off=32.4e-6, light_on2=32.45e-6,
              sample_start=32.6e-6, sample_period=300e-9, sample_width=200e-9, sample_count=60, skip_slot=12,
              signal_sample_off=36.4e-6, clear_on=50.9e-6, read_off=51.9e-6)
CAPACITANCE = 25e-15
POST_RESET = 1.03
KICK = 2e-3
KNEE = 0.60


def transfer(sense):
    """Held level: gain 0.85 down to the knee, 0.4 below it."""
    return np.where(sense > KNEE, 0.85 * sense - 0.33, 0.85 * KNEE - 0.33 + 0.4 * (sense - KNEE))


def synthetic_run():
    e = EVENTS
    time = np.arange(0, 52e-6, 5e-9)
    sense = np.full_like(time, 1.0)
    sense[time >= e["release1"]] = POST_RESET
    ramp = (time >= e["light_on1"]) & (time < e["light_off1"])
    sense[ramp] = POST_RESET - e["light_capacitance"] * (time[ramp] - e["light_on1"]) / CAPACITANCE
    sense[(time >= e["light_off1"]) & (time < e["release2"])] = 1.0
    after = time >= e["release2"]
    sense[after] = POST_RESET
    sense[time >= e["select_on"]] += KICK
    lit = time >= e["light_on2"]
    sense[lit] -= e["light_readout"] * (time[lit] - e["light_on2"]) / CAPACITANCE

    held1 = np.zeros_like(time)
    for k in range(e["sample_count"]):
        if k == e["skip_slot"]:
            continue
        close = e["sample_start"] + k * e["sample_period"] + e["sample_width"]
        held1[time >= close] = transfer(np.interp(close, time, sense))
    reset2 = np.where(time >= e["reset_sample_off"], transfer(np.interp(e["reset_sample_off"], time, sense)), 0.0)
    signal2 = np.where(time >= e["signal_sample_off"], transfer(np.interp(e["signal_sample_off"], time, sense)), 0.0)
    mantissa = 0.8 * (reset2[-1] - signal2[-1])
    vsig = np.where(time >= e["clear_on"] + 200e-9, 0.3, 0.0)
    vrst = vsig + np.where(time >= e["clear_on"] + 200e-9, mantissa, 0.0)
    columns = {"time": time, "v(sense)": sense, "v(xhold.signal1)": held1, "v(xhold.signal2)": signal2,
               "v(xhold.reset2)": reset2, "v(vsig)": vsig, "v(vrst_out)": vrst}
    return Waves(columns)


def test_pixel_run_gives_its_known_parameters():
    parameters, extras = pixel_parameters(dict(EVENTS), synthetic_run())
    assert parameters["post_reset_v"] == pytest.approx(POST_RESET)
    assert parameters["sense_capacitance_f"] == pytest.approx(CAPACITANCE, rel=1e-6)
    assert parameters["leakage_a"] == pytest.approx(0.0, abs=1e-18)
    assert parameters["read_ratio"] == pytest.approx(0.8, rel=1e-6)
    assert parameters["readout_gain"] == pytest.approx(0.68, rel=1e-3)
    assert parameters["select_kick_v"] == pytest.approx(KICK, rel=1e-3)
    # the gain falls to 0.4 below the knee; the samples are 10.8 mV apart
    assert POST_RESET + KICK - KNEE - 0.011 < parameters["swing_v"] <= POST_RESET + KICK - KNEE
    # 100 mV below the post-reset level takes 100 mV of 25 fF
    charge = np.interp(POST_RESET - 0.1, parameters["level_v"][::-1], parameters["charge_c"][::-1])
    assert charge == pytest.approx(0.1 * CAPACITANCE, rel=1e-6)


def test_pixel_run_without_a_value_fails():
    values = dict(EVENTS)
    del values["read_off"]
    with pytest.raises(ParameterError, match="read_off"):
        pixel_parameters(values, synthetic_run())


def test_garbled_pixel_files_fail():
    with pytest.raises(ParameterError):
        read_waves(CASES / "model_pixel_waves_garbled.txt")
    with pytest.raises(ParameterError):
        read_values(CASES / "model_pixel_values_garbled.txt")
    with pytest.raises(FileNotFoundError):
        read_values(CASES / "absent_values.txt")


RECON_PRINTOUT = """frame pixel current_pa exponent mantissa_mv drop_mv scaled_mv
1 1 658.00 111 40.00 200.0 400.0
1 2 23.50 000 50.00 180.0 50.0
1 3 100.00 100 47.00 150.0 99.0
error_pct = 1.2
saturated = 0
"""


def test_recon_printout_is_read():
    readings, figures = model_bench.parse_recon_post(RECON_PRINTOUT)
    assert [r["resets"] for r in readings] == [3, 0, 1]
    assert readings[0]["current"] == pytest.approx(658e-12)
    assert readings[2]["scaled"] == pytest.approx(0.099)
    assert figures == {"error_pct": 1.2, "saturated": 0.0}


@pytest.mark.parametrize("text", ["", RECON_PRINTOUT.replace("100.00", "1OO.00"),
                                  RECON_PRINTOUT.replace("error_pct = 1.2\n", ""),
                                  RECON_PRINTOUT.replace("47.00 150.0", "47.00")])
def test_garbled_recon_printout_fails(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_recon_post(text)


def test_recon_five_printout_with_its_line_section_is_read():
    readings, figures = model_bench.parse_recon_post((CASES / "recon_five_post.txt").read_text(), cosim=True)
    assert [r["resets"] for r in readings] == [5, 0, 4, 0, 3, 1, 2, 3]
    assert readings[0]["current"] == pytest.approx(2632e-12)
    assert figures["error_pct"] == 1.1
    assert figures["cosim_edge_ns"] == 1.0


@pytest.mark.parametrize("old, new", [("clear -0.50", "clear -O.50"), ("cosim_high_v = 1.2\n", "cosim_high_v 1.2\n"),
                                      ("worst edge cond_reset, lowest high level strobe, worst high level strobe\n", ""),
                                      ("cosim_edge_ns = 1\ncosim_high_v = 1.2\ncosim_high_error_mv = 0.04\n", "")])
def test_garbled_line_section_fails(old, new):
    text = (CASES / "recon_five_post.txt").read_text()
    assert text.count(old) == 1
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_recon_post(text.replace(old, new), cosim=True)


def test_line_section_must_match_the_post_command():
    text = (CASES / "recon_five_post.txt").read_text()
    with pytest.raises(model_bench.BenchError, match="unexpected"):
        model_bench.parse_recon_post(text)
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.parse_recon_post(RECON_PRINTOUT, cosim=True)


def test_recon_bench_of_each_mode_from_the_configuration():
    deck, post = model_bench.recon_bench("five")
    assert deck == ROOT / "benches" / "recon_five.sp"
    assert post == ["python3", "benches/recon_post.py", "--cosim"]
    deck, post = model_bench.recon_bench("three")
    assert deck == ROOT / "benches" / "recon.sp"


def test_recon_bench_missing_from_the_configuration_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "recon"\ndeck = "benches/recon.sp"\n')
    with pytest.raises(model_bench.BenchError, match="no single bench recon_five"):
        model_bench.recon_bench("five", config)
    with pytest.raises(model_bench.BenchError, match="no single bench recon with a deck and a post"):
        model_bench.recon_bench("three", config)
    with pytest.raises(model_bench.BenchError):
        model_bench.recon_bench("five", tmp_path / "absent.toml")


@pytest.mark.parametrize("name", ["seven", "Five", "", "5"])
def test_bad_mode_name_of_the_bench_fails(name):
    with pytest.raises(model_bench.BenchError, match="is not one of three, five"):
        model_bench.recon_bench(name)


def test_bad_mode_option_of_the_bench_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        model_bench.arguments(["--mode", "seven"])
    assert stop.value.code != 0
    assert "invalid choice: 'seven'" in capsys.readouterr().err


def test_mode_option_of_the_bench():
    assert model_bench.arguments([]).mode == "three"
    assert model_bench.arguments(["--mode", "five"]).mode == "five"


class FixedModel:
    """Stands in for PixelModel with given scaled mantissas."""

    def __init__(self, scaled):
        self.scaled = scaled

    def reading(self, current, pixel):
        return dict(resets=0, scaled=self.scaled[(current, pixel)])


def readings(scaled):
    return [dict(frame=1, pixel=pixel, current=current, resets=0, scaled=scaled[(current, pixel)])
            for current, pixel in scaled]


@pytest.mark.parametrize("order", [0, 1])
def test_agreement_picks_the_largest_difference(order):
    # both sides linear through the fit points, so each reconstructs exactly, except that the
    # transistors read 2% high at 40 pA and the model 1% low at 20 pA
    exact = {(10e-12, 1): 0.010, (20e-12, 2): 0.020, (40e-12, 3): 0.040, (80e-12, 4): 0.080}
    transistor = dict(exact)
    model = dict(exact)
    transistor[(40e-12, 3)] *= 1.02
    model[(20e-12, 2)] *= 0.99
    if order:
        transistor, model = model, transistor
    difference, rows = model_bench.agreement(FixedModel(model), readings(transistor))
    assert difference == pytest.approx(2.0, rel=1e-6)
    assert len(rows) == 4


def test_composed_deck_has_the_header_under_its_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("my title\n.include cells/pixel.spice\n.include benches/photodiode.spice\nx $ROOT/rtl\n.end\n")
    lines = model_bench.compose(deck, "HEADER", "NETLIST").splitlines()
    assert lines[:3] == ["my title", ".include HEADER", ".include NETLIST"]
    assert ".include cells/pixel.spice" not in lines
    assert ".include benches/photodiode.spice" not in lines
    assert any(line.startswith(".subckt photodiode") for line in lines)
    assert f"x {ROOT}/rtl" in lines


def test_composed_deck_writes_root_into_an_included_file(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("my title\n.include benches/sequencer_cosim.spice\n.end\n")
    text = model_bench.compose(deck, "HEADER", "NETLIST")
    assert "$ROOT" not in text and f"{ROOT}/rtl/sequencer.sv" in text


def test_deck_that_includes_itself_fails(tmp_path):
    deck = ROOT / "build" / "test_self_include.sp"
    deck.parent.mkdir(exist_ok=True)
    deck.write_text("my title\n.include build/test_self_include.sp\n.end\n")
    try:
        with pytest.raises(model_bench.BenchError):
            model_bench.compose(deck, "HEADER", "NETLIST")
    finally:
        deck.unlink()


def test_mismatch_header():
    header = "\n".join([".lib /k/cornerMOSlv.lib mos_ss", ".lib /k/cornerMOShv.lib mos_ss", ".lib /k/cornerRES.lib res_wcs",
                        ".lib /k/cornerCAP.lib cap_wcs", ".lib /k/cornerHBT.lib hbt_wcs", ".lib /k/cornerDIO.lib dio_ss",
                        ".option seed=1 gmin=1e-15"])
    text = model_bench.mismatch(header, 11)
    assert ".lib /k/cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib /k/cornerDIO.lib dio_ss" in text.splitlines()
    assert "seed=11 " in text
    with pytest.raises(model_bench.BenchError):
        model_bench.mismatch(header.replace(".option seed=1", ".option"), 11)


def test_saved_parameters_load_back(tmp_path):
    parameters = load_parameters(CASES / "model_params_linear.json")
    parameters.save(tmp_path / "again.json")
    again = load_parameters(tmp_path / "again.json")
    assert again == parameters
    assert PixelModel(again).resets(80e-12, 1) == 1
