import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402

NGSPICE = shutil.which("ngspice") is None
ICARUS = shutil.which("iverilog") is None
VDD = 1.2


def edges(*times, start=0.0, ramp=100e-12):
    """A PWL from `start` that toggles at each time, each 50% crossing exactly on its time."""
    level, points = start, [(0.0, start)]
    for time in times:
        points += [(time - ramp/2, level), (time + ramp/2, VDD - level)]
        level = VDD - level
    return "PWL(" + " ".join(f"{time:.6g} {value:g}" for time, value in points) + ")"


def steps(*spans):
    """A current PWL: each span is (from, to, amperes), in time order."""
    points, end = [(0.0, 0.0)], None
    for start, stop, amperes in spans:
        points += [(start + 1e-12, amperes)] if start == end else [(start - 1e-12, 0.0), (start, amperes)]
        points.append((stop, amperes))
        end = stop
    points.append((end + 1e-12, 0.0))
    return "PWL(" + " ".join(f"{time:.9g} {value:g}" for time, value in points) + ")"


def run_control(tmp_path, name, voltages, currents, params=""):
    """The control block of a model deck on sources of known edges in place of its circuit."""
    text = (ROOT / "benches" / "model" / f"{name}.sp").read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    kept = [line for line in text[:text.index(".control")].splitlines()
            if line.startswith((".param", ".csparam"))]
    lines = [f"{name} control block on known edges", f".param vdd={VDD}", params, *kept,
             f"VVREF vref 0 {VDD}", "RVREF vref 0 1meg"]
    for index, (node, wave) in enumerate(voltages.items()):
        lines += [f"VS{index} {node} 0 {wave}", f"RS{index} {node} 0 1meg"]
    for index, (source, wave) in enumerate(currents.items()):
        lines += [f"{source} n{index} 0 {VDD}", f"IL{index} n{index} 0 {wave}"]
    lines += [control, ".end", ""]
    path = tmp_path / f"{name}.sp"
    path.write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


# KNOWN EDGES
@pytest.mark.skipif(NGSPICE, reason="ngspice is not installed")
def test_timing_deck_measures_each_stage_and_energy_on_known_edges(tmp_path):
    n = 1e-9
    voltages = {
        "clk": edges(2*n, 8*n, 14*n, 20*n, 26*n, 32*n),
        "wden": edges(2.35*n, 8.37*n),
        "wlen": edges(2.3*n, 8.29*n, 14.29*n, 14.47*n, 26.29*n, 26.47*n),
        "cap": edges(2.05*n, 8.93*n, 14.05*n, 20.93*n, 26.05*n, 32.92*n, start=VDD),
        "pch_b": edges(2.12*n, 8.83*n, 14.12*n, 20.83*n, 26.12*n, 32.84*n),
        "wl1": edges(14.56*n, 14.75*n),
        "wl14": edges(26.55*n, 26.75*n),
        "wl3": edges(2.6*n, 8.6*n),
        "sae": edges(14.73*n, 20.37*n, 26.64*n, 32.38*n),
    }
    currents = {"VTIM": steps((14*n, 26*n, 10e-6), (26*n, 38*n, 20e-6)), "VDEC": steps((14*n, 26*n, 2e-6)),
                "VCTRL": steps((14*n, 26*n, 3e-6))}
    found = model_bench.figures(run_control(tmp_path, "timing", voltages, currents), list(model_bench.TIMING.values()))
    want = {"t_clk_cap": 0.05, "t_clk_pch": 0.12, "t_clk_wlen": 0.29, "t_clk_wlen_off": 0.47, "t_wlen_wl": 0.27,
            "t_wl_sae_slow": 0.17, "t_wl_sae_fast": 0.09, "t_clk_wden": 0.35, "t_fall_wlen": 0.29, "t_fall_wden": 0.37,
            "t_fall_sae": 0.38, "t_fall_pch": 0.84, "t_fall_cap": 0.92,
            "e_timing_slow": 0.144, "e_timing_fast": 0.288, "e_dec": 0.0288, "e_ctrl": 0.0432}
    for name, value in want.items():
        assert found[name] == pytest.approx(value, abs=2e-3), name


@pytest.mark.skipif(NGSPICE, reason="ngspice is not installed")
def test_column_deck_measures_latch_rail_and_q_from_the_later_input(tmp_path):
    n = 1e-9
    voltages = {
        "wl0": edges(1.55*n, 1.75*n, 25.55*n),
        "wl1": edges(13.55*n, 13.75*n),
        "sae": edges(1.72*n, 7.37*n, 13.72*n, 19.37*n),
        "xcol.d1": edges(2.03*n, 7.5*n, 14.02*n, 19.5*n),
        "f0": edges(2.02*n, 7.5*n),
        "f1": edges(14.05*n, 19.5*n),
        "q15": edges(2.53*n, 14.6*n),
        "xflip.xcell0.q": edges(25.65*n),
    }
    currents = {"VCOL": steps((1*n, 25*n, 8e-6)), "VDATA": steps((1*n, 25*n, 4e-6)), "VFLIP": steps((1*n, 25*n, 5e-6)),
                "VOUT": steps((1*n, 25*n, 3e-6))}
    params = " ".join(f".param {name}=0.1n" for name in ("t_clk_pch", "t_clk_wlen", "t_clk_wlen_off", "t_wlen_wl",
                                                        "t_wl_sae", "t_fall_sae", "t_fall_pch", "t_fall_wlen",
                                                        "t_clk_wden", "t_fall_wden")).replace(" .param", "\n.param")
    names = [name for source in model_bench.COLUMN.values() for name in (source if isinstance(source, tuple) else (source,))]
    found = model_bench.figures(run_control(tmp_path, "column", voltages, currents, params), names)
    want = {"t_sae_d_1": 0.31, "t_sae_d_2": 0.30, "t_sae_f0": 0.30, "t_sae_f1": 0.33, "t_late_q_rise": 0.50,
            "t_late_q_fall": 0.55, "t_write": 0.10,
            "e_critical_column": 0.1152, "e_column": 0.0576, "e_flip_column": 0.072, "e_olat": 0.01440}
    for name, value in want.items():
        assert found[name] == pytest.approx(value, abs=2e-3), name
    values = model_bench.parameters(found, model_bench.COLUMN)
    assert values["T_RAIL_Q"] == pytest.approx(0.55, abs=2e-3)
    assert values["T_SAE_RAIL"] == pytest.approx(0.33, abs=2e-3)


@pytest.mark.skipif(NGSPICE, reason="ngspice is not installed")
def test_path_deck_measures_access_both_ways_and_checks_the_words(tmp_path):
    n = 1e-9
    voltages = {
        "clk": edges(1*n, 7*n, 13*n, 19*n),
        "wlen": edges(1.29*n, 1.47*n, 13.29*n, 13.47*n),
        "wl0": edges(1.56*n, 1.75*n),
        "wl1": edges(13.56*n, 13.75*n),
        "sae": edges(1.73*n, 7.37*n, 13.73*n, 19.37*n),
        "f0": edges(2.05*n, 7.5*n),
        "f1": edges(14.05*n, 19.5*n),
        "q15": edges(2.6*n, 14.62*n),
        "q2": edges(2.2*n, 14.3*n, start=VDD),
    }
    text = run_control(tmp_path, "path", voltages, {}, ".param tsel=0")
    found = model_bench.figures(text, ("path_fail_bits", "access_rise", "access_fall"))
    assert found["access_rise"] == pytest.approx(1.60, abs=2e-3)
    assert found["access_fall"] == pytest.approx(1.62, abs=2e-3)
    assert found["path_fail_bits"] == 0

    # Q2 left at the first word's flip bit counts as a wrong bit.
    voltages["q2"] = edges(2.2*n, start=VDD)
    found = model_bench.figures(run_control(tmp_path, "path", voltages, {}, ".param tsel=0"), ("path_fail_bits",))
    assert found["path_fail_bits"] == 1


# WORST OF SEVERAL EDGES
@pytest.mark.parametrize("rise, fall", [(0.50, 0.55), (0.55, 0.50)])
def test_parameter_takes_the_slower_edge_in_either_order(rise, fall):
    found = {"t_late_q_rise": rise, "t_late_q_fall": fall}
    assert model_bench.parameters(found, {"T_RAIL_Q": ("t_late_q_rise", "t_late_q_fall")}) == {"T_RAIL_Q": 0.55}


def test_a_delay_that_is_not_positive_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.parameters({"t_write": -0.01}, {"T_WRITE": "t_write"})


@pytest.mark.parametrize("model, transistors, error", [(1.1, 1.0, 10.0), (0.9, 1.0, 10.0), (2.0, 1.0, 100.0), (1.584, 1.6106, 1.6516)])
def test_access_error_is_relative_to_the_transistors(model, transistors, error):
    assert model_bench.access_error_pct(model, transistors) == pytest.approx(error, rel=1e-3)


def test_access_error_needs_positive_times():
    with pytest.raises(model_bench.BenchError):
        model_bench.access_error_pct(1.0, 0.0)


# LOG READING
def test_figures_reads_each_named_value():
    text = "Circuit: x\nt_clk_wlen = 0.2865\nsomething else = 3\ne_dec = 1.081e-01\n"
    assert model_bench.figures(text, ("t_clk_wlen", "e_dec")) == {"t_clk_wlen": 0.2865, "e_dec": 0.1081}


@pytest.mark.parametrize("text", [
    "t_clk_wlen = 0.2865\n",                                         # e_dec missing
    "t_clk_wlen = 0.2865\ne_dec = nan\n",                            # not finite
    "t_clk_wlen = 0.2865\ne_dec = 0.1O8\n",                          # garbled
    "t_clk_wlen = 0.2865\ne_dec = 0.108\ne_dec = 0.2\n",             # printed twice
    " meas tran wl1 when v(wl1)=0.6 rise=1 failed!\nt_clk_wlen = 0.2865\ne_dec = 0.108\n",
    "Error: no such vector wlen1\nt_clk_wlen = 0.2865\ne_dec = 0.108\n",
    "doAnalyses: TRAN:  Timestep too small\nt_clk_wlen = 0.2865\ne_dec = 0.108\n",
    "",
])
def test_figures_fails_on_a_missing_or_garbled_log(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(text, ("t_clk_wlen", "e_dec"))


def test_flatten_names_the_extracted_columns_inner_nodes():
    text = ".ic v(xcol.xcell3.q)=0 v(xflip.xcell3.q)=0\nsave v(xcol.d1)"
    assert model_bench.flatten(text, "xcol") == ".ic v(xcol.xcell3_q)=0 v(xflip.xcell3.q)=0\nsave v(xcol.d1)"


def test_extracted_tells_the_layout_from_the_schematic():
    schematic = ".subckt rf_col BL\nXCELL0 BL BLB WL0 VDD VSS rf_cell\n.ends rf_col\n"
    layout = ".subckt rf_col BL\nX0 xcell0_q xcell0_qb VSS VSS sg13_lv_nmos\n.ends\n"
    assert not model_bench.extracted(schematic, "rf_col")
    assert model_bench.extracted(layout, "rf_col")
    with pytest.raises(model_bench.BenchError):
        model_bench.extracted(".subckt rf_sa BL\n.ends\n", "rf_col")


# MODEL EQUATION
@pytest.mark.skipif(ICARUS, reason="Icarus is not installed")
@pytest.mark.parametrize("tsel, sense", [(0, "T_WL_SAE_SLOW"), (1, "T_WL_SAE_FAST")])
def test_model_access_is_the_sum_of_its_stages(tmp_path, tsel, sense):
    values = {name: 0.05 + 0.01*index for index, name in enumerate(model_bench.COMMENTS)}
    values |= {"T_CLK_WLEN": 0.3, "T_CLK_WLEN_OFF": 0.5, "T_WLEN_WL": 0.27, "T_WL_SAE_SLOW": 0.61, "T_WL_SAE_FAST": 0.17,
               "T_SAE_D": 0.31, "T_SAE_RAIL": 0.42, "T_RAIL_Q": 0.55}
    model_bench.write_parameters(tmp_path / "rf16x16_params.svh", values, "test", tmp_path)
    found = model_bench.run_model(tmp_path, tsel)
    want = 0.3 + 0.27 + values[sense] + 0.42 + 0.55
    assert found["model_access_rise"] == pytest.approx(want, abs=2e-3)
    assert found["model_access_fall"] == pytest.approx(want, abs=2e-3)

    # With the data column's latch later than the rails, Q waits for it.
    values["T_SAE_D"] = 0.52
    model_bench.write_parameters(tmp_path / "rf16x16_params.svh", values, "test", tmp_path)
    found = model_bench.run_model(tmp_path, tsel)
    assert found["model_access_rise"] == pytest.approx(want + 0.10, abs=2e-3)
