import pytest

from allrail import datasheet
from allrail.datasheet import DatasheetError

LIMITS = {
    "phase_margin": {"name": "phase_margin", "figure": "cm.pm_min_deg", "min": 50, "unit": "deg",
                     "about": "phase margin"},
    "current_fast": {"name": "current_fast", "figure": "current.idd_ua", "max": 700, "unit": "uA",
                     "about": "supply current"},
    "ripple_error": {"name": "ripple_error", "figure": "model.ripple_peak_mv", "max": 0.8, "unit": "mV",
                     "about": "ripple"},
}


def values_file(folder, rows):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return folder


# reading runs

def test_read_values(tmp_path):
    run = values_file(tmp_path, ["phase_margin,tt fast=1,61.06,deg,schematic",
                                 'phase_margin,"ss_hot cm_position=0.0 fast=0, sigma of 30 samples",70.5,deg,schematic'])
    rows = datasheet.read_values([run])
    assert [row["value"] for row in rows] == [61.06, 70.5]
    assert datasheet.mode_of(rows[0]["where"]) == "fast"
    assert datasheet.mode_of(rows[1]["where"]) == "low power"
    assert datasheet.corner_of(rows[1]["where"]) == "ss_hot"


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nphase_margin,tt fast=1,,deg,schematic\n",
    "row,where,value,unit,netlist\nphase_margin,tt fast=1,sixty,deg,schematic\n",
    "name,value\nphase_margin,61\n",
    ""])
def test_read_values_refuses_garbled(tmp_path, text):
    path = tmp_path / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values([tmp_path])


def test_read_values_refuses_a_run_without_values(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values([tmp_path])


# least, typical and greatest

@pytest.mark.parametrize("order", [1, -1])
def test_characteristics_pick_the_worst_at_tt(tmp_path, order):
    rows = [{"row": "phase_margin", "where": f"tt fast=1 cm_position={index}", "value": value, "unit": "deg"}
            for index, value in enumerate([61.0, 55.0][::order])]
    rows.append({"row": "phase_margin", "where": "ff_cold fast=1", "value": 51.6, "unit": "deg"})
    rows += [{"row": "current_fast", "where": f"tt fast=1 cm_position={index}", "value": value, "unit": "uA"}
             for index, value in enumerate([400.0, 413.0][::order])]
    lines = {line["row"]: line for line in datasheet.characteristics(rows, LIMITS)}
    assert lines["phase_margin"]["typical"] == 55.0
    assert (lines["phase_margin"]["least"], lines["phase_margin"]["greatest"]) == (51.6, 61.0)
    assert lines["current_fast"]["typical"] == 413.0
    assert lines["phase_margin"]["source"] == "extracted core"


def test_characteristics_split_the_modes_and_name_the_model():
    rows = [{"row": "phase_margin", "where": "tt fast=1", "value": 61.0, "unit": "deg"},
            {"row": "phase_margin", "where": "tt fast=0", "value": 76.0, "unit": "deg"},
            {"row": "ripple_error", "where": "tt", "value": 6.8, "unit": "mV"}]
    lines = {(line["row"], line["mode"]): line for line in datasheet.characteristics(rows, LIMITS)}
    assert lines[("phase_margin", "fast")]["typical"] == 61.0
    assert lines[("phase_margin", "low power")]["typical"] == 76.0
    assert lines[("ripple_error", "")]["source"] == "model"


def test_characteristics_refuse_an_unknown_row():
    with pytest.raises(DatasheetError):
        datasheet.characteristics([{"row": "nokit_row", "where": "tt", "value": 1.0, "unit": ""}], LIMITS)


# the model bench's figures

def model_log(folder, corner, drop=None):
    path = folder / "spec" / "model" / corner / "command.log"
    path.parent.mkdir(parents=True)
    names = [name for name in datasheet.MODEL_FIGURES if name != drop]
    path.write_text("follower at 1.650 V: a0_db 107.9, ugf_mhz 21.57\n"
                    + "".join(f"{name} = {index + 1.5}\n" for index, name in enumerate(names)))


def test_model_figures(tmp_path):
    model_log(tmp_path, "tt")
    model_log(tmp_path, "ss_hot")
    figures = datasheet.model_figures([tmp_path])
    assert sorted(figures) == ["ss_hot", "tt"]
    assert figures["tt"]["a0_db"] == 1.5


def test_model_figures_refuse_a_short_log(tmp_path):
    model_log(tmp_path, "tt", drop="ripple_peak_mv")
    with pytest.raises(DatasheetError):
        datasheet.model_figures([tmp_path])
    with pytest.raises(DatasheetError):
        datasheet.model_figures([tmp_path / "nothing"])


# offsets of the mismatch run

def test_offsets(tmp_path):
    for index, value in enumerate([1.5, -2.25, 0.5]):
        folder = tmp_path / "fast" / "spec" / "offset" / f"ss_hot_fast_1_sample_{index + 1}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"follower slope 1.0002 at 0.750 V\nvos_mv = {value}\n")
    assert sorted(datasheet.offsets(tmp_path, "fast")) == [-2.25, 0.5, 1.5]
    (folder / "post.log").write_text("follower slope 0.05 at 0.750 V\n")
    with pytest.raises(DatasheetError):
        datasheet.offsets(tmp_path, "fast")
    with pytest.raises(DatasheetError):
        datasheet.offsets(tmp_path, "lowpower")


# run names

def test_run_name_needs_the_commit(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.run_name(tmp_path)
    (tmp_path / "commit.txt").write_text("\n")
    with pytest.raises(DatasheetError):
        datasheet.run_name(tmp_path)
    (tmp_path / "commit.txt").write_text("58e2b49\n")
    assert datasheet.run_name(tmp_path) == f"{tmp_path.name} at 58e2b49"


# chopped mode

def chopped_run(folder, corner, position, pairs, dynamic_uv=0.5):
    for index, (straight, crossed) in enumerate(pairs):
        sample = folder / "spec" / "chopoffset" / f"{corner}_cm_position_{position}_fast_1_sample_{index + 1}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(f"straight_mv = {straight}\ncrossed_mv = {crossed}\n"
                                         f"alternating_mv = {abs(straight - crossed) / 2}\n")
    dynamic = folder / "spec" / "chopdyn" / f"{corner}_cm_position_{position}_fast_1"
    dynamic.mkdir(parents=True)
    (dynamic / "post.log").write_text(f"static_uv = 1.0\ndynamic_uv = {dynamic_uv}\n")


def test_chopped_samples_split_the_offset(tmp_path):
    chopped_run(tmp_path, "tt", 0, [(2.0, -1.96), (-1.0, 1.04), (0.5, -0.5)])
    straight, crossed = datasheet.chopped_samples(tmp_path, "tt", 0)
    assert straight == pytest.approx([2e-3, -1e-3, 0.5e-3])
    assert (straight + crossed) / 2 == pytest.approx([20e-6, 20e-6, 0.0])
    assert datasheet.chopped_dynamic(tmp_path, "tt", 0, 1) == pytest.approx(0.5e-6)


def test_chopped_samples_refuse_a_missing_figure_or_sample(tmp_path):
    chopped_run(tmp_path, "tt", 0, [(2.0, -1.96)])
    with pytest.raises(DatasheetError):
        datasheet.chopped_samples(tmp_path, "tt", 0)
    chopped_run(tmp_path, "ss_hot", 1, [(2.0, -1.96), (1.0, -1.0)])
    (tmp_path / "spec" / "chopoffset" / "ss_hot_cm_position_1_fast_1_sample_2" / "post.log").write_text(
        "straight_mv = 1.0\n")
    with pytest.raises(DatasheetError):
        datasheet.chopped_samples(tmp_path, "ss_hot", 1)
    with pytest.raises(DatasheetError):
        datasheet.chopped_dynamic(tmp_path, "ff_hot", 0, 1)


def test_sources_name_the_logic_and_the_model():
    assert datasheet.source_of("rtl_failures", "rtl.failures") == "RTL"
    assert datasheet.source_of("logic_hold_slack", "flow.hold_slack_ns") == "routed logic"
    assert datasheet.source_of("cosim_residual", "cosim.residual_abs_uv") == "RTL, transistors"
    assert datasheet.source_of("ripple_error", "model.ripple_peak_mv") == "model"
    assert datasheet.source_of("model_agreement", "model.psrr_err_db") == "extracted core"
    assert datasheet.source_of("phase_margin", "cm.pm_min_deg") == "extracted core"
