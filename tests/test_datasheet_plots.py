import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402


def recorded(folder, bench, runs):
    """A signoff sim folder with one run.log for each (run name, log text)."""
    for name, text in runs.items():
        run = folder / "spec" / bench / name
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)
    return folder


def test_run_names_give_the_corner_and_settings():
    assert datasheet_plots.conditions("ss_temp_-40_tsel_0.0_vdd_0.9") == ("ss", {"temp": "-40", "tsel": "0.0", "vdd": "0.9"})
    assert datasheet_plots.conditions("ss_recovery_-0.2n_tsel_1.0_vdd_1.08")[1]["recovery"] == "-0.2n"
    with pytest.raises(ValueError):
        datasheet_plots.conditions("ss_temp_-40_vdd")


def test_a_figure_must_be_printed_once_as_a_number(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("applied_hold_ns = 0.06\naccess_ns = 2.6531\n")
    assert datasheet_plots.figure(log, "access_ns") == 2.6531
    log.write_text("applied_hold_ns = 0.06\n")
    with pytest.raises(ValueError):
        datasheet_plots.figure(log, "access_ns")
    log.write_text("access_ns = nope\n")
    with pytest.raises(ValueError):
        datasheet_plots.figure(log, "access_ns")
    log.write_text("access_ns = 1\naccess_ns = 2\n")
    with pytest.raises(ValueError):
        datasheet_plots.figure(log, "access_ns")


def test_sweep_keeps_the_corner_temperature_and_checks_repeated_points(tmp_path):
    first = recorded(tmp_path / "a", "access", {"ss_temp_-40_tsel_0_vdd_0.9": "access_ns = 5.70\n",
                                                "ss_temp_105_tsel_0_vdd_0.9": "access_ns = 4.71\n",
                                                "tt_temp_25_tsel_1.0_vdd_1.2": "access_ns = 1.5\n"})
    again = recorded(tmp_path / "b", "access", {"ss_temp_-40_tsel_0.0_vdd_0.9": "access_ns = 5.701\n"})
    keys = [("ss", 0, 0.9), ("tt", 1, 1.2)]
    points = datasheet_plots.sweep([first, again], "access", "access_ns", keys)
    assert points == {("ss", 0, 0.9): (5.70, str(first)), ("tt", 1, 1.2): (1.5, str(first))}
    apart = recorded(tmp_path / "c", "access", {"ss_temp_-40_tsel_0_vdd_0.9": "access_ns = 5.9\n"})
    with pytest.raises(ValueError):
        datasheet_plots.sweep([first, apart], "access", "access_ns", keys)
    with pytest.raises(ValueError):
        datasheet_plots.sweep([first], "access", "access_ns", keys + [("ff", 0, 1.32)])
    with pytest.raises(ValueError):
        datasheet_plots.sweep([tmp_path / "absent"], "access", "access_ns", keys)
    partial = datasheet_plots.sweep([first], "access", "access_ns", keys[:1], optional=[("tt", 1, 1.2), ("ff", 1, 1.32)])
    assert set(partial) == {("ss", 0, 0.9), ("tt", 1, 1.2)}


def test_samples_need_one_temperature(tmp_path):
    folder = recorded(tmp_path / "run", "snm", {
        "ff_vdd_0.9_sample_1": "Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\nread_snm_mv = 120\n",
        "ff_vdd_0.9_sample_2": "Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\nread_snm_mv = 110\n",
        "ff_vdd_0.8_sample_1": "Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\nread_snm_mv = 90\n"})
    assert datasheet_plots.samples(folder, "snm", "ff", 0.9, "read_snm_mv") == ([120.0, 110.0], 105.0)
    (folder / "spec/snm/ff_vdd_0.9_sample_2/run.log").write_text("Doing analysis at TEMP = -40.0\nread_snm_mv = 110\n")
    with pytest.raises(ValueError):
        datasheet_plots.samples(folder, "snm", "ff", 0.9, "read_snm_mv")


def test_lobes_give_the_largest_square_of_each_side():
    # Two ideal curves: the left half steps from 1 to 0 at 0.5 and the right one mirrors it, so each lobe
    # holds a square of side 0.5 less one step of u between the step and the rail.
    points = []
    for k in range(-100, 101):
        u = k / 100
        xl = min(max(0.5 + u, 0), 1)
        points.append((xl, 1.0 if xl < 0.5 else 0.0, 1.0 if u > 0 else 0.0, min(max(0.5 - u, 0), 1)))
    squares = datasheet_plots.lobes(points, 1.0)
    assert squares["upper"][0] == pytest.approx(0.49) and squares["lower"][0] == pytest.approx(0.49)
    with pytest.raises(ValueError):
        datasheet_plots.lobes([point for point in points if point[0] + point[1] > point[2] + point[3]], 1.0)
