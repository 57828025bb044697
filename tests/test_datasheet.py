# ==============================================================================
# test_datasheet.py : datasheet inputs, measures and output
# ==============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from daelix import datasheet, results

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "datasheet"
SWEEPS = CASES / "sample_sweeps"
RUN = CASES / "run"


# ------------------------------------------------------------------------------
# Sign-off run
# ------------------------------------------------------------------------------

def test_table_read_right():
    table = datasheet.read_run_table(CASES / "table.md")
    release = table["Regulated rail at which the reset is released, untrimmed"]
    assert release["Worst"] == "1.0553" and release["Where"] == "ss_cold"
    assert release["Least"] == "1.0432" and release["Status"] == "met on the schematic"
    step = table["Lowest vreg after a 3 uA load step from no load"]
    assert step["Where"] == "ff_hot vdd=1.3" and step["Status"] == "missed on the schematic"
    assert table["Model raw rail against transistors at -6 dBm and 3 uA"]["Worst"] == ""


def test_run_quotes_worst_span_and_status():
    rows = [{"name": "por_release", "about": "Regulated rail at which the reset is released, untrimmed",
             "figure": "por.vrise", "min": 1.0, "max": 1.1, "unit": "V"},
            {"name": "vreg_step_on", "about": "Lowest vreg after a 3 uA load step from no load",
             "figure": "loadstep.vreg_step_min", "min": 1.14, "unit": "V"},
            {"name": "model_agreement", "about": "Model raw rail against transistors at -6 dBm and 3 uA",
             "figure": "agreement.vraw_err_pct", "max": 5, "unit": "%"}]
    pending = [("frontend:spec:vreg_step_on", "1.128 V"), ("frontend:spec:model_agreement", "not built")]
    run = datasheet.Run(rows, datasheet.read_run_table(CASES / "table.md"), {}, pending)
    assert run.quote("por_release") == "1.055 V (ss_cold)"
    assert run.span("por_release") == "1.043 to 1.055 V"
    assert run.status("por_release") == "met"
    assert run.status("vreg_step_on") == "missed (section 11)"
    assert run.status("model_agreement") == "not measured (section 11)"
    assert run.quote("model_agreement") == "no figure yet (section 11)"
    with pytest.raises(datasheet.DatasheetError):
        run.worst("model_agreement")


def test_row_missing_from_run_fails_unless_pending():
    rows = [{"name": "vreg", "about": "Regulated rail", "figure": "rf.vreg", "min": 1.14, "max": 1.26}]
    with pytest.raises(datasheet.DatasheetError, match="not pending"):
        datasheet.Run(rows, {}, {}).quote("vreg")
    assert datasheet.Run(rows, {}, {}, [("frontend:spec:vreg", "open")]).status("vreg") == "no figure (section 11)"


@pytest.mark.parametrize("text", [
    "| Row | Limit | Worst |\n|---|---|---|\n| a | at most 1 | 0.5 |\n",
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    "| a | at most 1 | high | V | tt | 0.5 | 0.5 | met |\n",
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    "| a | at most 1 | 0.5 | V | tt | 0.5 | 0.5 | met |\n| a | at most 1 | 0.6 | V | tt | 0.6 | 0.6 | met |\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no table"):
        datasheet.read_run_table(tmp_path / "table.md")


def test_pending_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("frontend:spec:vreg   0.1 V short\n\nmodel\n")
    with pytest.raises(datasheet.DatasheetError, match="no reason"):
        datasheet.read_pending(path)


# ------------------------------------------------------------------------------
# Sweeps and waveforms
# ------------------------------------------------------------------------------

def test_sweep_read_right():
    sweep = datasheet.read_sweep(SWEEPS / "sweep_tt.csv")
    assert sweep["pav_dbm"][0] == -25 and sweep["pav_dbm"][-1] == 10 and len(sweep["pav_dbm"]) == 36
    assert sweep["vraw_v"][7] == pytest.approx(1.3) and sweep["dc_power_pct"][0] == pytest.approx(23.437)
    assert sweep["efficiency_pct"][0] == pytest.approx(50.3466)


def test_efficiency_only_where_vreg_holds():
    sweep = {"vreg_v": np.array([1.0, 1.14, 1.2]), "efficiency_pct": np.array([30.0, 20.0, 2.0])}
    efficiency = datasheet.regulated(sweep, 1.14)
    assert np.isnan(efficiency[0]) and efficiency[1] == 20.0 and efficiency[2] == 2.0


@pytest.mark.parametrize("text", [
    "pav_dbm,vraw_v,vreg_v,idc_ua\n-6,1.5,1.2,3\n-5,1.5,1.2,3\n",
    "pav_dbm,vraw_v,vreg_v,idc_ua,efficiency_pct\n-6,1.5,1.2,3,20\n-5,1.5,1.2,3,18\n",
    "pav_dbm,vraw_v,vreg_v,idc_ua,dc_power_pct,efficiency_pct\n-6,1.5,1.2,3,20,1.4\n-5,1.5,,3,18,1.3\n",
    "pav_dbm,vraw_v,vreg_v,idc_ua,dc_power_pct,efficiency_pct\n-6,1.5,1.2,3,20,1.4\n-7,1.5,1.2,3,18,1.3\n",
    "pav_dbm,vraw_v,vreg_v,idc_ua,dc_power_pct,efficiency_pct\n-6,1.5,1.2,3,20,1.4\n",
    "pav_dbm,vraw_v,vreg_v,idc_ua,dc_power_pct,efficiency_pct\n-6,1.5,1.2,3,nan,1.4\n-5,1.5,1.2,3,18,1.3\n",
])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep_tt.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_sweep(tmp_path / "sweep_tt.csv")


def test_wave_read_right():
    wave = datasheet.read_wave(RUN / "spec/por/tt/por.txt", datasheet.WAVE_NAMES)
    assert wave["time"][1] == pytest.approx(1e-4)
    assert wave["vraw"][20] == pytest.approx(1.6) and wave["vreg"][20] == pytest.approx(1.2)
    assert wave["por_n"][13] == 0 and wave["por_n"][14] == pytest.approx(1.07)


@pytest.mark.parametrize("text", [
    " 0 1 0 2\n 1 1 1 2\n",
    " 0 1 0 2 0 3\n 1 1 2 2 1 3\n",
    " 0 1 0 2 0 3\n 1 1 1 x 1 3\n",
])
def test_garbled_wave_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_wave(path, ["vraw", "vreg", "por_n"])


def test_wave_found_once_at_tt():
    path = datasheet.find_wave(RUN, "agreement", "onset")
    assert path.name == "onset.txt" and path.parent.name == "tt"
    assert datasheet.find_wave(RUN, "por").parent.name == "tt"
    with pytest.raises(datasheet.DatasheetError, match="found 0"):
        datasheet.find_wave(RUN, "overdrive")
    with pytest.raises(datasheet.DatasheetError, match="found 0"):
        datasheet.find_wave(RUN, "agreement")


def test_printed_figures_read_from_the_log():
    printed = datasheet.read_printed(RUN / "spec/agreement/tt", ["t_rail_us", "t_por_us"], "onset.log")
    assert printed == {"t_rail_us": pytest.approx(2.324), "t_por_us": pytest.approx(2.188)}
    with pytest.raises(datasheet.DatasheetError, match="no figure t_settle"):
        datasheet.read_printed(RUN / "spec/agreement/tt", ["t_settle"], "onset.log")
    with pytest.raises(datasheet.DatasheetError, match="is missing"):
        datasheet.read_printed(RUN / "spec/agreement/tt", ["t_rail_us"])


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def test_threshold_power_interpolates_last_crossing():
    power = np.array([-20.0, -19.0, -18.0, -17.0])
    assert datasheet.threshold_power(power, np.array([1.0, 1.1, 1.18, 1.2]), 1.14) == pytest.approx(-18.5)
    assert datasheet.threshold_power(power, np.array([1.15, 1.1, 1.16, 1.2]), 1.14) == pytest.approx(-19 + 2 / 3)
    assert datasheet.threshold_power(power, np.array([1.2, 1.2, 1.2, 1.2]), 1.14) == -20
    assert datasheet.threshold_power(power, np.array([1.2, 1.2, 1.2, 1.1]), 1.14) is None


def test_at_power_outside_sweep_fails():
    power = np.array([-20.0, -10.0])
    assert datasheet.at_power(power, np.array([1.0, 2.0]), -12) == pytest.approx(1.8)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.at_power(power, np.array([1.0, 2.0]), -6)


def test_transfer_split_at_raw_rail_peak():
    wave = datasheet.read_wave(RUN / "spec/por/tt/por.txt", datasheet.WAVE_NAMES)
    rising, falling = datasheet.split_transfer(wave)
    assert rising["vraw"][-1] == pytest.approx(1.6) and falling["vraw"][0] == pytest.approx(1.6)
    assert np.all(np.diff(rising["vraw"]) > 0) and np.all(np.diff(falling["vraw"]) < 0)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.split_transfer({name: values[:21] for name, values in wave.items()})


# ------------------------------------------------------------------------------
# Project facts
# ------------------------------------------------------------------------------

def test_controller_read_from_rtl():
    controller = datasheet.read_controller(ROOT / "rtl" / "testmode.sv")
    assert controller["key_bits"] == 16 and len(controller["key"]) == 4
    assert [code for code, _ in controller["channels"]] == ["0", "1", "2", "3"]
    assert controller["channels"][1][1] == "vraw"


def test_slowest_liberty_is_lowest_slow_supply(tmp_path):
    folder = tmp_path / datasheet.LIBERTY
    folder.mkdir(parents=True)
    for name in ["ss_n40C_1v40", "ss_n40C_1v28", "ss_100C_1v60", "ff_n40C_1v56"]:
        (folder / f"sky130_fd_sc_hd__{name}.lib").write_text("")
    assert datasheet.slowest_liberty(tmp_path) == (1.28, "ss_n40C_1v28")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.slowest_liberty(tmp_path / "none")


# ------------------------------------------------------------------------------
# Waveform decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench", ["por", "onset"])
def test_bench_writes_its_waveform(bench):
    deck = (ROOT / "benches" / f"{bench}.spice").read_text()
    assert f"wrdata {bench}.txt v(vraw) v(vreg) v(por_n)" in deck


# ------------------------------------------------------------------------------
# Whole datasheet
# ------------------------------------------------------------------------------

def sample_run(folder):
    """A run of every row of the configuration, each at its nearer limit."""
    rows = results.read_rows(ROOT / "signoff" / "frontend.toml")
    pending = {key.split(":")[-1] for key, _ in datasheet.read_pending(ROOT / "signoff" / "pending")}
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    values = ["row,where,value,unit,netlist"]
    for row in rows:
        unit = row.get("unit", "")
        if row["name"] in pending and row["name"].startswith(("model", "startup_r", "logic_")):
            table.append(f"| {row['about']} | limit |  | {unit} |  |  |  | not measured |")
            continue
        value = row["min"] if "min" in row else row["max"]
        table.append(f"| {row['about']} | limit | {value} | {unit} | tt | {value} | {value} | met on the schematic |")
        values.append(f"{row['name']},tt,{value},{unit},schematic")
    shutil.copytree(RUN, folder)
    (folder / "spec" / "table.md").write_text("\n".join(table) + "\n")
    (folder / "spec" / "values.csv").write_text("\n".join(values) + "\n")


def generate(tmp_path, name, **changes):
    run, doc, pdk = tmp_path / "run", tmp_path / name, tmp_path / "pdk"
    if not run.exists():
        sample_run(run)
        (pdk / datasheet.LIBERTY).mkdir(parents=True)
        (pdk / datasheet.LIBERTY / "sky130_fd_sc_hd__ss_n40C_1v28.lib").write_text("")
    doc.mkdir()
    for cell in datasheet.LAYOUTS:
        shutil.copy(ROOT / "doc" / f"{cell}_layout.png", doc)
    arguments = {"--run": run, "--sweeps": SWEEPS, "--pdk-root": pdk, "--pending": ROOT / "signoff" / "pending",
                 "--antenna": ROOT / "benches" / "antenna.spice", "--top": ROOT / "spice" / "frontend.spice",
                 "--controller": ROOT / "rtl" / "testmode.sv", "--output": doc / "datasheet.md",
                 "--ridethrough": CASES / "ridethrough.csv"}
    arguments.update(changes)
    argv = [str(ROOT / "signoff" / "frontend.toml")]
    for option, value in arguments.items():
        argv += [option, str(value)]
    return datasheet.main(argv), doc


def test_datasheet_is_whole_and_repeatable(tmp_path):
    code, first = generate(tmp_path, "first")
    assert code == 0
    code, second = generate(tmp_path, "second")
    assert code == 0
    text = (first / "datasheet.md").read_text()
    assert text == (second / "datasheet.md").read_text()
    for number in range(1, 12):
        assert f"\n## {number} " in text
    for key, _ in datasheet.read_pending(ROOT / "signoff" / "pending"):
        assert f"| {key} |" in text
    for plot in ["rails", "efficiency", "reset", "onset"]:
        image = (first / f"datasheet_{plot}.png").read_bytes()
        assert image == (second / f"datasheet_{plot}.png").read_bytes()
        assert len(image) < 60000 and b"Software" not in image
        assert int.from_bytes(image[16:20], "big") == 640 and int.from_bytes(image[20:24], "big") == 400
        assert f"datasheet_{plot}.png" in text


def test_missing_sweep_leaves_no_datasheet(tmp_path):
    code, doc = generate(tmp_path, "doc", **{"--sweeps": tmp_path})
    assert code == 1
    assert not (doc / "datasheet.md").exists() and not list(doc.glob("datasheet_*.png"))
