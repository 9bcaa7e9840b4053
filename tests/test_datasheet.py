import importlib.util
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "datasheet"
LOADER = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(datasheet)

AT_MOST = {"name": "low_range_bottom", "max": 50, "bench": "tune"}
AT_LEAST = {"name": "high_range_top", "min": 400, "bench": "tune"}


def rows(name):
    return [value for value in datasheet.read_values(CASES / "qosc/spec/values.csv") if value["row"] == name]


def run_cli(*options):
    return subprocess.run([sys.executable, "doc/datasheet.py", *options], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)


# MIN, TYPICAL, MAX AND WORST

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_max_row(reverse):
    values = rows("low_range_bottom")[::-1] if reverse else rows("low_range_bottom")
    summary = datasheet.summarize(AT_MOST, values)
    assert (summary["min"], summary["typical"], summary["max"]) == (1.6, "1.6", 9.9)
    assert summary["worst"] == 9.9
    assert summary["worst_at"] == "ff_hot hi=0 vctrl=0.25"
    assert summary["met"]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_min_row(reverse):
    values = rows("high_range_top")[::-1] if reverse else rows("high_range_top")
    summary = datasheet.summarize(AT_LEAST, values)
    assert summary["worst"] == 380
    assert summary["worst_at"] == "ss_hot hi=1 vctrl=0.675"
    assert not summary["met"]


def test_typical_names_each_setting():
    values = [{"corner": corner, "setting": setting, "sample": None, "value": value, "where": f"{corner} {setting}"}
              for corner, setting, value in (("ss_cold", "hi=1", 0.0047), ("tt", "hi=0", 0.0005), ("tt", "hi=1", 0.0003))]
    summary = datasheet.summarize({"max": 1.5}, values)
    assert summary["typical"] == "0.0005 (hi=0), 0.0003 (hi=1)"
    assert summary["worst_at"] == "ss_cold hi=1"


LIMITS = {"phase_error": {"max": 1.5}, "amplitude_imbalance": {"max": 3}}


@pytest.mark.parametrize("reverse", [False, True])
def test_mismatch_record(reverse):
    record = datasheet.read_record(CASES / "mismatch.csv", datasheet.MISMATCH_COLUMNS)
    if reverse:
        record["rows"].reverse()
    summaries = {(item["row"], item["range"], item["freq"]): item
                 for item in datasheet.mismatch_summary(record, LIMITS)}
    assert record["command"] == "make mismatch" and record["commit"] == "1234567"
    low, high = summaries[("phase_error", "low", 75)], summaries[("phase_error", "high", 300)]
    assert (low["worst"], low["worst_sample"], low["missed"], low["count"]) == (1.7, 2, 1, 3)
    assert (high["worst"], high["worst_sample"], high["missed"]) == (0.9, 1, 0)
    assert summaries[("amplitude_imbalance", "low", 75)]["worst_sample"] == 2
    assert low["mean"] == pytest.approx(0.7667, abs=1e-4)
    assert [key[1:] for key in summaries if key[0] == "phase_error"] == \
        [("low", 50), ("low", 75), ("high", 300), ("high", 400)]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_over_the_bands(reverse):
    record = datasheet.read_record(CASES / "mismatch.csv", datasheet.MISMATCH_COLUMNS)
    if reverse:
        record["rows"].reverse()
    worst = {item["row"]: item for item in datasheet.band_worst(datasheet.mismatch_summary(record, LIMITS), LIMITS)}
    phase, imbalance = worst["phase_error"], worst["amplitude_imbalance"]
    assert (phase["worst"], phase["freq"], phase["sample"], phase["missed"], phase["met"]) == (1.7, 75, 2, 1, False)
    assert (imbalance["worst"], imbalance["freq"], imbalance["range"], imbalance["sample"]) == (1.1, 50, "low", 1)
    assert imbalance["met"] and imbalance["count"] == 8 and imbalance["freqs"] == [50, 75, 300, 400]

    line = datasheet.band_rows(record, [imbalance])[0]
    assert line[0].startswith("Quadrature amplitude imbalance over both bands at 50, 75, 300 and 400 MHz, worst of 2 ")
    assert line[5:] == ["1.1", "tt 50 MHz sample 1", "met", "extracted layout", "`make mismatch` on 1234567"]


def test_mismatch_record_without_frequency_fails(tmp_path):
    lines = (CASES / "mismatch.csv").read_text().splitlines()
    old = [lines[0], "row,range,corner,sample,value,unit,source", "phase_error,low,tt,1,0.2,deg,extracted core"]
    (tmp_path / "mismatch.csv").write_text("\n".join(old) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="mismatch.csv:2: columns are"):
        datasheet.read_record(tmp_path / "mismatch.csv", datasheet.MISMATCH_COLUMNS)


def test_committed_mismatch_record_reads():
    record = datasheet.read_record(ROOT / "doc/records/mismatch.csv", datasheet.MISMATCH_COLUMNS)
    limits = {spec["name"]: spec for spec in datasheet.load_config(ROOT / "signoff/qosc.toml")["rows"]}
    summaries = datasheet.mismatch_summary(record, limits)
    assert {(item["range"], item["freq"]) for item in summaries} == \
        {("low", 50), ("low", 75), ("low", 100), ("high", 200), ("high", 300), ("high", 400)}
    assert {item["row"] for item in datasheet.band_worst(summaries, limits)} == {"phase_error", "amplitude_imbalance"}


# SOURCE OF A FIGURE

def test_source_from_cells_file():
    extracted = datasheet.core_source(CASES / "sources/extracted")
    assert extracted == "extracted layout (tio_core), schematic bias, ldo"
    assert datasheet.core_source(CASES / "sources/drawn") == "extracted layout (every block of the run)"
    assert datasheet.core_source(CASES / "sources/schematic") == "schematic"


def test_model_rows_name_the_model():
    assert datasheet.row_source(CASES / "qosc", {"bench": "model"}, []) == "model"


# REFUSED INPUTS

def test_missing_run_fails(tmp_path):
    result = run_cli("--run", str(tmp_path / "nowhere"), "--out", str(tmp_path / "out"))
    assert result.returncode != 0
    assert "nowhere/report.json is missing" in result.stderr
    assert not (tmp_path / "out" / "datasheet.md").exists()


def test_missing_cells_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cells.spice is missing"):
        datasheet.core_source(tmp_path)


def test_garbled_values_line_fails():
    with pytest.raises(datasheet.DatasheetError, match=r"garbled_values.csv:3: unparsed line"):
        datasheet.read_values(CASES / "garbled_values.csv")


def test_garbled_noise_line_fails():
    with pytest.raises(datasheet.DatasheetError, match=r"tt/run.log:\d+: unparsed line 'psrr_db = 2x2.0'"):
        datasheet.read_noise(CASES / "garbled_noise", ["tt"])


# NOISE AND SUPPLY

def test_noise_figures_by_corner():
    noise = datasheet.read_noise(CASES / "qosc", ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_low_vdd"])
    assert list(noise) == ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_low_vdd"]
    assert noise["tt"]["pn_dbc_hz"] == -98.1 and noise["ss_hot"]["vgm_noise_nv"] == 20.8
    assert "pushing_vgm_mhz_v" not in noise["ss_hot"]


@pytest.mark.parametrize("read", [datasheet.read_noise, datasheet.read_power_down])
def test_missing_corner_fails(read):
    corners = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_low_vdd"]
    assert list(read(CASES / "missing_corner", corners[:4])) == corners[:4]
    with pytest.raises(datasheet.DatasheetError, match="no run folder for corner ff_hot_low_vdd"):
        read(CASES / "missing_corner", corners)


def test_run_folder_without_figures_fails():
    with pytest.raises(datasheet.DatasheetError, match="no figure of pnoise"):
        datasheet.read_noise(CASES / "empty_figures", ["tt"])


def test_figures_of_a_post_script_are_read():
    figures = datasheet.read_power_down(CASES / "qosc", ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_low_vdd"])
    assert figures["tt"]["pd_current_ua"] == 0.1 and figures["tt"]["wake_time_us"] == 0.6


def test_noise_folder_of_unknown_corner_fails(tmp_path):
    (tmp_path / "spec" / "pnoise" / "nokit_corner").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="names no known corner"):
        datasheet.read_noise(tmp_path, ["tt"])


# PHASE SHIFTER

def vps_case(tmp_path):
    shutil.copytree(CASES / "vps", tmp_path / "vps")
    return tmp_path / "vps"


def test_pins_and_ports_from_the_design():
    pins, units = datasheet.vps_pins(ROOT / "cells/vps.spice")
    assert units == 32
    assert ["isel0 to isel31", "input", "from phase_ctrl i_sel, 1 steers the I unit to a signal pair"] in pins
    ports, widths = datasheet.logic_ports(ROOT / "rtl/phase_ctrl.sv")
    assert [port[0] for port in ports] == ["clk", "rst_n", "load", "code", "i_sel", "q_sel", "i_neg", "q_neg"]
    assert widths["code"] == {"direction": "input", "width": 6}


def test_unknown_pin_fails(tmp_path):
    netlist = tmp_path / "vps.spice"
    netlist.write_text((ROOT / "cells/vps.spice").read_text().replace(" i_neg q_neg\n", " i_neg q_neg trim\n", 1))
    with pytest.raises(datasheet.DatasheetError, match="pins trim of vps are not in the datasheet's pin table"):
        datasheet.vps_pins(netlist)


VPS_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_low_vdd"]


def vps_folders(run):
    config = datasheet.load_config(ROOT / "signoff/vps.toml")
    return datasheet.vps_folders(run, config, datasheet.read_values(run / "spec/values.csv"))


def test_grid_from_the_configuration():
    freqs, drives, mismatch = datasheet.vps_grid(datasheet.load_config(ROOT / "signoff/vps.toml"))
    assert (freqs, drives) == ([50, 75, 300, 400], [150, 1000])
    assert sorted(spec["name"] for spec in mismatch) == ["vps_mismatch_amplitude_flatness",
                                                         "vps_mismatch_mixer_phase_error"]
    assert datasheet.mismatch_text(mismatch) == ("The mismatch rows take 20 fixed-seed samples through the octant "
                                                 "codes at tt, 300 MHz and 150 mV driven. ")


def test_codes_of_each_frequency_and_drive():
    folders = vps_folders(CASES / "vps")
    codes = datasheet.read_codes(folders, "tt", 300, 150, 64)
    assert codes["folder"].name == "tt_drive_mv_150_freq_mhz_300"
    assert len(codes["model"]) == 64 and len(codes["transistors"]) == 16
    assert codes["model"][1]["model_err_deg"] == 0.2 and codes["transistors"][-1]["code"] == 63
    assert codes["transistors"][1]["mixer_err_deg"] == 0.5
    band_end = datasheet.read_codes(folders, "tt", 400, 1000, 64)
    assert [row["code"] for row in band_end["transistors"]] == [0, 8, 16, 24, 32, 40, 48, 56]


def test_folder_named_as_values_give_it(tmp_path):
    # signoff may write an at value given on the command line as 300.0
    run = vps_case(tmp_path)
    (run / "spec/vps/tt_drive_mv_150_freq_mhz_300").rename(run / "spec/vps/tt_drive_mv_150.0_freq_mhz_300.0")
    path = run / "spec/values.csv"
    path.write_text(path.read_text().replace("tt drive_mv=150 freq_mhz=300,", "tt drive_mv=150.0 freq_mhz=300.0,"))
    codes = datasheet.read_codes(vps_folders(run), "tt", 300, 150, 64)
    assert codes["folder"].name == "tt_drive_mv_150.0_freq_mhz_300.0"


def test_missing_codes_file_fails(tmp_path):
    run = vps_case(tmp_path)
    (run / "spec/vps/tt_drive_mv_150_freq_mhz_300/codes.txt").unlink()
    with pytest.raises(datasheet.DatasheetError, match="tt_drive_mv_150_freq_mhz_300/codes.txt is missing"):
        datasheet.read_codes(vps_folders(run), "tt", 300, 150, 64)


def test_missing_run_folder_fails(tmp_path):
    run = vps_case(tmp_path)
    shutil.rmtree(run / "spec/vps/tt_drive_mv_1000_freq_mhz_50")
    with pytest.raises(datasheet.DatasheetError, match=r"tt_drive_mv_1000_freq_mhz_50 is missing \(no vps run at "
                                                       r"tt drive_mv=1000 freq_mhz=50\)"):
        datasheet.read_codes(vps_folders(run), "tt", 50, 1000, 64)


def test_point_without_values_fails():
    with pytest.raises(datasheet.DatasheetError, match="values.csv has no row of the vps bench at tt drive_mv=150 "
                                                       "freq_mhz=150"):
        datasheet.read_codes(vps_folders(CASES / "vps"), "tt", 150, 150, 64)


def test_garbled_codes_line_fails(tmp_path):
    run = vps_case(tmp_path)
    path = run / "spec/vps/tt_drive_mv_150_freq_mhz_75/codes.txt"
    path.write_text(path.read_text().replace("\n7 ", "\n7 x", 1))
    with pytest.raises(datasheet.DatasheetError, match=r"tt_drive_mv_150_freq_mhz_75/codes.txt:9: unparsed line '7 x"):
        datasheet.read_codes(vps_folders(run), "tt", 75, 150, 64)


def test_transistor_codes_must_match(tmp_path):
    run = vps_case(tmp_path)
    path = run / "spec/vps/tt_drive_mv_150_freq_mhz_75/transistor_codes.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="transistor_codes.txt holds codes"):
        datasheet.read_codes(vps_folders(run), "tt", 75, 150, 64)


def test_transistor_codes_without_mixer_fail(tmp_path):
    run = vps_case(tmp_path)
    path = run / "spec/vps/tt_drive_mv_1000_freq_mhz_300/transistor_codes.txt"
    path.write_text("\n".join(" ".join(line.split()[:4]) for line in path.read_text().splitlines()) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=r"transistor_codes.txt:1: columns are \['code', 'lag_deg', "
                                                       r"'err_deg', 'amp_mv'\], expected"):
        datasheet.read_codes(vps_folders(run), "tt", 300, 1000, 64)


def vps_rows(name):
    config = datasheet.load_config(ROOT / "signoff/vps.toml")
    spec = next(spec for spec in config["rows"] if spec["name"] == name)
    values = [value for value in datasheet.read_values(CASES / "vps/spec/values.csv") if value["row"] == name]
    return spec, values, [corner["name"] for corner in config["corners"]]


def test_row_missing_a_corner_fails():
    spec, values, corners = vps_rows("vps_model_phase_error")
    assert len(values) == 40
    datasheet.check_points(spec, values, corners)
    lost = "ss_hot drive_mv=1000 freq_mhz=300"
    with pytest.raises(datasheet.DatasheetError, match=f"has no value at {lost}$"):
        datasheet.check_points(spec, [value for value in values if value["where"] != lost], corners)


def test_mismatch_row_missing_a_sample_fails():
    spec, values, corners = vps_rows("vps_mismatch_mixer_phase_error")
    assert len(values) == 20
    datasheet.check_points(spec, values, corners)
    with pytest.raises(datasheet.DatasheetError, match="vps_mismatch_mixer_phase_error of vps has no value at tt "
                                                       "drive_mv=150 freq_mhz=300 octants=1 sample 7$"):
        datasheet.check_points(spec, [value for value in values if value["sample"] != 7], corners)


def test_cosim_figures_by_corner():
    codes, figures = datasheet.read_cosim(CASES / "vps", ROOT / "benches/vps_cosim.spice", VPS_CORNERS)
    assert codes == [5, 22, 39, 56] and list(figures) == VPS_CORNERS
    assert figures["ss_cold"]["code22_mixer_err_deg"] == 0.08 and figures["tt"]["cosim_mixer_offset_deg"] == -2


def test_missing_cosim_figure_fails(tmp_path):
    run = vps_case(tmp_path)
    path = run / "spec/cosim/tt/post.log"
    path.write_text(path.read_text().replace("code22_amp_mv = 351\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="no code22_amp_mv in run.log or post.log"):
        datasheet.read_cosim(run, ROOT / "benches/vps_cosim.spice", VPS_CORNERS)


def test_missing_cosim_mixer_figure_fails(tmp_path):
    run = vps_case(tmp_path)
    path = run / "spec/cosim/ss_hot/post.log"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("code22_mixer_err_deg")))
    with pytest.raises(datasheet.DatasheetError, match="cosim/ss_hot: no code22_mixer_err_deg in run.log or post.log"):
        datasheet.read_cosim(run, ROOT / "benches/vps_cosim.spice", VPS_CORNERS)


def test_missing_cosim_corner_fails(tmp_path):
    run = vps_case(tmp_path)
    shutil.rmtree(run / "spec/cosim/ff_hot")
    with pytest.raises(datasheet.DatasheetError, match="no run folder for corner ff_hot$"):
        datasheet.read_cosim(run, ROOT / "benches/vps_cosim.spice", VPS_CORNERS)


def test_vps_power_down_by_corner():
    figures = datasheet.read_vps_power_down(CASES / "vps", VPS_CORNERS)
    assert list(figures) == VPS_CORNERS
    assert figures["ff_hot"]["pd_current_ua"] == 0.064 and figures["tt"]["code"] == 38


def test_missing_pdown_corner_fails(tmp_path):
    run = vps_case(tmp_path)
    shutil.rmtree(run / "spec/pdown/ff_hot_low_vdd")
    with pytest.raises(datasheet.DatasheetError, match="no run folder for corner ff_hot_low_vdd"):
        datasheet.read_vps_power_down(run, VPS_CORNERS)


def test_missing_pdown_figure_fails(tmp_path):
    run = vps_case(tmp_path)
    path = run / "spec/pdown/ss_cold/command.log"
    path.write_text(path.read_text().replace("pd_vdd_d_ua = 0.02\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="pdown/ss_cold: no pd_vdd_d_ua in command.log"):
        datasheet.read_vps_power_down(run, VPS_CORNERS)


def test_garbled_flow_line_fails(tmp_path):
    run = vps_case(tmp_path)
    (run / "spec/flow/tt/command.log").write_text("violations = 0\nsetup_slack_ns = 1.2.5\n")
    with pytest.raises(datasheet.DatasheetError, match=r"command.log:2: unparsed line 'setup_slack_ns = 1.2.5'"):
        datasheet.read_flow(run, ROOT / "flow/phase_ctrl/constraint.sdc", ROOT / "flow/phase_ctrl/config.mk")


# WHOLE DATASHEET

def small_macro(folder):
    # a stand-in for the macro's GDS: only its outline is read
    import gdstk
    cell = gdstk.Cell("qosc")
    cell.add(gdstk.rectangle((0, 0), (320, 250), layer=68))
    library = gdstk.Library()
    library.add(cell)
    path = folder / "qosc.gds"
    library.write_gds(str(path))
    return path


def small_runs(tmp_path, vps_run=CASES / "vps"):
    return run_cli("--run", str(CASES / "qosc"), "--core-run", str(CASES / "tio_core"),
                   "--drawn-runs", str(CASES / "drawn"), "--macro-gds", str(small_macro(tmp_path)),
                   "--mismatch", str(CASES / "mismatch.csv"), "--sweeps", str(CASES / "sweeps.csv"),
                   "--vps-run", str(vps_run), "--out", str(tmp_path))


def test_missing_vps_run_fails(tmp_path):
    result = small_runs(tmp_path, tmp_path / "novps")
    assert result.returncode != 0
    assert "novps/report.json is missing" in result.stderr
    assert not (tmp_path / "datasheet.md").exists()


def test_datasheet_from_small_runs(tmp_path):
    result = small_runs(tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "datasheet.md").read_text()
    table = {line.split(" | ")[0].split("(`")[-1].rstrip("`)"): line for line in text.splitlines()
             if line.startswith("| ") and "(`" in line}
    assert "| at least 400 | MHz | 380 | 566 | 566 | ss_hot hi=1 vctrl=0.675 | unmet |" in table["high_range_top"]
    assert "| not measured |" in table["power"]
    assert "linear-oscillator estimate from .noise" in table["phase_noise"]
    assert "(stretch)" in table["phase_noise"]
    assert "| model | qosc model |" in table["model_agreement"]
    assert "| tt hi=1 | met | extracted layout (every block of the run) | macro quad |" in table["macro_quadrature"]
    assert "`qosc` is 320 um by 250 um" in text
    assert "SIGNOFF FAIL" in text and "commit not recorded" in text
    assert "commit 1234567" in text
    band_phase = table["phase_error` in the mismatch record"]
    band_imbalance = table["amplitude_imbalance` in the mismatch record"]
    assert "| 1.7 | tt 75 MHz sample 2 | unmet, 1 of 12 samples past the limit |" in band_phase
    assert "| 1.1 | tt 50 MHz sample 1 | met | extracted layout | `make mismatch` on 1234567 |" in band_imbalance
    rows = [line for line in text.splitlines() if line.startswith("| ")]
    assert rows.index(band_imbalance) == rows.index(table["amplitude_imbalance"]) + 2
    section = text.split("## Quadrature over mismatch", 1)[1].split("\n## ", 1)[0]
    assert "at 50, 75, 300 and 400 MHz, the same seeds at every frequency, made by `make mismatch` on commit 1234567" \
        in section
    assert "the worst phase error is 1.7 deg at 75 MHz (sample 2) and the worst amplitude imbalance is 1.1 % at " \
        "50 MHz (sample 1)" in section
    assert "| phase_error | low | 50 | 3 | 1.2 (sample 2) |" in section
    assert "missed by 1 of 3 samples of phase_error at 75 MHz" in section
    noise = {line.split(" | ")[0].split("(`")[-1].rstrip("`)"): line for line in text.splitlines()
             if line.startswith("| Phase noise") or line.startswith("| Supply") or line.startswith("| vctrl")}
    assert noise["pn_dbc_hz"].endswith("| dBc/Hz | -98.1 | -98.6 | -99 | -97.1 | -97.1 |")
    assert noise["pushing_vgm_mhz_v"].endswith("| MHz/V | 0.2 | 0.5 | not measured | 0.3 | 0.4 |")
    assert "stays under 8.1 nV/sqrt(Hz)" in text
    assert "guaranteed to give at least 150 mV in both ranges is 0.3 to 0.675 V" in text
    source_power_down = text.split("\n## Power-down", 1)[1].split("\n## ", 1)[0]
    power_down = {line.split("(`")[-1].split("`)")[0]: line for line in source_power_down.splitlines()
                  if line.startswith("| ") and "(`" in line and "| uA |" in line or "| mA |" in line}
    assert power_down["pd_current_ua"].endswith("| uA | 0.1 | 0.2 | 0.6 | 0.4 | 0.5 |")
    assert power_down["en_low_current_ma"].endswith("| mA | 4.1 | 4.2 | not measured | 4.4 | 4.5 |")
    assert "The source has no sequential logic" in text
    assert "and 175 fF on each output for the phase shifter's inputs (`mixer_load`" in text
    for name in ("tuning", "startup", "phase_error", "regulator_loop", "vps_codes"):
        assert (tmp_path / "plots" / f"{name}.png").stat().st_size > 1000

    section = text.split("## Phase shifter", 1)[1]
    assert "Each axis has 32 units." in section
    assert "| isel0 to isel31 | input |" in section and "| vdd_d | supply |" in section and "| pd | input |" in section
    assert "| code | input | 6 | phase code, theta = code * 5.625 deg |" in section
    assert "every corner at 50, 75, 300 and 400 MHz, each driven by an exact sinusoidal quadrature pair at 150 mV and 1 V" in section
    assert "The mismatch rows take 20 fixed-seed samples through the octant codes at tt, 300 MHz and 150 mV" in section
    assert "| Icarus | vps logic |" in table["logic_table"]
    assert "| at least 0 | ns | 12.5 | 12.5 | 12.5 | tt | met | stock flow | vps flow |" in table["setup_slack"]
    assert "| 3.5 at every tt point (8) |" in table["vps_power"] and "| schematic | vps vps |" in table["vps_power"]
    assert "| 0.35 | ff_hot_low_vdd drive_mv=1000 freq_mhz=300 | met, row not in the run's report | model |" in \
        table["vps_model_phase_error"]
    assert "| 0.9 | ss_cold drive_mv=1000 freq_mhz=300 | met, row not in the run's report | schematic | vps vps |" in \
        table["vps_mixer_phase_error"]
    assert "0.7 (drive_mv=1000 freq_mhz=300)" in table["vps_mixer_phase_error"]
    assert "| not measured, the vps bench printed no phase_err_deg |" in table["vps_phase_error"]
    assert "| 0.45 | 1.007 (drive_mv=150.0 freq_mhz=300.0 octants=1.0), mean of 20 samples | 2.4 | tt drive_mv=150.0 " \
        "freq_mhz=300.0 octants=1.0 sample 7 | unmet | schematic |" in table["vps_mismatch_mixer_phase_error"]
    assert "| source extracted (tio_core), phase shifter schematic, logic in Icarus | vps cosim |" in \
        table["cosim_amplitude"]
    assert "| 300 | 340 | 340 | ff_hot_low_vdd | met |" in table["cosim_amplitude"]
    assert "| 0.12 | 0.12 | 0.24 | ss_cold |" in table["cosim_mixer_phase_error"]
    assert "| at most 5 | uA | 0.016 | 0.016 | 0.08 | ff_hot_low_vdd | met, row not in the run's report | schematic " \
        "| vps pdown |" in table["vps_pd_current"]

    codes = section.split("### Phase and amplitude over the codes", 1)[1].split("### ", 1)[0]
    assert "The transistors run 16 codes at 75 and 300 MHz and 8 codes at 50 and 400 MHz." in codes
    assert "The plot is at 300 MHz with 150 mV and 1 V driven." in codes
    assert "| 300 | 150 mV | 16 | 0.25 | 0.5 | 0.2 | 1029 to 1035 | 1030 to 1036 |" in codes
    assert "| 400 | 1 V | 8 | 0.2 | 0.4 | 0.25 | 1069 to 1069 | 1070 to 1076 |" in codes
    assert len([line for line in codes.splitlines() if "spec/vps/tt_drive_mv_" in line]) == 8

    assert "| Clock period of clk | 20 (50 MHz) | ns |" in section
    assert "| Derate, late and early | 1.05 and 0.95 |" in section
    assert "| Worst hold slack, slow and fast corners (`hold_slack_ns`) | 0.3 | ns |" in section

    whole = section.split("### Whole circuit", 1)[1].split("### ", 1)[0]
    assert "loads codes 5, 22, 39 and 56 in one transient at each of tt, ss_cold, ss_hot, ff_hot and ff_hot_low_vdd" \
        in whole
    assert "| Frequency of the source (`cosim_freq_mhz`) | MHz | 293 | 281 | 276 | 305 | 298 |" in whole
    assert "| Mean offset through the mixer over the codes (`cosim_mixer_offset_deg`) | deg | -2 | -3 | -2.7 | -1.1 " \
        "| -1.3 |" in whole
    assert [line.split("`")[1].rsplit("/", 2)[1] for line in whole.splitlines() if line.startswith("At ")] == \
        ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_low_vdd"]
    assert "| 22 | 123.8 | 123.3 | 0.02 | 121.8 | 0.04 | 351 |" in whole
    assert "| 22 | 123.8 | 122.3 | 0.04 | 120.8 | 0.08 | 331 |" in whole

    power_down = section.split("### Power-down", 1)[1]
    assert "| Code held by the selects and signs (`code`) |  | 38 | 38 | 38 | 38 | 38 |" in power_down
    assert "(`pd_current_ua`) | uA | 0.016 | 0.032 | 0.048 | 0.064 | 0.08 |" in power_down
    assert "(`wake_phase_err_deg`) | deg | 0.03 | 0.06 | 0.09 | 0.12 | 0.15 |" in power_down


@pytest.mark.parametrize("lost", ["spec/pdown/ff_hot_low_vdd", "spec/cosim/ss_cold",
                                  "spec/vps/tt_drive_mv_1000_freq_mhz_400"])
def test_datasheet_without_a_run_folder_fails(tmp_path, lost):
    run = vps_case(tmp_path)
    shutil.rmtree(run / lost)
    result = small_runs(tmp_path, run)
    assert result.returncode != 0
    assert f"{lost}/cells.spice is missing" in result.stderr
    assert not (tmp_path / "datasheet.md").exists()
