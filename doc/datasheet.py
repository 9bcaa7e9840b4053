import argparse
import csv
import datetime
import itertools
import json
import math
import os
import re
import statistics
import sys
import tomllib
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = {"qosc": ROOT / "signoff/qosc.toml", "tio_core": ROOT / "signoff/tio_core.toml"}
DRAWN = ["ldo", "bias", "lobuf", "macro"]     # configurations of the drawn leaves and the macro
EXTRACTED = re.compile(r"^\* (\S+), extracted by (?:Magic|the project)$", re.MULTILINE)
RANGES = {"0": "low", "1": "high"}
CORNER_ORDER = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_low_vdd"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_hot": "tab:red",
           "ff_hot_low_vdd": "tab:orange"}
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MISMATCH_COLUMNS = ["row", "range", "freq_mhz", "corner", "sample", "value", "unit", "source"]
SWEEP_COLUMNS = ["corner", "range", "vctrl_v", "vgm_v", "freq_mhz", "kvco_mhz_per_v", "source"]
TABLE_COLUMNS = ["Row", "Limit", "Unit", "Min", "Typical (tt)", "Max", "Worst at", "Status", "Source", "Run"]
NOISE_FIGURES = [
    ("pn_core_dbc_hz", "Phase noise, core term", "dBc/Hz"),
    ("pn_fm_dbc_hz", "Phase noise, tuning term (vgm with the DAC)", "dBc/Hz"),
    ("pn_dbc_hz", "Phase noise, total", "dBc/Hz"),
    ("kvgm_mhz_v", "Tuning gain on vgm at 300 MHz", "MHz/V"),
    ("vgm_noise_nv", "vgm noise of the source itself", "nV/sqrt(Hz)"),
    ("vgm_dac_noise_nv", "vgm noise from the 2 kOhm DAC", "nV/sqrt(Hz)"),
    ("vctrl_equivalent_nv", "vctrl noise equal to the source's own", "nV/sqrt(Hz)"),
    ("psrr_db", "Regulator supply rejection", "dB"),
    ("pushing_mhz_v", "Supply pushing", "MHz/V"),
    ("pushing_vgm_mhz_v", "Supply pushing through vgm", "MHz/V"),
]
POWER_DOWN_FIGURES = [
    ("pd_current_ua", "Current with pd high, vdd and iref", "uA"),
    ("wake_time_us", "Wake time, pd falling to vgm within 1 %", "us"),
    ("en_low_current_ma", "Current with pd low and en low", "mA"),
    ("mode_freq_err_pct", "Frequency after pd and en cycled, against a fresh start", "%"),
    ("mode_amp_err_pct", "Amplitude after pd and en cycled, against a fresh start", "%"),
]
VPS_PLOT_FREQ = 300                           # MHz of the codes plot, at tt and every drive
CODES_COLUMNS = ["code", "model_lag_deg", "model_err_deg", "model_amp_mv", "transistor"]
TRANSISTOR_COLUMNS = ["code", "lag_deg", "err_deg", "amp_mv", "mixer_lag_deg", "mixer_err_deg"]
VPS_SELECTS = ("isel", "qsel")
VPS_PINS = [
    (["vdd", "vss"], "supply", "shared with the source"),
    (["vdd_d"], "supply", "the logic's supply, for the select and sign inverters"),
    (["iref_ps"], "input", "20 uA into the pin, bias of the unit and limiter tails"),
    (["pd"], "input", "1 powers the phase shifter down and pulls ps_p and ps_n to vss"),
    (["lo_ip", "lo_in"], "input", "I from the source's lo_ip and lo_in, AC-coupled"),
    (["lo_qp", "lo_qn"], "input", "Q from the source's lo_qp and lo_qn, AC-coupled"),
    (["ps_p", "ps_n"], "output", "cos(theta) I + sin(theta) Q, limited, differential, to the mixer gates"),
    (["i_neg", "q_neg"], "input", "from phase_ctrl, 1 steers the selected units of the axis to the crossed pair"),
    (["isel"], "input", "from phase_ctrl i_sel, 1 steers the I unit to a signal pair"),
    (["qsel"], "input", "from phase_ctrl q_sel, 1 steers the Q unit to a signal pair"),
]
LOGIC_PORTS = {
    "clk": "clock, the register loads on its rising edge",
    "rst_n": "asynchronous reset, active low, to code 0",
    "load": "1 loads code at the next rising edge of clk",
    "code": "phase code, theta = code * {step} deg",
    "i_sel": "I units steered to the output, thermometer from bit 0, to isel",
    "q_sel": "Q units steered to the output, thermometer from bit 0, to qsel",
    "i_neg": "1 selects the crossed pair for I, to i_neg",
    "q_neg": "1 selects the crossed pair for Q, to q_neg",
}
FLOW_FIGURES = [
    ("setup_slack_ns", "Worst setup slack, slow and fast corners", "ns"),
    ("hold_slack_ns", "Worst hold slack, slow and fast corners", "ns"),
    ("violations", "Setup, hold, slew, capacitance and fanout violations and route DRC errors", ""),
    ("cell_area_um2", "Standard-cell area", "um2"),
]
COSIM_CODE_FIGURES = ["phase_deg", "err_deg", "mixer_deg", "mixer_err_deg", "amp_mv"]
COSIM_FIGURES = [
    ("cosim_freq_mhz", "Frequency of the source", "MHz"),
    ("cosim_phase_offset_deg", "Mean offset of the fundamental over the codes", "deg"),
    ("cosim_phase_err_deg", "Peak error of the fundamental after the mean", "deg"),
    ("cosim_mixer_offset_deg", "Mean offset through the mixer over the codes", "deg"),
    ("cosim_mixer_phase_err_deg", "Peak error through the mixer after the mean", "deg"),
    ("cosim_amp_min_mv", "Least amplitude at ps", "mV"),
    ("cosim_vgm_drift_mv", "Movement of vgm between the codes", "mV"),
]
VPS_POWER_DOWN_FIGURES = [
    ("code", "Code held by the selects and signs", ""),
    ("pd_current_ua", "Current with pd high, vdd, vdd_d and iref_ps together", "uA"),
    ("pd_vdd_ua", "Current with pd high from vdd", "uA"),
    ("pd_vdd_d_ua", "Current with pd high from vdd_d", "uA"),
    ("pd_iref_ua", "Current with pd high into iref_ps", "uA"),
    ("pd_ps_high_mv", "Highest of ps_p and ps_n with pd high", "mV"),
    ("wake_phase_err_deg", "Phase through the mixer 5 us after pd falls, against before pd", "deg"),
    ("wake_amp_err_db", "Fundamental of ps 5 us after pd falls, against before pd", "dB"),
]
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$")
HEADER = re.compile(r"^# Generated by (\S+) from `([^`]+)`")
COMMIT = re.compile(r"\bcommit ([0-9a-f]{7,40}(?:\+\w+)?)")
STAMP = re.compile(r"\b\d{4}-\d{2}-\d{2} \d{2}:\d{2}(?::\d{2})? UTC\b")


class DatasheetError(Exception):
    pass


def need(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{shown(path)} is missing")
    return path


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def fmt(value):
    text = f"{value:.0f}" if 1e4 <= abs(value) < 1e9 else f"{value:.4g}"
    return "0" if text == "-0" else text


# CONFIGURATION AND LIMITS

def load_config(path):
    path = need(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    parts = [(path, data)]
    for source, part in parts:
        included = part.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            with open(need(ROOT / name), "rb") as handle:
                parts.append((ROOT / name, tomllib.load(handle)))

    rows, corners = [], []
    for source, part in parts:
        origin = "project" if source == path else "specification"
        for spec in part.get("spec", []):
            if "figure" not in spec or not ("min" in spec or "max" in spec):
                raise DatasheetError(f"{shown(source)}: row {spec.get('name')} has no figure or no limit")
            rows.append({**spec, "origin": origin, "bench": spec["figure"].split(".")[0]})
        corners += part.get("corner", [])
    return {"rows": rows, "corners": corners}


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {fmt(spec['min'])}")
    if "max" in spec:
        parts.append(f"at most {fmt(spec['max'])}")
    return " and ".join(parts)


def margin(spec, value):
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


# SIGNOFF RUN

def parse_where(where):
    words = where.split()
    if not words:
        raise ValueError("empty where")
    setting = " ".join(words[1:])
    if "sample" in words[1:-1]:
        sample = int(words[words.index("sample") + 1])
    else:
        sample = None
    for word in words[1:]:
        if word != "sample" and "=" not in word and not word.isdigit():
            raise ValueError(f"unknown setting {word!r}")
    return words[0], setting, sample


def folder_name(where):
    return "_".join(where.replace("=", " ").split())


def read_values(path):
    path = need(path)
    values = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise DatasheetError(f"{shown(path)}: header is {header}, expected {VALUE_COLUMNS}")
        for line, fields in enumerate(reader, start=2):
            try:
                if len(fields) != len(VALUE_COLUMNS):
                    raise ValueError(f"{len(fields)} fields")
                row, where, value, unit, _ = fields
                corner, setting, sample = parse_where(where)
                values.append({"row": row, "where": where, "corner": corner, "setting": setting,
                               "sample": sample, "value": number(value), "unit": unit})
            except ValueError as error:
                raise DatasheetError(f"{shown(path)}:{line}: unparsed line {','.join(fields)!r} ({error})")
    return values


def read_report(run):
    path = need(Path(run) / "report.json")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)}: not JSON ({error})")
    for key in ("verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{shown(path)}: no {key!r} section")
    if "spec" not in report["checks"] or "items" not in report["checks"]["spec"]:
        raise DatasheetError(f"{shown(path)}: no spec check with items")
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    commit_file = Path(run).parent / "commit.txt"
    commit = commit_file.read_text().strip() if commit_file.is_file() else ""
    return {"report": report, "time": stamp.strftime("%Y-%m-%d %H:%M UTC"),
            "commit": commit or "commit not recorded"}


def blocks(text):
    # A block that instantiates the core is the top wrapper, not a schematic part of its own
    names = []
    for name, body in re.findall(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        if not re.search(r"^x\S*\s.*\stio_core\s*$", body, re.MULTILINE | re.IGNORECASE):
            names.append(name)
    return names


def core_source(folder):
    # signoff's values.csv names every row of a models run schematic, so the
    # netlist of each block is read from the run's own cells file.
    cells = need(Path(folder) / "cells.spice").read_text()
    deck = Path(folder) / "run.sp"
    names = blocks(cells) + (blocks(deck.read_text()) if deck.is_file() else [])
    drawn = sorted(set(EXTRACTED.findall(cells)))
    schematic = sorted({name for name in names if name not in drawn and not name.startswith("mixer")})
    if not drawn:
        return "schematic"
    if not schematic:
        return "extracted layout (every block of the run)"
    return f"extracted layout ({', '.join(drawn)}), schematic {', '.join(schematic)}"


def row_source(run, spec, values):
    if spec["bench"] == "model":
        return "model"
    if not values:
        return "no run"
    sources = sorted({core_source(Path(run) / "spec" / spec["bench"] / folder_name(value["where"])) for value in values})
    return sources[0] if len(sources) == 1 else "mixed: " + " / ".join(sources)


def summarize(spec, values):
    if not values:
        return None
    low = min(values, key=lambda value: value["value"])
    high = max(values, key=lambda value: value["value"])
    worst = min(values, key=lambda value: margin(spec, value["value"]))
    tied = [value for value in values if value["value"] == worst["value"]]
    if len(values) > 1 and low["value"] == high["value"]:
        worst_at = f"every point ({len(values)})"
    elif len(tied) > 1:
        worst_at = f"{worst['where']} and {len(tied) - 1} more"
    else:
        worst_at = worst["where"]
    return {"min": low["value"], "max": high["value"], "worst": worst["value"], "worst_at": worst_at,
            "met": margin(spec, worst["value"]) >= 0, "typical": typical(values), "count": len(values)}


def typical(values):
    typical_values = [value for value in values if value["corner"] == "tt"]
    if not typical_values:
        return "no tt point"
    if any(value["sample"] is not None for value in typical_values):
        groups = {}
        for value in typical_values:
            label = value["setting"].split(" sample")[0]
            groups.setdefault(label, []).append(value["value"])
        means = ", ".join(f"{fmt(statistics.fmean(group))} ({label})".replace(" ()", "") for label, group in groups.items())
        counts = sorted({len(group) for group in groups.values()})
        return f"{means}, mean of {' or '.join(str(count) for count in counts)} samples"
    if len(typical_values) == 1:
        return fmt(typical_values[0]["value"])
    if len({value["value"] for value in typical_values}) == 1:
        return f"{fmt(typical_values[0]['value'])} at every tt point ({len(typical_values)})"
    return ", ".join(f"{fmt(value['value'])} ({value['setting']})" for value in typical_values)


def signoff_status(report, spec):
    name = spec["name"]
    if spec.get("stretch"):
        for note in report["checks"]["spec"].get("notes", []):
            if note.startswith(f"stretch row {name},"):
                return note
        return None
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == name:
            return item
    return None


def status_text(spec, summary, judged):
    stretch = " (stretch)" if spec.get("stretch") else ""
    if summary is None:
        reason = ""
        if isinstance(judged, dict):
            reason = judged.get("text", "")
        elif isinstance(judged, str) and "not measured:" in judged:
            reason = judged.split("not measured:", 1)[1].strip()
        if judged is None:
            reason = "row not in the run's report"
        return f"not measured{stretch}" + (f", {reason}" if reason else "")
    text = ("met" if summary["met"] else "unmet") + stretch
    if judged is None:
        return text + ", row not in the run's report"
    if isinstance(judged, dict):
        passed = judged.get("status") == "pass"
        if passed != summary["met"]:
            text += f", but signoff judged it {judged.get('status')}: {judged.get('text', '')}"
    return text


def about_text(spec):
    about = spec.get("about", spec["name"])
    if spec["bench"] == "pnoise" and ".noise" not in about:
        about += ", linear-oscillator estimate from .noise"
    return f"{about} (`{spec['name']}`)"


def spec_table(config_name, config, run, run_info, source=row_source):
    values = read_values(Path(run) / "spec" / "values.csv")
    names = {spec["name"] for spec in config["rows"]}
    unknown = sorted({value["row"] for value in values} - names)
    if unknown:
        raise DatasheetError(f"{shown(run)}/spec/values.csv: rows {unknown} are in no [[spec]] of {config_name}")

    lines = {"specification": [], "project": []}
    for spec in config["rows"]:
        own = [value for value in values if value["row"] == spec["name"]]
        summary = summarize(spec, own)
        status = status_text(spec, summary, signoff_status(run_info["report"], spec))
        origin = source(run, spec, own)
        if summary is None:
            cells = ["not measured", "", "not measured", ""]
        else:
            cells = [fmt(summary["min"]), summary["typical"], fmt(summary["max"]), summary["worst_at"]]
        lines[spec["origin"]].append([about_text(spec), limit_text(spec), spec.get("unit", ""), *cells, status, origin,
                                      f"{config_name} {spec['bench']}"])
    return lines, values


def spoken(items):
    words = [str(item) for item in items]
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def markdown_table(header, rows):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell).replace("|", "/") for cell in row) + " |" for row in rows]
    return "\n".join(text)


# RECORDS

def read_record(path, columns):
    path = need(path)
    with open(path, newline="") as handle:
        first = handle.readline().rstrip("\n")
        header = HEADER.match(first)
        if not header:
            raise DatasheetError(f"{shown(path)}:1: no '# Generated by ... from `command`' line")
        commit = COMMIT.search(first)
        if not commit:
            raise DatasheetError(f"{shown(path)}:1: the header line names no commit")
        stamp = STAMP.search(first)
        reader = csv.reader(handle)
        names = next(reader, None)
        if names != columns:
            raise DatasheetError(f"{shown(path)}:2: columns are {names}, expected {columns}")
        rows = []
        for line, fields in enumerate(reader, start=3):
            if len(fields) != len(columns):
                raise DatasheetError(f"{shown(path)}:{line}: unparsed line {','.join(fields)!r}")
            rows.append((line, dict(zip(columns, fields))))
    if not rows:
        raise DatasheetError(f"{shown(path)}: no data rows")
    return {"path": path, "command": header.group(2), "commit": commit.group(1),
            "time": stamp.group(0) if stamp else "time not recorded", "rows": rows}


def mismatch_summary(record, limits):
    groups = {}
    for line, row in record["rows"]:
        if row["row"] not in limits:
            raise DatasheetError(f"{shown(record['path'])}:{line}: row {row['row']!r} has no limit")
        if row["range"] not in RANGES.values():
            raise DatasheetError(f"{shown(record['path'])}:{line}: unknown range {row['range']!r}")
        try:
            sample, value, freq = int(row["sample"]), number(row["value"]), number(row["freq_mhz"])
        except ValueError:
            raise DatasheetError(f"{shown(record['path'])}:{line}: unparsed line {','.join(row.values())!r}")
        groups.setdefault((row["row"], row["range"], freq), []).append({**row, "sample": sample, "value": value})

    def order(item):
        name, range_name, freq = item[0]
        return list(limits).index(name), range_name != "low", freq

    summaries = []
    for (name, range_name, freq), rows in sorted(groups.items(), key=order):
        spec = limits[name]
        values = [row["value"] for row in rows]
        worst = min(rows, key=lambda row: margin(spec, row["value"]))
        numbers = {row["sample"] for row in rows}
        summaries.append({
            "row": name, "range": range_name, "freq": freq, "unit": rows[0]["unit"], "count": len(rows),
            "worst": worst["value"], "worst_sample": worst["sample"], "mean": statistics.fmean(values),
            "sigma": statistics.stdev(values) if len(values) > 1 else float("nan"),
            "missed": sum(margin(spec, value) < 0 for value in values), "limit": limit_text(spec),
            "gaps": sorted(set(range(1, max(numbers) + 1)) - numbers),
            "sources": sorted({row["source"] for row in rows}), "values": values})
    return summaries


def band_worst(summaries, limits):
    """Each row's worst sample over every frequency of the mismatch record."""
    worst = []
    for name in limits:
        groups = [summary for summary in summaries if summary["row"] == name]
        if not groups:
            continue
        spec = limits[name]
        group = min(groups, key=lambda summary: margin(spec, summary["worst"]))
        values = [value for summary in groups for value in summary["values"]]
        worst.append({
            "row": name, "unit": group["unit"], "worst": group["worst"], "freq": group["freq"],
            "range": group["range"], "sample": group["worst_sample"], "min": min(values), "max": max(values),
            "mean": statistics.fmean(values), "count": len(values),
            "counts": sorted({summary["count"] for summary in groups}),
            "freqs": sorted({summary["freq"] for summary in groups}),
            "missed": sum(summary["missed"] for summary in groups),
            "met": margin(spec, group["worst"]) >= 0, "limit": limit_text(spec),
            "sources": sorted({source for summary in groups for source in summary["sources"]})})
    return worst


def band_rows(record, worst):
    """Lines of the characteristics table for the worst over both bands."""
    lines = []
    for item in worst:
        label = "phase error" if item["row"] == "phase_error" else "amplitude imbalance"
        counts = " or ".join(str(count) for count in item["counts"])
        status = "met" if item["met"] else f"unmet, {item['missed']} of {item['count']} samples past the limit"
        lines.append([
            f"Quadrature {label} over both bands at {spoken(fmt(freq) for freq in item['freqs'])} MHz, worst of "
            f"{counts} mismatch samples at each frequency at typical (`{item['row']}` in the mismatch record)",
            item["limit"], item["unit"], fmt(item["min"]), f"{fmt(item['mean'])}, mean of {item['count']} samples",
            fmt(item["max"]), f"tt {fmt(item['freq'])} MHz sample {item['sample']}", status, ", ".join(item["sources"]),
            f"`{record['command']}` on {record['commit']}"])
    return lines


def sweep_summary(record):
    groups = {}
    for line, row in record["rows"]:
        if row["range"] not in RANGES.values():
            raise DatasheetError(f"{shown(record['path'])}:{line}: unknown range {row['range']!r}")
        try:
            point = {"corner": row["corner"], "range": row["range"], "source": row["source"],
                     "vctrl": number(row["vctrl_v"]), "vgm": number(row["vgm_v"])}
            for key, column in (("freq", "freq_mhz"), ("kvco", "kvco_mhz_per_v")):
                text = row[column].strip()
                point[key] = None if text in ("", "nan") else number(text)
        except ValueError:
            raise DatasheetError(f"{shown(record['path'])}:{line}: unparsed line {','.join(row.values())!r}")
        groups.setdefault((row["range"], row["corner"]), []).append(point)

    def order(key):
        corner = key[1]
        return (key[0] != "low", CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner)

    summaries = []
    for key in sorted(groups, key=order):
        points = sorted(groups[key], key=lambda point: point["vctrl"])
        freqs = [point["freq"] for point in points if point["freq"] is not None]
        gains = [point["kvco"] for point in points if point["kvco"] is not None]
        summaries.append({"range": key[0], "corner": key[1], "points": points,
                          "vctrl": (points[0]["vctrl"], points[-1]["vctrl"]),
                          "freq": (min(freqs), max(freqs)) if freqs else None,
                          "kvco": (min(gains), max(gains)) if gains else None,
                          "no_freq": len(points) - len(freqs), "no_kvco": len(points) - len(gains),
                          "sources": sorted({point["source"] for point in points})})
    return summaries


# WAVEFORMS

def read_wrdata(path, names):
    path = need(path)
    lines = path.read_text().splitlines()
    if not lines:
        raise DatasheetError(f"{shown(path)} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise DatasheetError(f"{shown(path)}:1: no column {', '.join(missing)} in {header}")
    columns = {name: [] for name in header}
    for line, text in enumerate(lines[1:], start=2):
        fields = text.split()
        try:
            if len(fields) != len(header):
                raise ValueError
            for name, field in zip(header, fields):
                columns[name].append(number(field))
        except ValueError:
            raise DatasheetError(f"{shown(path)}:{line}: unparsed line {text.strip()!r}")
    if len(columns[header[0]]) < 2:
        raise DatasheetError(f"{shown(path)}: fewer than two points")
    return columns


def split_folder(name, corners):
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return corner, ""
        if name.startswith(corner + "_"):
            words = name[len(corner):].strip("_").split("_")
            if len(words) % 2:
                break
            return corner, " ".join(f"{key}={value}" for key, value in zip(words[::2], words[1::2]))
    raise DatasheetError(f"run folder {name!r} names no known corner")


def read_loops(run, corners):
    bench = need(Path(run) / "spec" / "ldo_loop")
    folders = sorted(path for path in bench.iterdir() if path.is_dir())
    if not folders:
        raise DatasheetError(f"{shown(bench)} holds no run folder")
    loops = []
    for folder in folders:
        corner, setting = split_folder(folder.name, corners)
        if corner not in CORNER_ORDER:
            raise DatasheetError(f"{shown(folder)}: corner {corner} is not one of {CORNER_ORDER}")
        for state in ("high", "low"):
            path = folder / f"loop_en_{state}.txt"
            if not path.is_file():
                raise DatasheetError(f"{shown(path)} is missing (the run predates the loop data of benches/ldo_loop.spice)")
            data = read_wrdata(path, ["frequency", "loop_db", "loop_deg"])
            loops.append({"corner": corner, "setting": setting, "en": state, **data})
    return sorted(loops, key=lambda loop: (CORNER_ORDER.index(loop["corner"]), loop["en"]))


def read_figures(run, bench, corners, known):
    """The figures that a bench prints, from the run log of each corner; every corner needs its run."""
    folder = need(Path(run) / "spec" / bench)
    folders = {}
    for path in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner, setting = split_folder(path.name, corners)
        if corner not in CORNER_ORDER or setting:
            raise DatasheetError(f"{shown(path)}: not a run folder of one locked corner")
        folders[corner] = path
    missing = [corner for corner in corners if corner not in folders]
    if missing:
        raise DatasheetError(f"{shown(folder)}: no run folder for corner {', '.join(missing)}")
    # A deck prints its figures into run.log, a post script into post.log and a command into command.log.
    figures = {}
    for corner in corners:
        logs = [folders[corner] / name for name in ("run.log", "command.log", "post.log")
                if (folders[corner] / name).is_file()]
        if not logs or logs[0].name == "post.log":
            raise DatasheetError(f"{shown(folders[corner])}: neither run.log nor command.log is there")
        figures[corner] = {}
        for log in logs:
            for line, text in enumerate(log.read_text().splitlines(), start=1):
                match = PRINTED.match(text.strip())
                if match and match.group(1) in known:
                    try:
                        figures[corner][match.group(1)] = number(match.group(2))
                    except ValueError:
                        raise DatasheetError(f"{shown(log)}:{line}: unparsed line {text.strip()!r}")
        if not figures[corner]:
            raise DatasheetError(f"{shown(folders[corner])}: no figure of {bench} in {', '.join(log.name for log in logs)}")
    return figures


def read_noise(run, corners):
    return read_figures(run, "pnoise", corners, {name for name, _, _ in NOISE_FIGURES})


def read_power_down(run, corners):
    return read_figures(run, "pdown", corners, {name for name, _, _ in POWER_DOWN_FIGURES})


# PLOTS

def tuning_plot(path, sweeps, values, bands):
    figure, axes = plt.subplots(1, 2, figsize=(8.4, 3.6), dpi=100, sharey=True)
    for axis, range_name in zip(axes, ("low", "high")):
        for summary in sweeps:
            if summary["range"] != range_name:
                continue
            points = [point for point in summary["points"] if point["freq"] is not None]
            axis.plot([point["vctrl"] for point in points], [point["freq"] for point in points],
                      color=COLOURS.get(summary["corner"], "grey"), linewidth=1.2, label=summary["corner"])
        for value in values:
            if RANGES.get(value["setting_map"].get("hi")) == range_name:
                axis.plot(float(value["setting_map"]["vctrl"]), value["value"], "o", markersize=5,
                          markerfacecolor="none", color=COLOURS.get(value["corner"], "grey"))
        for edge in bands[range_name]:
            axis.axhline(edge, color="grey", linestyle=":", linewidth=0.8)
        axis.set_yscale("log")
        axis.set_title(f"{range_name} range (hi = {1 if range_name == 'high' else 0})", fontsize=10)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    axes[0].plot([], [], "o", markerfacecolor="none", color="grey", label="transistors")
    axes[0].legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def startup_plot(path, wave):
    time_ns = [value * 1e9 for value in wave["time"]]
    enable = wave["en"]
    half = (min(enable) + max(enable)) / 2
    rise = next((index for index, value in enumerate(enable) if value > half), None)
    if rise is None or min(enable) == max(enable):
        raise DatasheetError("transistor_wave.txt: en never rises")

    # A 40 ns window keeps single cycles visible at 300 MHz
    start, stop = time_ns[rise] - 10, time_ns[rise] + 30
    shown_points = [index for index, value in enumerate(time_ns) if start <= value <= stop]
    figure, axis = plt.subplots(figsize=(8.4, 3.2), dpi=100)
    for name, colour, label in (("lo_i", "tab:blue", "I (lo_i)"), ("lo_q", "tab:red", "Q (lo_q)")):
        axis.plot([time_ns[index] for index in shown_points], [wave[name][index] for index in shown_points],
                  color=colour, linewidth=1.0, label=label)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.grid(True, linewidth=0.3)
    enable_axis = axis.twinx()
    enable_axis.plot([time_ns[index] for index in shown_points], [enable[index] for index in shown_points],
                     color="grey", linewidth=0.8, linestyle="--", label="en")
    enable_axis.set_ylabel("en (V)", color="grey")
    lines = axis.get_legend_handles_labels()
    enable_lines = enable_axis.get_legend_handles_labels()
    axis.legend(lines[0] + enable_lines[0], lines[1] + enable_lines[1], fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def histogram_plot(path, summaries, limit):
    figure, axis = plt.subplots(figsize=(7.0, 3.2), dpi=100)
    groups = [summary for summary in summaries if summary["row"] == "phase_error"]
    top = max(max(max(summary["values"]) for summary in groups), limit) * 1.05
    bins = [top * index / 30 for index in range(31)]
    colours = {"low": plt.cm.Blues, "high": plt.cm.Reds}
    for summary in groups:
        same = [other["freq"] for other in groups if other["range"] == summary["range"]]
        shade = 0.45 + 0.5 * same.index(summary["freq"]) / max(len(same) - 1, 1)
        axis.hist(summary["values"], bins=bins, histtype="step", linewidth=1.4, color=colours[summary["range"]](shade),
                  label=f"{fmt(summary['freq'])} MHz, {summary['count']} samples")
    axis.axvline(limit, color="black", linestyle=":", linewidth=1.0, label=f"limit {fmt(limit)} deg")
    axis.set_xlabel("phase error (deg)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def loop_plot(path, loops):
    settings = sorted({loop["setting"] for loop in loops})
    figure, axes = plt.subplots(2, len(settings), figsize=(9.0, 5.4), dpi=100, sharex=True, squeeze=False)
    for column, setting in enumerate(settings):
        gain_axis, phase_axis = axes[0][column], axes[1][column]
        for loop in loops:
            if loop["setting"] != setting:
                continue
            style = "-" if loop["en"] == "high" else "--"
            colour = COLOURS.get(loop["corner"], "grey")
            label = f"{loop['corner']}, en {loop['en']}"
            gain_axis.semilogx(loop["frequency"], loop["loop_db"], style, color=colour, linewidth=0.9, label=label)
            phase_axis.semilogx(loop["frequency"], loop["loop_deg"], style, color=colour, linewidth=0.9)
        gain_axis.axhline(0, color="grey", linewidth=0.6)
        phase_axis.axhline(-180, color="grey", linewidth=0.6)
        gain_axis.set_title(setting or "loop", fontsize=10)
        gain_axis.grid(True, which="both", linewidth=0.3)
        phase_axis.grid(True, which="both", linewidth=0.3)
        phase_axis.set_xlabel("frequency (Hz)")
    axes[0][0].set_ylabel("loop gain (dB)")
    axes[1][0].set_ylabel("loop phase (deg)")
    axes[0][-1].legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# PHASE SHIFTER

def netlist_pins(path, cell):
    text = need(path).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{shown(path)}: no subckt {cell}")
    return match.group(1).replace("\n+", " ").split()


def vps_pins(path):
    pins = netlist_pins(path, "vps")
    rows, covered, units = [], set(), {}
    for names, direction, function in VPS_PINS:
        if names[0] in VPS_SELECTS:
            prefix = names[0]
            indices = sorted(int(pin[len(prefix):]) for pin in pins if re.fullmatch(rf"{prefix}\d+", pin))
            if not indices or indices != list(range(len(indices))):
                raise DatasheetError(f"{shown(path)}: the {prefix} pins of vps are not {prefix}0 upward")
            units[prefix] = len(indices)
            covered |= {f"{prefix}{index}" for index in indices}
            label = f"{prefix}0 to {prefix}{indices[-1]}"
        else:
            missing = [name for name in names if name not in pins]
            if missing:
                raise DatasheetError(f"{shown(path)}: vps has no pin {', '.join(missing)}")
            covered |= set(names)
            label = ", ".join(names)
        rows.append([label, direction, function])
    unknown = [pin for pin in pins if pin not in covered]
    if unknown:
        raise DatasheetError(f"{shown(path)}: pins {', '.join(unknown)} of vps are not in the datasheet's pin table")
    if units["isel"] != units["qsel"]:
        raise DatasheetError(f"{shown(path)}: vps has {units['isel']} I units and {units['qsel']} Q units")
    return rows, units["isel"]


def logic_ports(path):
    text = need(path).read_text()
    header = re.search(r"^module\s+phase_ctrl\s*\((.*?)^\);", text, re.MULTILINE | re.DOTALL)
    if not header:
        raise DatasheetError(f"{shown(path)}: no module phase_ctrl")
    ports = {}
    for offset, line in enumerate(header.group(1).splitlines()):
        declaration = line.split("//")[0].strip()
        if not declaration:
            continue
        match = re.fullmatch(r"(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)\s*,?", declaration)
        if not match:
            line_number = text[:header.start(1)].count("\n") + offset + 1
            raise DatasheetError(f"{shown(path)}:{line_number}: unparsed port {declaration!r}")
        direction, top, name = match.groups()
        ports[name] = {"direction": direction, "width": int(top) + 1 if top else 1}
    if sorted(ports) != sorted(LOGIC_PORTS):
        raise DatasheetError(f"{shown(path)}: ports {', '.join(ports)} are not those of the datasheet "
                             f"({', '.join(LOGIC_PORTS)})")
    rows = [[name, port["direction"], port["width"], LOGIC_PORTS[name]] for name, port in ports.items()]
    return rows, ports


def read_table(path, columns, kinds):
    path = need(path)
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != columns:
        raise DatasheetError(f"{shown(path)}:1: columns are {lines[0].split() if lines else []}, expected {columns}")
    rows = []
    for line, text in enumerate(lines[1:], start=2):
        fields = text.split()
        try:
            if len(fields) != len(columns):
                raise ValueError
            rows.append({name: kind(field) for name, kind, field in zip(columns, kinds, fields)})
        except ValueError:
            raise DatasheetError(f"{shown(path)}:{line}: unparsed line {text.strip()!r}")
    return rows


def flag(text):
    if text not in ("0", "1"):
        raise ValueError(text)
    return text == "1"


def drive_text(drive_mv):
    return f"{fmt(drive_mv)} mV" if drive_mv < 1000 else f"{fmt(drive_mv / 1000)} V"


def vps_grid(config):
    """Frequencies and drives of the vps bench's rows over the corners, and its mismatch points."""
    freqs, drives, mismatch = set(), set(), []
    for spec in config["rows"]:
        if spec["bench"] != "vps":
            continue
        at = spec.get("at", {})
        if "samples" in spec:
            mismatch.append(spec)
            continue
        for name, found in (("freq_mhz", freqs), ("drive_mv", drives)):
            setting = at.get(name, [])
            found.update(float(value) for value in (setting if isinstance(setting, list) else [setting]))
    if not freqs or not drives:
        raise DatasheetError("signoff/vps.toml: the vps bench's rows give no freq_mhz or no drive_mv")
    if VPS_PLOT_FREQ not in freqs:
        raise DatasheetError(f"signoff/vps.toml: the vps bench does not run at {VPS_PLOT_FREQ} MHz, the plot's "
                             "frequency")
    return sorted(freqs), sorted(drives), mismatch


def settings_of(value):
    """The name=number settings of a value, without its sample."""
    words = value["setting"].split(" sample")[0].split()
    return [word.split("=") for word in words]


def vps_folders(run, config, values):
    """Run folder of each point of the vps bench, as signoff named it in values.csv."""
    benches = {spec["name"]: spec["bench"] for spec in config["rows"]}
    folders = {}
    for value in values:
        if benches.get(value["row"]) == "vps" and value["sample"] is None:
            folders.setdefault(point_key(value["corner"], settings_of(value)),
                               Path(run) / "spec" / "vps" / folder_name(value["where"]))
    return folders


def read_codes(folders, corner, freq, drive, codes):
    point = f"{corner} drive_mv={fmt(drive)} freq_mhz={fmt(freq)}"
    folder = folders.get(point_key(corner, [("drive_mv", drive), ("freq_mhz", freq)]))
    if folder is None:
        raise DatasheetError(f"values.csv has no row of the vps bench at {point}, so its run folder is not known")
    if not folder.is_dir():
        raise DatasheetError(f"{shown(folder)} is missing (no vps run at {point})")
    model = read_table(folder / "codes.txt", CODES_COLUMNS, (int, number, number, number, flag))
    transistors = read_table(folder / "transistor_codes.txt", TRANSISTOR_COLUMNS, (int,) + (number,) * 5)
    if [row["code"] for row in model] != list(range(codes)):
        raise DatasheetError(f"{shown(folder)}/codes.txt: the codes are not 0 to {codes - 1} in order")
    measured = [row["code"] for row in transistors]
    marked = [row["code"] for row in model if row["transistor"]]
    if not measured or len(set(measured)) != len(measured) or sorted(measured) != marked:
        raise DatasheetError(f"{shown(folder)}: transistor_codes.txt holds codes {measured}, codes.txt marks {marked}")
    transistors.sort(key=lambda row: row["code"])
    return {"freq": freq, "drive": drive, "folder": folder, "model": model, "transistors": transistors}


def vps_source(run, spec, values):
    bench = spec["bench"]
    if bench in ("logic", "reset"):
        return "Icarus"
    if bench == "flow":
        return "stock flow"
    if bench == "vps" and spec["figure"].split(".", 1)[1].startswith("model_"):
        return "model"
    if bench == "cosim" and values:
        sources = sorted({cosim_source(Path(run) / "spec" / "cosim" / folder_name(value["where"])) for value in values})
        return sources[0] if len(sources) == 1 else "mixed: " + " / ".join(sources)
    return row_source(run, spec, values)


def cosim_source(folder):
    cells = need(Path(folder) / "cells.spice").read_text()
    drawn = sorted(set(EXTRACTED.findall(cells)))
    if "vps" not in subckts(cells) or "vps" in drawn:
        raise DatasheetError(f"{shown(folder)}/cells.spice: no schematic subckt vps")
    source = f"source extracted ({', '.join(drawn)})" if drawn else "source schematic"
    return f"{source}, phase shifter schematic, logic in Icarus"


def point_key(corner, settings):
    return corner, frozenset((name, float(value)) for name, value in settings)


def point_text(corner, settings, sample=None):
    words = [corner] + [f"{name}={fmt(setting)}" for name, setting in sorted(settings)]
    return " ".join(words + ([f"sample {sample}"] if sample is not None else []))


def check_points(spec, values, corners):
    # A row measured at some of its points but not all means a run folder
    # was lost, which min and max would hide. Mismatch rows run at tt unless
    # they name their corners, and need every sample.
    if not values:
        return
    at = spec.get("at", {})
    choices = [value if isinstance(value, list) else [value] for value in at.values()]
    samples = list(range(1, spec["samples"] + 1)) if "samples" in spec else [None]
    row_corners = spec.get("corners", ["tt"] if "samples" in spec else corners)
    expected = {(point_key(corner, zip(at, combination)), sample) for corner in row_corners
                for combination in itertools.product(*choices) for sample in samples}
    try:
        found = {(point_key(value["corner"], settings_of(value)), value["sample"]) for value in values}
    except ValueError:
        raise DatasheetError(f"row {spec['name']} of vps: settings {sorted({value['setting'] for value in values})} "
                             "are not name=number")
    missing = expected - found
    if missing:
        shown_points = sorted(point_text(corner, settings, sample) for (corner, settings), sample in missing)
        raise DatasheetError(f"row {spec['name']} of vps has no value at {', '.join(shown_points)}")


def read_flow(run, sdc, config_mk):
    figures = read_figures(run, "flow", ["tt"], {name for name, _, _ in FLOW_FIGURES})["tt"]
    missing = [name for name, _, _ in FLOW_FIGURES if name not in figures]
    if missing:
        raise DatasheetError(f"{shown(Path(run) / 'spec/flow/tt')}: no {', '.join(missing)} in command.log")

    text = "\n".join(line.split("#")[0] for line in need(sdc).read_text().splitlines())
    patterns = {"period": ("create_clock -period", r"create_clock\s+.*-period\s+(\S+)"),
                "input": ("set_input_delay", r"set_input_delay\s+(\S+)"),
                "output": ("set_output_delay", r"set_output_delay\s+(\S+)"),
                "early": ("set_timing_derate -early", r"set_timing_derate\s+.*-early\s+(\S+)"),
                "late": ("set_timing_derate -late", r"set_timing_derate\s+.*-late\s+(\S+)")}
    constraints = {}
    for key, (label, pattern) in patterns.items():
        found = re.findall(rf"^\s*{pattern}", text, re.MULTILINE)
        try:
            if len(found) != 1:
                raise ValueError(f"{len(found)} found")
            constraints[key] = number(found[0])
        except ValueError as error:
            raise DatasheetError(f"{shown(sdc)}: no single {label} value ({error})")
    libraries = re.findall(r"^export\s+(SLOW|FAST)_LIB_FILES\s*=\s*\S*?sky130_fd_sc_hd__(\S+)\.lib\s*$",
                           need(config_mk).read_text(), re.MULTILINE)
    if sorted(corner for corner, _ in libraries) != ["FAST", "SLOW"]:
        raise DatasheetError(f"{shown(config_mk)}: no single slow and fast Liberty file")
    return figures, constraints, dict(libraries)


def read_cosim(run, deck, corners):
    codes = [int(code) for code in re.findall(r"\bload_code\d+\s*=\s*(\d+)\b", need(deck).read_text())]
    if not codes:
        raise DatasheetError(f"{shown(deck)}: no load_code parameter")
    names = [f"code{code}_{figure}" for code in codes for figure in COSIM_CODE_FIGURES]
    names += [name for name, _, _ in COSIM_FIGURES]
    figures = read_figures(run, "cosim", corners, set(names))
    for corner in corners:
        missing = [name for name in names if name not in figures[corner]]
        if missing:
            raise DatasheetError(f"{shown(Path(run) / 'spec/cosim' / corner)}: no {', '.join(missing)} in run.log or "
                                 "post.log")
    return codes, figures


def read_vps_power_down(run, corners):
    names = [name for name, _, _ in VPS_POWER_DOWN_FIGURES]
    figures = read_figures(run, "pdown", corners, set(names))
    for corner in corners:
        missing = [name for name in names if name not in figures[corner]]
        if missing:
            raise DatasheetError(f"{shown(Path(run) / 'spec/pdown' / corner)}: no {', '.join(missing)} in command.log")
    return figures


def vps_plot(path, runs):
    figure, (phase_axis, amplitude_axis) = plt.subplots(2, 1, figsize=(7.0, 5.0), dpi=100, sharex=True)
    for codes, colour in zip(runs, ("tab:blue", "tab:red", "tab:green", "tab:orange")):
        model, transistors = codes["model"], codes["transistors"]
        label = drive_text(codes["drive"])
        codes_of = [row["code"] for row in transistors]
        phase_axis.plot([row["code"] for row in model], [row["model_err_deg"] for row in model], color=colour,
                        linewidth=1.0, label=f"model, {label}")
        phase_axis.plot(codes_of, [row["err_deg"] for row in transistors], "o", color=colour,
                        markerfacecolor="none", markersize=5, label=f"fundamental, {label}")
        phase_axis.plot(codes_of, [row["mixer_err_deg"] for row in transistors], "x", color=colour, markersize=5,
                        label=f"mixer, {label}")
        amplitude_axis.plot([row["code"] for row in model], [row["model_amp_mv"] for row in model], color=colour,
                            linewidth=1.0)
        amplitude_axis.plot(codes_of, [row["amp_mv"] for row in transistors], "o", color=colour,
                            markerfacecolor="none", markersize=5)
    phase_axis.set_ylabel("phase error (deg)")
    amplitude_axis.set_ylabel("amplitude (mV)")
    amplitude_axis.set_xlabel(f"code, tt, {fmt(runs[0]['freq'])} MHz")
    amplitude_axis.set_xticks(range(0, len(runs[0]["model"]) + 1, 8))
    for axis in (phase_axis, amplitude_axis):
        axis.grid(True, linewidth=0.3)
    # one legend row a drive, as the legend fills its columns first
    handles, labels = phase_axis.get_legend_handles_labels()
    order = [index + 3 * run for index in range(3) for run in range(len(runs))]
    phase_axis.legend([handles[index] for index in order], [labels[index] for index in order], fontsize=7, ncol=3,
                      loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# PINS AND CONDITIONS

def readme_pins(readme):
    text = need(readme).read_text()
    match = re.search(r"^## Pins\s*\n(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{shown(readme)}: no '## Pins' section")
    table = [line for line in match.group(1).splitlines() if line.startswith("|")]
    if len(table) < 3:
        raise DatasheetError(f"{shown(readme)}: the Pins section holds no table")
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in table]
    return table, {row[0]: row for row in rows[2:]}


def subckts(text):
    return {name.lower(): body for name, body in
            re.findall(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)}


def femto(text):
    match = re.fullmatch(r"([0-9.]+)(f|p)", text.lower())
    if not match:
        raise ValueError(text)
    return number(match.group(1)) * (1 if match.group(2) == "f" else 1000)


def lo_caps(body):
    """The one capacitance to vss that a subcircuit puts on each of the four lo pins, in fF."""
    caps = {}
    for pin, value in re.findall(r"^c\w+\s+(lo_\w+)\s+vss\s+(\S+)", body, re.MULTILINE | re.IGNORECASE):
        caps.setdefault(pin.lower(), []).append(femto(value))
    values = {value for pin_values in caps.values() for value in pin_values}
    single = all(len(pin_values) == 1 for pin_values in caps.values())
    if sorted(caps) != ["lo_in", "lo_ip", "lo_qn", "lo_qp"] or not single or len(values) != 1:
        raise ValueError(f"capacitors {caps}")
    return values.pop()


def mixer_load(path):
    # The source's benches load each output with mixer_load, the mixer's
    # gates in mixer_gates and the phase shifter's inputs beside them.
    text = need(path).read_text()
    bodies = subckts(text)
    switches = re.findall(r"^x\w+\s+\S+\s+gate\s+\S+\s+\S+\s+(sky130_fd_pr__\w+)\s.*?\bw=(\S+)\s+l=(\S+)",
                          text, re.MULTILINE)
    common = re.search(r"^vcm\s+\S+\s+\S+\s+dc\s+(\S+)", text, re.MULTILINE)
    resistor = re.search(r"^r\w+\s+cm\s+\S+\s+(\S+)", text, re.MULTILINE)
    if not switches or not common or not resistor or len(set(switches)) != 1:
        raise DatasheetError(f"{shown(path)}: the mixer switches, their common mode or resistors were not found")
    if "mixer_load" not in bodies or "mixer_gates" not in bodies or \
            not re.search(r"^x\S+\s.*\smixer_gates\s*$", bodies["mixer_load"], re.MULTILINE | re.IGNORECASE):
        raise DatasheetError(f"{shown(path)}: no subckt mixer_load holding mixer_gates")
    try:
        route, inputs = lo_caps(bodies["mixer_gates"]), lo_caps(bodies["mixer_load"])
    except ValueError as error:
        raise DatasheetError(f"{shown(path)}: no single capacitance on each lo pin in mixer_gates and mixer_load "
                             f"({error})")
    device, width, length = switches[0]
    return (f"{len(switches)} {device.replace('sky130_fd_pr__', '')} switches of W/L {width}/{length} um on each "
            f"output, drain and source held at {common.group(1)} V through {resistor.group(1)} ohm, with "
            f"{fmt(route)} fF of route (`mixer_gates`), and {fmt(inputs)} fF on each output for the phase "
            f"shifter's inputs (`mixer_load`, both in `{shown(path)}`)")


def conditions(config, pins, load):
    vdd = [corner["vdd"] for corner in config["corners"]]
    temp = [corner["temp"] for corner in config["corners"]]
    nominal = [corner for corner in config["corners"] if corner["name"] == "tt"]
    vctrl = []
    for spec in config["rows"]:
        setting = spec.get("at", {}).get("vctrl", [])
        vctrl += setting if isinstance(setting, list) else [setting]
    if not vdd or not temp or not vctrl or "iref" not in pins:
        raise DatasheetError("operating conditions: corners, vctrl points or the iref pin were not found")
    rows = [["Supply vdd", f"{fmt(min(vdd))} to {fmt(max(vdd))} V"
             + (f", {fmt(nominal[0]['vdd'])} V nominal" if nominal else "")],
            ["Temperature", f"{fmt(min(temp))} to {fmt(max(temp))} C"],
            ["Control vctrl", f"{fmt(min(vctrl))} to {fmt(max(vctrl))} V"],
            ["Bias iref", pins["iref"][2]],
            ["Load", load]]
    return rows


# DOCUMENT

def band_edges(config):
    rows = {spec["name"]: spec for spec in config["rows"]}
    try:
        return {"low": (rows["low_range_bottom"]["max"], rows["low_range_top"]["min"]),
                "high": (rows["high_range_bottom"]["max"], rows["high_range_top"]["min"])}
    except KeyError as error:
        raise DatasheetError(f"signoff/qosc.limits.toml: tuning rows without {error}")


def run_line(name, run, info):
    report = info["report"]
    open_checks = [f"{check} {body['status']}" for check, body in report["checks"].items()
                   if body.get("status") not in ("pass", "n/a")]
    detail = f" ({', '.join(open_checks)})" if open_checks else ""
    return (f"- `signoff run signoff/{name}.toml` in `{shown(run)}`: SIGNOFF {report['verdict']}{detail}, "
            f"report.json of {info['time']}, {info['commit']}.")


def record_line(name, record):
    return (f"- {name} record `{shown(record['path'])}`: made by `{record['command']}`, "
            f"commit {record['commit']}, {record['time']}.")


def build(args):
    out = Path(args.out)
    plots = out / "plots"
    configs = {name: load_config(path) for name, path in CONFIGS.items()}
    qosc, core = configs["qosc"], configs["tio_core"]
    runs = {"qosc": Path(args.run), "tio_core": Path(args.core_run)}
    runs.update({name: Path(args.drawn_runs) / name for name in DRAWN})
    runs["vps"] = Path(args.vps_run)
    infos = {name: read_report(run) for name, run in runs.items()}
    configs.update({name: load_config(ROOT / f"signoff/{name}.toml") for name in DRAWN + ["vps"]})
    macro_gds = need(Path(args.macro_gds))

    # inputs, read before anything is written
    drawn_rows = []
    for name in DRAWN:
        lines, _ = spec_table(name, configs[name], runs[name], infos[name])
        drawn_rows += lines["project"] + lines["specification"]
    tables = {"specification": [], "project": []}
    for name in ("qosc", "tio_core"):
        lines, values = spec_table(name, configs[name], runs[name], infos[name])
        for origin in tables:
            tables[origin] += lines[origin]
        if name == "qosc":
            qosc_values = values
    mismatch = read_record(args.mismatch, MISMATCH_COLUMNS)
    sweeps = read_record(args.sweeps, SWEEP_COLUMNS)
    limits = {spec["name"]: spec for spec in qosc["rows"]}
    mismatch_rows = mismatch_summary(mismatch, limits)
    if not any(summary["row"] == "phase_error" for summary in mismatch_rows):
        raise DatasheetError(f"{shown(args.mismatch)}: no phase_error rows")
    mismatch_worst = band_worst(mismatch_rows, limits)

    # the worst over both bands stands under the locked quadrature rows
    after = max((index for index, line in enumerate(tables["specification"])
                 if any(f"(`{item['row']}`)" in line[0] for item in mismatch_worst)),
                default=len(tables["specification"]) - 1)
    tables["specification"][after + 1:after + 1] = band_rows(mismatch, mismatch_worst)
    sweep_rows = sweep_summary(sweeps)
    wave_path = runs["qosc"] / "spec/model/tt_hi_1/transistor_wave.txt"
    if not wave_path.is_file():
        raise DatasheetError(f"{shown(wave_path)} is missing (the model bench writes it at tt, hi=1)")
    wave = read_wrdata(wave_path, ["time", "lo_i", "lo_q", "en"])
    corner_names = [corner["name"] for corner in qosc["corners"]]
    loops = read_loops(runs["qosc"], corner_names)
    noise = read_noise(runs["qosc"], corner_names)
    power_down = read_power_down(runs["qosc"], corner_names)
    pin_table, pins = readme_pins(ROOT / "README.md")
    load = mixer_load(ROOT / "benches/mixer_load.spice")
    layout = need(ROOT / "doc/layout.png")
    macro_png = need(ROOT / "doc/macro.png")
    (x0, y0), (x1, y1) = gdstk.read_gds(str(macro_gds)).top_level()[0].bounding_box()
    macro_size = (x1 - x0, y1 - y0)
    bands = band_edges(qosc)
    phase = read_phase_shifter(runs["vps"], infos["vps"], configs["vps"])

    tune_names = {spec["name"] for spec in qosc["rows"] if spec["figure"] == "tune.freq_mhz"}
    tune_points = []
    for value in qosc_values:
        if value["row"] in tune_names:
            setting = dict(word.split("=") for word in value["setting"].split())
            tune_points.append({**value, "setting_map": setting})

    # plots
    plots.mkdir(parents=True, exist_ok=True)
    tuning_plot(plots / "tuning.png", sweep_rows, tune_points, bands)
    startup_plot(plots / "startup.png", wave)
    histogram_plot(plots / "phase_error.png", mismatch_rows, limits["phase_error"]["max"])
    loop_plot(plots / "regulator_loop.png", loops)
    vps_plot(plots / "vps_codes.png", phase["plot"])

    document = compose(runs, infos, tables, mismatch, mismatch_rows, mismatch_worst, sweeps, sweep_rows, pin_table,
                       conditions(qosc, pins, load), bands, os.path.relpath(layout, out.resolve()), noise,
                       power_down, drawn_rows, (os.path.relpath(macro_png, out.resolve()), macro_size), phase)
    (out / "datasheet.md").write_text(document)
    return out / "datasheet.md"


def compose(runs, infos, tables, mismatch, mismatch_rows, mismatch_worst, sweeps, sweep_rows, pin_table,
            condition_rows, bands, layout, noise, power_down, drawn_rows, macro, phase):
    low, high = bands["low"], bands["high"]
    text = [
        "# coupledint-iq datasheet",
        "",
        "This datasheet is generated by `doc/datasheet.py` (`make datasheet`) and is not edited by hand. Its "
        "figures are read from the runs and records below, and its limits from the configurations in `signoff/`.",
        "",
        run_line("qosc", runs["qosc"], infos["qosc"]),
        run_line("tio_core", runs["tio_core"], infos["tio_core"]),
        *[run_line(name, runs[name], infos[name]) for name in DRAWN],
        run_line("vps", runs["vps"], infos["vps"]),
        record_line("Mismatch", mismatch),
        record_line("Tuning sweep", sweeps),
        "",
        "## Description",
        "",
        f"coupledint-iq is a quadrature sinusoid source for SKY130. It drives the passive-mixer gates of an I/Q "
        f"synchronous demodulator from {fmt(low[0])} to {fmt(low[1])} MHz (low range) and from {fmt(high[0])} to "
        f"{fmt(high[1])} MHz (high range). The oscillator is a loop of two identical integrators, each a Nauta "
        "transconductor loaded by a MIM capacitor bank. Two such integrators in a loop with one inversion can only "
        "oscillate a quarter period apart, so quadrature comes from matching and is never trimmed.",
        "",
        "The frequency is set by vctrl. A two-stage regulator drives the transconductors' own supply vgm to twice "
        "vctrl. The pin hi switches a part of each bank in or out, and four PMOS source followers buffer the four "
        "integrator nodes onto the mixer gates. The source has no sequential logic, and en, hi and pd are static "
        "levels. The phase shifter's control logic is described in the section Phase shifter.",
        "",
        "## Pins",
        "",
        *pin_table,
        "",
        "## Operating conditions",
        "",
        markdown_table(["Condition", "Range"], condition_rows),
        "",
        "## Use of en, hi and pd",
        "",
        "- pd high powers the whole source down, and pd low with en low wakes it with the core clamped (see "
        "Power-down).",
        "- en high runs the oscillator. en low holds ip at vss through the clamp, so every start begins from the "
        "same state.",
        "- hi high selects the high range, hi low the low range.",
        "- The range is changed with en low, and en is asserted after hi has changed.",
        "",
        "## Characteristics",
        "",
        "Min and max are taken over the five corners, or over the mismatch samples where the row has them. The "
        "typical column holds the tt values. The worst point is the one closest to the limit or furthest past it. "
        "A row without a value is printed as not measured, and a row past its limit as unmet. Stretch rows gate "
        "nothing. The source says which netlist each block was, as found in the cells file of each run folder.",
        "",
        markdown_table(TABLE_COLUMNS,
                       tables["specification"]),
        "",
        "The rows below are the project's own guards on its measurements.",
        "",
        markdown_table(TABLE_COLUMNS,
                       tables["project"]),
        "",
    ]
    text += tuning_section(sweeps, sweep_rows, bands)
    text += startup_section(runs)
    text += mismatch_section(mismatch, mismatch_rows, mismatch_worst)
    text += loop_section(runs)
    text += noise_section(runs, noise)
    text += power_down_section(runs, power_down)
    text += OUTSIDE_SECTION
    text += layout_section(infos, layout, drawn_rows, macro)
    text += vps_section(runs["vps"], infos["vps"], phase)
    return "\n".join(text)


def layout_section(infos, layout, drawn_rows, macro):
    def area(name, cell):
        value = infos[name]["report"].get("figures", {}).get(f"{cell}.area_um2")
        return f"{fmt(value)} um2" if value is not None else "not in the run's report"

    picture, (width, height) = macro
    return [
        "## Layout",
        "",
        f"![Drawn macro]({picture})",
        "",
        f"Every block is drawn, and the macro `qosc` is {fmt(width)} um by {fmt(height)} um ({area('macro', 'qosc')}, "
        "`qosc.area_um2` of the macro run). The regulator stands right of the core, the buffers sit under it and the "
        "bias block under the regulator. Every figure of the characteristics above comes from the extracted blocks, "
        "and the straps between blocks enter the source's runs as the capacitances extracted from the macro "
        "(`make strap-loads`). Each drawn block has its own configuration with one row on the block alone, and the "
        "macro's configuration runs quadrature at 300 MHz on the whole extracted macro at tt.",
        "",
        markdown_table(TABLE_COLUMNS, drawn_rows),
        "",
        f"![Drawn core]({layout})",
        "",
        f"The core `tio_core` ({area('tio_core', 'tio_core')}) also has a configuration of its own, which runs it "
        "alone at every corner. Both pictures are made from the GDS by `doc/layout_png.py` (`make layout-png`).",
        "",
    ]


def mismatch_text(mismatch):
    points = []
    for spec in mismatch:
        at = spec.get("at", {})
        where = list(spec.get("corners", ["tt"]))
        if "freq_mhz" in at:
            where.append(f"{fmt(at['freq_mhz'])} MHz")
        if "drive_mv" in at:
            where.append(f"{drive_text(at['drive_mv'])} driven")
        codes = " through the octant codes" if at.get("octants") else ""
        points.append(f"{spec['samples']} fixed-seed samples{codes} at {spoken(where)}")
    points = list(dict.fromkeys(points))
    return f"The mismatch rows take {' and '.join(points)}. " if points else ""


def vps_section(run, info, phase):
    commit = "an unrecorded commit" if info["commit"].startswith("commit") else f"commit {info['commit']}"
    made = f"`signoff run signoff/vps.toml` on {commit} in `{shown(run)}`"
    codes, units, step = phase["codes"], phase["units"], 360 / phase["codes"]
    load = phase["limits"]["vps_input_load"]
    sdc, libraries, flow = phase["constraints"], phase["libraries"], phase["flow"]
    freqs = spoken(fmt(freq) for freq in phase["freqs"])
    drives = spoken(drive_text(drive) for drive in phase["drives"])

    def span(rows, name):
        return f"{fmt(min(row[name] for row in rows))} to {fmt(max(row[name] for row in rows))}"

    code_rows, counts = [], {}
    for record in phase["tt"]:
        model, transistors = record["model"], record["transistors"]
        counts.setdefault(len(transistors), []).append(record["freq"])
        code_rows.append([
            fmt(record["freq"]), drive_text(record["drive"]), len(transistors),
            fmt(max(abs(row["err_deg"]) for row in transistors)),
            fmt(max(abs(row["mixer_err_deg"]) for row in transistors)),
            fmt(max(abs(row["model_err_deg"]) for row in model)),
            span(transistors, "amp_mv"), span(model, "model_amp_mv"), f"`{shown(record['folder'])}`"])
    runs = spoken(f"{count} codes at {spoken(fmt(freq) for freq in dict.fromkeys(freq_list))} MHz"
                  for count, freq_list in sorted(counts.items(), reverse=True))
    plot_drives = spoken(drive_text(record["drive"]) for record in phase["plot"])

    constraint_file, flow_log = f"`{shown(phase['sdc'])}`", f"`{shown(Path(run) / 'spec/flow/tt/command.log')}`"
    timing_rows = [
        ["Clock period of clk", f"{fmt(sdc['period'])} ({fmt(1000 / sdc['period'])} MHz)", "ns", constraint_file],
        ["Input delay, every input but clk", fmt(sdc["input"]), "ns", constraint_file],
        ["Output delay, every output", fmt(sdc["output"]), "ns", constraint_file],
        ["Derate, late and early", f"{fmt(sdc['late'])} and {fmt(sdc['early'])}", "", constraint_file],
        ["Liberty corners", f"{libraries['SLOW']} and {libraries['FAST']}", "", f"`{shown(phase['config_mk'])}`"],
    ]
    timing_rows += [[f"{label} (`{name}`)", fmt(flow[name]), unit, flow_log] for name, label, unit in FLOW_FIGURES]

    cosim, cosim_corners = phase["cosim"], list(phase["cosim"])
    cosim_tables = []
    for corner in cosim_corners:
        figures = cosim[corner]
        rows = [[code, fmt(code * step), fmt(figures[f"code{code}_phase_deg"]), fmt(figures[f"code{code}_err_deg"]),
                 fmt(figures[f"code{code}_mixer_deg"]), fmt(figures[f"code{code}_mixer_err_deg"]),
                 fmt(figures[f"code{code}_amp_mv"])] for code in phase["cosim_codes"]]
        cosim_tables += [
            f"At {corner} (`{shown(Path(run) / 'spec/cosim' / corner / 'post.log')}`):",
            "",
            markdown_table(["Code", "Set phase (deg)", "Lag of ps behind I (deg)", "Error after the mean (deg)",
                            "Lag through the mixer (deg)", "Mixer error after the mean (deg)", "Amplitude (mV)"], rows),
            "",
        ]
    power_down = phase["power_down"]

    return [
        "## Phase shifter",
        "",
        "The vector-projection phase shifter `vps` turns the source's quadrature outputs into one output at any "
        f"of {codes} phases. Its output ps_p, ps_n is the weighted sum cos(theta) I + sin(theta) Q, with theta = "
        f"code * {fmt(step)} deg, limited to a fixed swing, and its control logic `phase_ctrl` turns the code into "
        "the weights. The phase shifter is not drawn yet, so it is judged on its schematic (`cells/vps.spice`, "
        "with estimated wire loads) in `signoff/vps.toml`, a configuration of kind models.",
        "",
        f"Each axis has {units} units. A unit is one tail current, steered to one of three differential pairs on "
        "the shared resistive load of the sum: the direct pair, the crossed pair with its drains swapped, or the "
        "null pair, whose gates sit at the common gate bias. The number of selected units of an axis sets its "
        "weight, and its sign (i_neg or q_neg) moves the selected units from the direct to the crossed pair. A "
        "unit that is not selected passes its current through the null pair, so the load carries the same current "
        "at every code and the sum's common mode does not move with the code.",
        "",
        "The inputs are AC-coupled. Each lo pin drives its gate line through a small MIM capacitor against a "
        "larger one to vss, which attenuates the input about ten times, so the pairs stay linear up to the "
        "source's greatest amplitude, and a resistor to two thirds of vdd sets the gate bias. The high-pass "
        "corner leads I and Q alike, so it shifts every code by the same angle and leaves the phase steps as they "
        "are. A limiter of five differential stages after the sum restores the amplitude, so the mixer on ps gets "
        "the same large, square-edged LO at every code, and its switches' conductance follows the sum's crossings. "
        "Every stage is AC-coupled, so no stage's offset takes the gain of the chain. The coupling from the sum "
        "has a corner near 140 MHz, so that the step in the sum's DC at a code change is gone before the code "
        "settles, and the couplings between stages have time constants near 0.66 us, so that the limited wave "
        "keeps its shape when a code step changes its area. "
        f"The row `vps_input_load` holds each input's load to the {fmt(load['max'])} fF that the source's benches "
        "carry on every lo pin (see Operating conditions).",
        "",
        f"`phase_ctrl` (`rtl/phase_ctrl.sv`) takes the weights within a quadrant from a table of {codes // 4} "
        "integer pairs, each the pair of amplitude 29.7 to 32.5 units nearest in phase to its step (0.185 deg at "
        "most), and the quadrant swaps and signs them. Every select and sign is held in one output register, "
        "loaded at the rising edge of clk while load is high, so a code step never passes through another phase. "
        "rst_n low clears the register asynchronously to code 0, with every I unit selected, no Q unit and both "
        "signs positive. The select and sign inverters inside `vps` run from vdd_d, the logic's supply.",
        "",
        "### Pins and ports",
        "",
        "The pins of `vps`, as in `cells/vps.spice`:",
        "",
        markdown_table(["Pin", "Direction", "Function"], phase["pins"]),
        "",
        "The ports of `phase_ctrl`, as in `rtl/phase_ctrl.sv`. Bit k of i_sel drives iselk, and bit k of q_sel "
        "drives qselk.",
        "",
        markdown_table(["Port", "Direction", "Width", "Function"], phase["ports"]),
        "",
        "### Characteristics",
        "",
        f"Min and max are taken over every corner at {freqs} MHz, each driven by an exact sinusoidal quadrature "
        f"pair at {drives} (the source's least and greatest amplitude), from {made}. "
        "The source's outputs carry a third harmonic, which turns against the fundamental in the sum, so the "
        "crossings of ps move with a period of 16 codes. Fed by the source, the phase shifter fails the 2 deg "
        "rows at some codes at tt and ss_cold. " + mismatch_text(phase["mismatch"]) +
        "Rows held at tt alone are judged once, or at the typical corner, each for the reason given in "
        "`signoff/vps.toml`. The phase shifter drives the gates of a passive mixer, whose phase is that of its "
        "switches' conductance rather than the fundamental of ps, so the bench gives both. The fundamental is the "
        "lag of ps behind I, and the mixer's phase is the lag that two passive mixers on ps apply to RF tones in "
        "phase with I and 90 deg behind it. Each is taken after its mean offset over the codes is removed. In the "
        "source column, schematic is the transistor circuit of `cells/vps.spice`, and model is `model/vps.va`, "
        "fitted at each corner, frequency and drive from the four axis codes of that run's transistors and run "
        "over every code. The model holds at the drive of its fit only (R20 in `doc/design_review.rst`), and its "
        "amplitude carries the ripple of the sum, which the limiter flattens in the circuit. Icarus names the "
        "logic's benches in `tb/`, and stock flow the OpenROAD flow of `flow/run_flow.sh`. The whole-circuit rows "
        "take the source's blocks as its own run does, with the phase shifter's schematic and the logic in Icarus "
        "through d_cosim.",
        "",
        markdown_table(TABLE_COLUMNS, phase["rows"]),
        "",
        "### Phase and amplitude over the codes",
        "",
        "Phase error after the mean offset and differential peak amplitude at ps against code at tt, from "
        "`codes.txt` and `transistor_codes.txt` in the folders below, which the vps bench wrote in "
        f"{made}. The transistors run {runs}. The plot is at {fmt(VPS_PLOT_FREQ)} MHz with {plot_drives} driven. "
        f"Its lines are the model at all {codes} codes, the circles the fundamental of the transistors and the "
        "crosses the phase through the mixer at the transistors' codes, each with its own mean offset removed.",
        "",
        "![Phase error and amplitude over the codes](plots/vps_codes.png)",
        "",
        markdown_table(["Frequency (MHz)", "Drive", "Transistor codes", "Peak phase error, fundamental (deg)",
                        "Peak phase error, mixer (deg)", "Peak model phase error (deg)", "Transistor amplitude (mV)",
                        "Model amplitude (mV)", "Folder"], code_rows),
        "",
        "### Logic timing",
        "",
        "The stock OpenROAD flow places and routes `phase_ctrl` on sky130hd and times it at both Liberty corners "
        f"in one run, from {made}.",
        "",
        markdown_table(["Figure", "Value", "Unit", "From"], timing_rows),
        "",
        "### Whole circuit",
        "",
        "The source in its high range at each corner's start point, the phase shifter on its four lo pins and "
        "`phase_ctrl` in Icarus through d_cosim (`benches/vps_cosim.spice`). Each select and sign reaches the "
        "phase shifter through the kit's buffer that the stock flow puts on the logic's output ports, and passive "
        f"mixers sit on ps and on lo_i. The logic loads codes {spoken(phase['cosim_codes'])} in one transient at "
        f"each of {spoken(cosim_corners)}, and `qosc/vps_measure.py` measures at the end of each code's window the "
        "lag of ps behind I, the lag of ps behind lo_i as the mixers apply it and the differential peak amplitude "
        "of ps. Codes 5, 22, 39 and 56 lie within a quarter of that 16-code period. At other codes the error "
        "fails 2 deg at tt and ss_cold. "
        f"The figures are from the `post.log` of each corner's cosim folder in {made}.",
        "",
        markdown_table(["Figure", "Unit", *cosim_corners], figure_rows(cosim, COSIM_FIGURES)),
        "",
        *cosim_tables,
        "### Power-down",
        "",
        "pd high turns the phase shifter off. A pfet gated by pd opens the iref_ps pin and the tails' gate line "
        "is held at vss, the gate-bias divider and the load resistors are cut at their top with the gate bias "
        "held at vss, and identical nfets pull ps_p and ps_n to vss, so the mixer switches on ps are held off. The "
        "selects and signs may hold any code on vdd_d meanwhile. The figures below are from the pdown runs of "
        f"{made} (`qosc/vps_pdown.py`). Each drives the inputs at 300 MHz with the selects and signs holding the "
        "code that sets the most of them high, and raises pd and releases it. The current is that of vdd, vdd_d "
        "and iref_ps together, settled with pd high, with iref_ps fed from a PMOS mirror on vdd. The wake compares "
        "the phase through the mixer and the fundamental of ps over the cycles ending 5 us after pd falls with the "
        "same code settled before pd rose.",
        "",
        markdown_table(["Figure", "Unit", *power_down], figure_rows(power_down, VPS_POWER_DOWN_FIGURES)),
        "",
    ]


def bench_corners(config, bench, corners):
    found = {corner for spec in config["rows"] if spec["bench"] == bench for corner in spec.get("corners", corners)}
    if not found:
        raise DatasheetError(f"signoff/vps.toml: no row of the {bench} bench")
    return [corner for corner in corners if corner in found]


def read_phase_shifter(run, info, config):
    pins, units = vps_pins(ROOT / "cells/vps.spice")
    ports, widths = logic_ports(ROOT / "rtl/phase_ctrl.sv")
    if widths["i_sel"]["width"] != units or widths["q_sel"]["width"] != units:
        raise DatasheetError(f"rtl/phase_ctrl.sv: i_sel and q_sel are {widths['i_sel']['width']} and "
                             f"{widths['q_sel']['width']} bits wide, and vps has {units} units an axis")
    codes = 2 ** widths["code"]["width"]
    ports = [[*row[:3], row[3].format(step=fmt(360 / codes))] for row in ports]
    freqs, drives, mismatch = vps_grid(config)

    lines, values = spec_table("vps", config, run, info, source=vps_source)
    corners = [corner["name"] for corner in config["corners"]]
    for spec in config["rows"]:
        check_points(spec, [value for value in values if value["row"] == spec["name"]], corners)
    limits = {spec["name"]: spec for spec in config["rows"]}
    if "max" not in limits.get("vps_input_load", {}):
        raise DatasheetError("signoff/vps.toml: no row vps_input_load with a max")

    folders = vps_folders(run, config, values)
    tt = [read_codes(folders, "tt", freq, drive, codes) for freq in freqs for drive in drives]
    sdc, config_mk = ROOT / "flow/phase_ctrl/constraint.sdc", ROOT / "flow/phase_ctrl/config.mk"
    flow, constraints, libraries = read_flow(run, sdc, config_mk)
    cosim_codes, cosim = read_cosim(run, ROOT / "benches/vps_cosim.spice", bench_corners(config, "cosim", corners))
    power_down = read_vps_power_down(run, bench_corners(config, "pdown", corners))
    return {"pins": pins, "units": units, "ports": ports, "codes": codes, "limits": limits,
            "rows": lines["specification"] + lines["project"], "freqs": freqs, "drives": drives,
            "mismatch": mismatch, "tt": tt, "plot": [record for record in tt if record["freq"] == VPS_PLOT_FREQ],
            "flow": flow, "constraints": constraints, "libraries": libraries, "sdc": sdc, "config_mk": config_mk,
            "cosim_codes": cosim_codes, "cosim": cosim, "power_down": power_down}


def tuning_section(record, summaries, bands):
    rows = []
    for summary in summaries:
        band = bands[summary["range"]]
        if summary["freq"] is None:
            covered, frequency = "no", "no value"
        else:
            covered = "yes" if summary["freq"][0] <= band[0] and summary["freq"][1] >= band[1] else "no"
            frequency = f"{fmt(summary['freq'][0])} to {fmt(summary['freq'][1])}"
        gain = f"{fmt(summary['kvco'][0])} to {fmt(summary['kvco'][1])}" if summary["kvco"] else "no value"
        failed = []
        if summary["no_freq"]:
            failed.append(f"{summary['no_freq']} points without frequency")
        if summary["no_kvco"]:
            failed.append(f"{summary['no_kvco']} without tuning gain")
        if summary["sources"] != ["model"]:
            failed.append(f"source {', '.join(summary['sources'])}")
        rows.append([summary["range"], summary["corner"], len(summary["points"]),
                     f"{fmt(summary['vctrl'][0])} to {fmt(summary['vctrl'][1])}", frequency, gain,
                     f"{covered} ({fmt(band[0])} to {fmt(band[1])} MHz)", ", ".join(failed) or "none"])
    misses = [f"{row[1]} {row[0]}" for row in rows if row[6].startswith("no")]
    verdict = ("Every corner of the sweep covers its range."
               if not misses else f"The sweep does not cover its range at {', '.join(misses)}.")
    return [
        "## Tuning",
        "",
        f"The tuning curves come from the model, swept by `{record['command']}`. The circles are the "
        "transistor points of the tune bench in the qosc run, at both ends of the control range.",
        "",
        "![Tuning curves](plots/tuning.png)",
        "",
        verdict,
        "",
        markdown_table(["Range", "Corner", "Points", "vctrl (V)", "Frequency (MHz)", "Tuning gain (MHz/V)",
                        "Covers the range", "Failed points"], rows),
        "",
    ]


def startup_section(runs):
    return [
        "## Start-up",
        "",
        "I and Q at the mixer gates in the high range at 300 MHz, at tt, from the transistor run of the model bench "
        f"(`{shown(runs['qosc'])}/spec/model/tt_hi_1/transistor_wave.txt`). en is released at the dashed step.",
        "",
        "![Start-up from enable](plots/startup.png)",
        "",
    ]


def mismatch_section(record, summaries, worst):
    rows = []
    for summary in summaries:
        notes = []
        if summary["gaps"]:
            notes.append(f"no value for sample {', '.join(str(sample) for sample in summary['gaps'])}")
        rows.append([summary["row"], summary["range"], fmt(summary["freq"]), summary["count"],
                     f"{fmt(summary['worst'])} (sample {summary['worst_sample']})", fmt(summary["mean"]),
                     fmt(summary["sigma"]), summary["unit"], summary["limit"], summary["missed"],
                     ", ".join(summary["sources"]), ", ".join(notes) or "none"])
    misses = [f"{summary['missed']} of {summary['count']} samples of {summary['row']} at {fmt(summary['freq'])} MHz"
              for summary in summaries if summary["missed"]]
    sentence = ("Every sample meets its limit." if not misses
                else f"The limit is missed by {', '.join(misses)}.")
    freqs = sorted({summary["freq"] for summary in summaries})
    worst_text = " and the worst ".join(
        f"{item['row'].replace('_', ' ')} is {fmt(item['worst'])} {item['unit']} at {fmt(item['freq'])} MHz "
        f"(sample {item['sample']})" for item in worst)
    return [
        "## Quadrature over mismatch",
        "",
        f"The record holds fixed-seed mismatch samples of the quad bench at tt at "
        f"{spoken(fmt(freq) for freq in freqs)} MHz, the same seeds at every frequency, made by `{record['command']}` on commit {record['commit']}. "
        f"Over both bands the worst {worst_text}. The standard deviation is that of the samples (n - 1). " + sentence,
        "",
        markdown_table(["Row", "Range", "MHz", "Samples", "Worst", "Mean", "Std dev", "Unit", "Limit", "Missed",
                        "Source", "Gaps"], rows),
        "",
        "![Phase error over mismatch](plots/phase_error.png)",
        "",
    ]


def loop_section(runs):
    return [
        "## Regulator loop",
        "",
        "Loop gain and phase of the regulator, with the oscillator core and its decoupling as load, from the "
        f"ldo_loop runs of `{shown(runs['qosc'])}`. Solid lines are with en high, dashed with en low. The margins "
        "are the regulator rows of the table above.",
        "",
        "![Regulator loop gain and phase](plots/regulator_loop.png)",
        "",
    ]


def figure_rows(figures, names):
    corners = list(figures)
    rows = []
    for name, label, unit in names:
        cells = [fmt(figures[corner][name]) if name in figures[corner] else "not measured" for corner in corners]
        rows.append([f"{label} (`{name}`)", unit, *cells])
    return rows


def noise_section(runs, noise):
    corners = list(noise)
    rows = figure_rows(noise, NOISE_FIGURES)
    dac = [noise[corner]["vctrl_equivalent_nv"] for corner in corners if "vctrl_equivalent_nv" in noise[corner]]
    dac_text = (f"A DAC on vctrl adds no more than the source's own vgm noise while its noise at 1 MHz stays under "
                f"{fmt(min(dac))} nV/sqrt(Hz), the least over the corners of `vctrl_equivalent_nv`."
                if len(dac) == len(corners) else "The vctrl noise equal to the source's own is not measured at every "
                "corner.")
    return [
        "## Noise and supply",
        "",
        "Phase noise at 1 MHz from 300 MHz is a linear-oscillator estimate from .noise, at each corner's 300 MHz "
        "point, from the pnoise runs of "
        f"`{shown(runs['qosc'])}`. The core term takes the noise currents of the four integrator outputs with the "
        "outputs held, and the tuning term is K_vgm^2 S_vgm / (2 f_m^2), with K_vgm from two runs 5 mV of vctrl "
        "apart and S_vgm from .noise at vgm, the source's own noise and that of a 2 kOhm DAC on vctrl. Flicker "
        "noise of the core, upconverted by the running oscillator, is in neither term. Supply pushing is the "
        "frequency change for a 30 mV step of vdd toward 1.8 V, and the part through vgm is the tuning gain times "
        "the change of vgm. Supply rejection is that of vgm at 1 MHz with the core held as load.",
        "",
        dac_text,
        "",
        markdown_table(["Figure", "Unit", *corners], rows),
        "",
    ]


# Figures of runs made outside CI, with the runs that gave them
OUTSIDE_SECTION = [
    "## Below the control range and at the skewed corners",
    "",
    "- Below the control range vgm follows vctrl down to 0 V and settles at every locked corner with pd and en "
    "low, so a DAC at reset may hold vctrl at 0 V. At vctrl 0 V vgm sits at 0.14 (ss_cold) to 5.2 mV (ff_hot), "
    "and from 0.05 V up within 3.1 mV of twice vctrl (`make below-range` on 488545c, every block extracted). pd, "
    "not vctrl, turns the source off.",
    "- At the kit's skewed corners sf and fs (1.62 V, 85 C with the passives low and -40 C with them high) the "
    "control range guaranteed to give at least 150 mV in both ranges is 0.3 to 0.675 V. At fs, 85 C the core "
    "stops at vctrl 0.25 V, and at fs, -40 C it runs there with 129 mV. From 0.3 V the least amplitude is "
    "156.0 mV (fs, 85 C), and both bands lie inside 0.3 to 0.675 V with wide margin (`make crossings "
    "CROSSINGS_JOBS=8` and `signoff sim review/crossings.toml tune --corner sf_hot,sf_cold,fs_hot,fs_cold "
    "--at hi=0,1 --at vctrl=0.3` on 488545c, every block extracted, R11 in `doc/design_review.rst`).",
    "",
]


def power_down_section(runs, power_down):
    return [
        "## Power-down",
        "",
        "pd high turns the whole source off. The iref pin is opened and the bias lines are cut, the regulator's "
        "pass gate goes to vdd and vgm to vss, the clamp holds ip at vss, and the four outputs are pulled to vss, "
        "so the mixer switches are held off. The figures below are from the pdown runs of "
        f"`{shown(runs['qosc'])}`. Each starts the source at its 300 MHz point, raises pd for 1 us with en falling "
        "inside it, releases pd with en low and raises en 2 us later. The bench feeds iref from a PMOS mirror on "
        "vdd, so the pin's current in power-down is counted with that of vdd. With en low and pd low the clamp "
        "fights the core's inverters, and the source draws more than it does running at the same vctrl.",
        "",
        "The sequence is:",
        "",
        "- Power up with en low. pd may be high or low.",
        "- Release pd with en low, and wait the wake time for vgm.",
        "- Raise en. The start is then the same as the first start after power-up.",
        "- pd released with en already high is a misuse. The source still starts, as recorded under R8 in "
        "`doc/design_review.rst`.",
        "",
        markdown_table(["Figure", "Unit", *power_down], figure_rows(power_down, POWER_DOWN_FIGURES)),
        "",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet")
    parser.add_argument("--run", default="build/signoff/qosc")
    parser.add_argument("--core-run", default="build/signoff/tio_core")
    parser.add_argument("--drawn-runs", default="build/signoff", help="folder of the drawn blocks' and macro's runs")
    parser.add_argument("--macro-gds", default="build/gds/qosc.gds")
    parser.add_argument("--vps-run", default="build/signoff/vps")
    parser.add_argument("--mismatch", default="doc/records/mismatch.csv")
    parser.add_argument("--sweeps", default="doc/records/sweeps.csv")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        path = build(args)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
