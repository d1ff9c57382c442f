import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plot_curves", ROOT / "doc" / "plot_curves.py")
plot_curves = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_curves)

RECORDS = ["runs/signoff/hostrim/values.csv", "runs/model/trip_points.csv", "runs/curves/hysteresis.csv",
           "runs/curves/delay.csv", "runs/trim_curve/trim_error.csv", "rtl/hostrim_model_tt.svh"]
CURVES = ["curve_trip_code.png", "curve_hysteresis.png", "curve_delay.png", "curve_trim_error.png",
          "curve_trim_range.png"]


@pytest.fixture
def copy(tmp_path, monkeypatch):
    """The committed records in a copy of the project, and an empty doc/ for the curves."""
    for record in RECORDS:
        (tmp_path / record).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / record, tmp_path / record)
    (tmp_path / "doc").mkdir()
    monkeypatch.setattr(plot_curves, "ROOT", tmp_path)
    monkeypatch.setattr(plot_curves, "DOC", tmp_path / "doc")
    return tmp_path


def test_every_curve_is_drawn_from_the_committed_records(copy):
    plot_curves.main()
    for curve in CURVES:
        assert (copy / "doc" / curve).stat().st_size > 10000


def test_a_missing_record_fails(copy):
    (copy / "runs/curves/delay.csv").unlink()
    with pytest.raises(plot_curves.CurveError, match="delay.csv is missing"):
        plot_curves.main()


def drop_lines(path, start):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(start)) + "\n")


def test_a_corner_without_delays_fails(copy):
    drop_lines(copy / "runs/curves/delay.csv", "ff_hot,")
    with pytest.raises(plot_curves.CurveError, match="ff_hot"):
        plot_curves.main()


def test_an_unread_trip_error_place_fails(copy):
    path = copy / "runs/signoff/hostrim/values.csv"
    path.write_text(path.read_text().replace("tt temp=-40 vdd=1.62 sample 1,", "tt somewhere,", 1))
    with pytest.raises(plot_curves.CurveError, match="not read"):
        plot_curves.main()


def test_a_missing_trim_curve_record_fails(copy):
    (copy / "runs/trim_curve/trim_error.csv").unlink()
    with pytest.raises(plot_curves.CurveError, match="trim_error.csv is missing"):
        plot_curves.main()


def test_an_unread_trimmed_error_fails(copy):
    path = copy / "runs/trim_curve/trim_error.csv"
    lines = path.read_text().splitlines()
    fields = lines[1].split(",")
    fields[5] = "nan"
    path.write_text("\n".join([lines[0], ",".join(fields)] + lines[2:]) + "\n")
    with pytest.raises(plot_curves.CurveError, match="not read"):
        plot_curves.main()


def test_a_temperature_without_trimmed_errors_fails(copy):
    drop_lines(copy / "runs/trim_curve/trim_error.csv", "ss_cold,125,")
    with pytest.raises(plot_curves.CurveError, match="ss_cold, 125 C"):
        plot_curves.main()
