import os
from pathlib import Path

import pytest

from kerbuf import model_bench, noise_groups, stages

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCHEMATIC = Path(CASES, "stages_schematic.spice").read_text()
SCHEMATICS = {cell: SCHEMATIC for cell in ("bias_generator", "input_stage", "output_stage")}
TOP = Path(CASES, "..", "..", "cells", "kerbuf.spice").read_text()
INPUT = noise_groups.groups(stages.noise_labels(SCHEMATIC, SCHEMATICS, TOP), "", model_bench.INPUT_GROUPS)
KIT_HEADER = ".lib {}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=3.3\n".format(
    os.environ.get("PDK_ROOT", "/opt/pdk"))


def test_figures_read():
    output = "noise\nfigure gm_input 4.0e-4\nfigure out_offset -1.5e-3\n"
    assert model_bench.read_figures(output, ["gm_input", "out_offset"]) == {"gm_input": 4e-4, "out_offset": -1.5e-3}


def test_missing_figure_fails():
    with pytest.raises(model_bench.ModelBenchError, match="out_offset"):
        model_bench.read_figures("figure gm_input 4e-4\n", ["gm_input", "out_offset"])


@pytest.mark.parametrize("line", ["figure gm_input", "figure gm_input abc", "figure gm_input 1e-4 V",
                                  "figure gm_input nan"])
def test_garbled_figure_fails(line):
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.read_figures(line + "\n", ["gm_input"])


def test_corner_from_the_header():
    assert model_bench.corner_of(".temp -40\n.param vdd=3.6\n") == (-40.0, 3.6)
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.corner_of(".temp 27\n")


def test_kit_mismatch_coefficients():
    found = model_bench.kit_mismatch(KIT_HEADER)
    assert found["sg13_hv_nmos"].vt == pytest.approx(0.007)
    assert found["sg13_hv_pmos"].vt == pytest.approx(0.0045)
    assert found["sg13_hv_pmos"].beta == pytest.approx(0.004)


def test_header_without_the_mos_library_fails():
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.kit_mismatch(".temp 27\n")


def test_header_naming_a_missing_kit_fails(tmp_path):
    with pytest.raises(OSError):
        model_bench.kit_mismatch(f".lib {tmp_path}/nokit/cornerMOShv.lib mos_tt\n")


def square_law(overdrive, k=1e-3):
    step = 0.01
    return {f"monitor_{label}": k * (overdrive + offset) ** 2
            for label, offset in (("low", -step), ("centre", 0.0), ("high", step))}


def test_curvature_of_a_square_law():
    assert model_bench.curvature(square_law(0.2)) == pytest.approx(5.0)
    assert model_bench.curvature(square_law(0.1)) == pytest.approx(10.0)


def test_curvature_with_swapped_points_fails():
    points = square_law(0.2)
    points["monitor_low"], points["monitor_high"] = points["monitor_high"], points["monitor_low"]
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.curvature(points)


def test_group_noise_of_a_block():
    groups = model_bench.group_noise(os.path.join(CASES, "model_block_noise.txt"), INPUT,
                                     lambda inoise, onoise: 1.0)
    assert groups["input_pairs"] == pytest.approx(3e-12)
    assert groups["input_refill"] == pytest.approx(4e-12)
    assert groups["input_tails_switch_mirror"] == 0.0


def test_group_noise_scale_is_applied():
    groups = model_bench.group_noise(os.path.join(CASES, "model_block_noise.txt"), INPUT,
                                     lambda inoise, onoise: inoise / onoise)
    assert groups["input_pairs"] == pytest.approx(3e-12 * 2.5e-8 / 5e-12)


def test_element_outside_the_block_fails():
    with pytest.raises(noise_groups.NoiseGroupError, match="no group"):
        model_bench.group_noise(os.path.join(CASES, "model_block_noise_stray.txt"), INPUT,
                                lambda inoise, onoise: 1.0)


def test_groups_short_of_the_total_fail():
    with pytest.raises(noise_groups.NoiseGroupError, match="ngspice"):
        model_bench.group_noise(os.path.join(CASES, "model_block_noise_short.txt"), INPUT,
                                lambda inoise, onoise: 1.0)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(OSError):
        model_bench.group_noise(str(tmp_path / "none.txt"), INPUT, lambda inoise, onoise: 1.0)


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("inoise_spectrum = 1e-9\nonoise_spectrum 1e-9\n")
    with pytest.raises(noise_groups.NoiseGroupError):
        model_bench.group_noise(str(path), INPUT, lambda inoise, onoise: 1.0)


STAGE = {"current_dn_p": -12e-6, "current_dn_n": -13e-6, "current_dp_p": 24e-6, "current_dp_n": 25e-6,
         "transconductance_dn_p": -100e-6, "transconductance_dn_n": 100e-6,
         "transconductance_dp_p": -110e-6, "transconductance_dp_n": 110e-6}
LINES = {f"line_{name}": 7e-6 for name in ("isnk_sum", "isnk_casc", "isnk_ab", "isrc_sum", "isrc_casc",
                                           "isrc_ab", "isnk_in", "isrc_in")}


def test_output_deck_pushes_the_input_stage_currents_into_each_node():
    deck = model_bench.output_deck("header.spice", "cells.spice", LINES, STAGE, {})
    assert "bdn_p 0 dn_p i=-1.2e-05+(-0.0001)*v(inp,inn)" in deck
    assert "bdp_n 0 dp_n i=2.5e-05+(0.00011)*v(inp,inn)" in deck
    assert "iisnk_sum isnk_sum 0 7e-06" in deck
    assert "iisrc_ab vdd isrc_ab 7e-06" in deck


def test_input_deck_sums_the_folding_currents_with_the_signal_signs():
    folding = {"dn_p": 3.0, "dn_n": 3.0, "dp_p": 0.4, "dp_n": 0.4}
    deck = model_bench.input_deck("header.spice", "cells.spice", LINES, folding, {})
    assert "hfold fold 0 poly(4) vdn_p vdn_n vdp_p vdp_n 0 -1 1 -1 1" in deck
    assert "iisnk_in isnk_in 0 7e-06" in deck
    assert "iisrc_in vdd isrc_in 7e-06" in deck


def device(kind, source):
    return stages.Found(("x",), kind, [], ["x"], 10e-6, 1e-6, source)


def test_source_resistance_of_a_degenerated_device():
    mismatch = {"sg13_hv_pmos": model_bench.model.Mismatch(0.0045, 0.004, 3e-9, 3e-9),
                "sg13_hv_nmos": model_bench.model.Mismatch(0.007, 0.005, 3e-9, 3e-9)}
    figures = {"source_mpfp": 3.2, "source_mpl": 3.25, "source_mnr": 0.2}
    devices = {}
    for name in ("mpp", "mpfp", "mpl", "mnr", "mnl"):
        figures[f"gm_{name}"] = 1e-4
        figures[f"id_{name}"] = 1e-5
        kind = "sg13_hv_pmos" if name.startswith("mp") else "sg13_hv_nmos"
        devices[name] = device(kind, "net")
    runs = {name: figures for name in devices}
    found = {device.name: device for device in model_bench.offset_devices(runs, devices, mismatch, 3.3)}
    assert found["mpp"].degeneration == 0.0
    assert found["mpfp"].degeneration == pytest.approx(10e3)
    assert found["mpl"].degeneration == pytest.approx(5e3)
    assert found["mnr"].degeneration == pytest.approx(20e3)
    assert found["mnl"].degeneration == 0.0


def test_source_nets_skip_pairs_and_rails():
    devices = {"mpp": device("sg13_hv_pmos", "xinput.tail_p"), "mpl": device("sg13_hv_pmos", "xoutput.top_degen_left"),
               "mpr": device("sg13_hv_pmos", "vdd"), "mnl": device("sg13_hv_nmos", "vss")}
    degenerated = {"mpp": False, "mpl": True, "mpr": True, "mnl": True}
    assert model_bench.source_nets(devices, degenerated) == {"mpl": "xoutput.top_degen_left"}


def test_stage_devices_of_renumbered_fingers():
    text = Path(CASES, "stages_fingers.spice").read_text()
    devices = model_bench.kit_devices(text, "input_stage", model_bench.OFFSET_INPUT, SCHEMATIC, TOP)
    assert list(devices) == list(model_bench.OFFSET_INPUT)
    assert devices["mpp"].width == pytest.approx(250e-6) and len(devices["mpp"].fingers) == 25
    assert devices["mpfn"].source == "xinput.refill_n"
    lines = model_bench.device_lines(devices, model_bench.OFFSET_INPUT)
    gm = next(line for line in lines if line.startswith("let value =") and "xinput.x" in line)
    assert gm.count("[gm]") == 25
    assert "let value = v(xinput.refill_p)" in lines


def test_stage_runs_need_the_stage_subcircuit():
    text = Path(CASES, "stages_flat.spice").read_text()
    with pytest.raises(model_bench.ModelBenchError, match="own subcircuit"):
        model_bench.kit_devices(text, "input_stage", model_bench.OFFSET_INPUT, SCHEMATIC, TOP)
