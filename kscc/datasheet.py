"""The datasheet: doc/datasheet.md and its plots doc/ds_*.png, generated from a whole `make check` run.

    python3 -m kscc.datasheet [--root DIR] [--commit REV] [--sim FOLDER ...] [--sim-commit REV] [--out DIR]

  --root        the tree where `make check` ran (default: this one); its run folders
                build/signoff/kumselfcapcal and build/signoff/drv_out (report.json, spec/values.csv and each
                bench run's folder under spec/BENCH/POINT) are the datasheet's figures
  --commit      the commit that run was made on (default: HEAD of --root). Every tracked input that
                report.json lists (with its sha256) must be that commit's file, or the generator stops
  --sim         a `signoff sim` folder (build/signoff/CONFIG.sim.BENCH) that supplies a plot's data file
                where the check's own runs wrote none (decks of an older commit); each of its runs' deck
                must be the deck of --sim-commit, or the generator stops
  --out         where datasheet.md and ds_*.png are written (default: doc)

What is read: the configurations signoff/kumselfcapcal.toml and signoff/drv_out.toml with their limits
files, spice/channel.spice (the channel's pins), rtl/kscc_cal.sv (the logic's pins) and
doc/model_records.md (the model's long records), all as committed at --commit; the report.json and
spec/values.csv of each configuration (signoff writes both into the configuration's own run folder, so
the two configurations of one `make check` never overwrite each other's); and the benches' files:
calib.dat (calib at tt, heavy = 1; the model's cal_a at tt), thd.dat, ladder.dat, noise.dat, and the
figures each run printed (run.log of a deck, post.log of its post script, command.log of the model bench).

Nothing is judged here: each row's worst value, where it occurred and whether it is met are signoff's, as
report.json holds them; values.csv gives every value of the row, by corner. The netlist each value was
simulated on is read from its run folder (the cells file that signoff wrote for the run). A missing file,
report section or run folder, a line that does not parse, or a figure that report.json and values.csv
do not agree on stops the generator with a message and exit status 1: nothing is written then.
"""
import argparse
import csv
import hashlib
import io
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

from .modelfit import put_number

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("kumselfcapcal", "drv_out")
GENERATOR = "python3 -m kscc.datasheet"
PNG_BYTES = 60_000  # each plot stays well under 100 kB


class DatasheetError(ValueError):
    """An input that is missing, garbled or inconsistent: the datasheet is not written."""


# ---------------------------------------------------------------- files of a commit

def git(*args, cwd=ROOT):
    run = subprocess.run(["git", *args], cwd=cwd, capture_output=True)
    if run.returncode != 0:
        raise DatasheetError(f"git {' '.join(args)} (in {cwd}): {run.stderr.decode(errors='replace').strip()}")
    return run.stdout


class Commit:
    """The files of one commit of this repository, read with git (never from a work tree)."""

    def __init__(self, rev):
        self.full = git("rev-parse", "--verify", f"{rev}^{{commit}}").decode().strip()
        self.short = git("rev-parse", "--short=7", self.full).decode().strip()

    def has(self, path):
        return subprocess.run(["git", "cat-file", "-e", f"{self.full}:{path}"], cwd=ROOT,
                              capture_output=True).returncode == 0

    def read_bytes(self, path):
        if not self.has(path):
            raise DatasheetError(f"{path} is not in commit {self.short}")
        return git("show", f"{self.full}:{path}")

    def read(self, path):
        return self.read_bytes(path).decode()


class Folder:
    """The same interface on a plain folder (the test cases)."""

    def __init__(self, path, short="case"):
        self.path, self.short = Path(path), short

    def read(self, path):
        f = self.path / path
        if not f.is_file():
            raise DatasheetError(f"{f}: missing")
        return f.read_text()


# ---------------------------------------------------------------- configurations

def load_config(files, name):
    """The configuration signoff/NAME.toml with its included limits file: kind, corners and rows (the
    rows in file order, the included file's first), as read from files (a Commit or a Folder)."""
    path = f"signoff/{name}.toml"
    try:
        top = tomllib.loads(files.read(path))
    except tomllib.TOMLDecodeError as e:
        raise DatasheetError(f"{path}: {e}") from None
    parts = []
    if "include" in top:
        try:
            parts.append(tomllib.loads(files.read(top["include"])))
        except tomllib.TOMLDecodeError as e:
            raise DatasheetError(f"{top['include']}: {e}") from None
    parts.append(top)
    cfg = {"name": name, "kind": None, "corners": [], "rows": [], "benches": {}}
    for part in parts:
        cfg["kind"] = part.get("kind", cfg["kind"])
        cfg["corners"] += part.get("corner", [])
        cfg["rows"] += part.get("spec", [])
        for b in part.get("bench", []):
            cfg["benches"][b["name"]] = b
    if not cfg["corners"] or not cfg["rows"]:
        raise DatasheetError(f"{path}: no [[corner]] or no [[spec]] rows")
    for row in cfg["rows"]:
        if not re.fullmatch(r"\w+\.\w+", row.get("figure", "")):
            raise DatasheetError(f"{path}: row {row.get('name')!r} has no figure BENCH.NAME")
    return cfg


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    words = [f"at least {row['min']:g}{unit}" if "min" in row else "",
             f"at most {row['max']:g}{unit}" if "max" in row else ""]
    return ", ".join(w for w in words if w)


# ---------------------------------------------------------------- signoff's outputs

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """spec/values.csv as signoff writes it: a header, then one line a value (row, where, value, unit,
    netlist). Returns {row: [(where, value text, value)]}; any line that is not of that form raises."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (signoff run writes it)")
    lines = list(csv.reader(io.StringIO(path.read_text())))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    out = {}
    for n, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise DatasheetError(f"{path}:{n}: unparsed line {','.join(line)!r}")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{path}:{n}: unparsed value {line[2]!r}") from None
        if not np.isfinite(value):
            raise DatasheetError(f"{path}:{n}: value {line[2]!r} is not finite")
        out.setdefault(line[0], []).append((line[1], line[2], value))
    return out


def read_report(path, name):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (signoff run writes it at the end of a run)")
    try:
        rep = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise DatasheetError(f"{path}: {e}") from None
    for key in ("name", "verdict", "checks", "not_run", "inputs"):
        if key not in rep:
            raise DatasheetError(f"{path}: no {key!r}")
    if rep["name"] != name:
        raise DatasheetError(f"{path}: the run of {rep['name']!r}, not {name!r}")
    if rep["not_run"] or rep.get("early"):
        raise DatasheetError(f"{path}: not a whole run (checks not run: {', '.join(rep['not_run']) or 'early'})")
    if "spec" not in rep["checks"]:
        raise DatasheetError(f"{path}: no spec check")
    return rep


# "1.77093 % (at most 15) at ff_hot; 3 values from 1.256 to 1.7709" (a row's text in report.json)
RESULT = re.compile(r"(?P<value>\S+)(?: (?P<unit>[^(]+?))? \((?P<limits>[^)]*)\) at (?P<where>.+?)"
                    r"(?:; (?P<n>\d+) values from (?P<lo>\S+) to (?P<hi>\S+?)(?:, (?P<out>\d+) outside)?)?")


def parse_result(text, where_from):
    m = RESULT.fullmatch(text)
    if not m:
        raise DatasheetError(f"{where_from}: unparsed result {text!r}")
    try:
        value = float(m["value"])
    except ValueError:
        raise DatasheetError(f"{where_from}: unparsed value in {text!r}") from None
    return {"value": value, "text": m["value"], "where": m["where"], "limits": m["limits"],
            "n": int(m["n"]) if m["n"] else 1, "outside": int(m["out"] or 0)}


def judged(rep, row, path):
    """signoff's judgement of a row, from report.json: status (met, not met, open), the text it printed,
    the pending reason, and the parsed worst value (None when nothing was measured)."""
    spec = rep["checks"]["spec"]
    if row.get("stretch"):
        head = f"stretch row {row['name']}, "
        notes = [n for n in spec.get("notes", []) if n.startswith(head)]
        if len(notes) != 1:
            raise DatasheetError(f"{path}: {len(notes)} notes on the stretch row {row['name']}")
        status, _, text = notes[0][len(head):].partition(": ")
        if status.startswith("met"):
            word = "met (stretch, gates nothing)"
        elif status.startswith("missed"):
            word = "not met (stretch, gates nothing)"
        else:
            raise DatasheetError(f"{path}: unparsed status {status!r} of the stretch row {row['name']}")
        return {"met": word, "text": text, "pending": "", "worst": parse_result(text, path)}
    items = [i for i in spec["items"] if i["name"] == row["name"]]
    if len(items) != 1:
        raise DatasheetError(f"{path}: {len(items)} items named {row['name']} in the spec check")
    item = items[0]
    pending = item.get("pending", "")
    if item["status"] == "pass":
        word = "met"
    elif item["status"] in ("fail", "error"):
        word = "open (signoff/pending)" if pending else "not met"
    else:
        raise DatasheetError(f"{path}: unknown status {item['status']!r} of row {row['name']}")
    worst = None
    if RESULT.fullmatch(item["text"]):
        worst = parse_result(item["text"], path)
    elif item["status"] == "pass":
        raise DatasheetError(f"{path}: unparsed result {item['text']!r} of the met row {row['name']}")
    return {"met": word, "text": item["text"], "pending": pending, "worst": worst}


# ---------------------------------------------------------------- run folders and their netlists

def point_folder(where):
    """A run's folder name under spec/BENCH/, from its place as values.csv writes it ('ff_hot heavy=2')."""
    return re.sub(r"[^\w.+-]", "_", where)


EXTRACTED = re.compile(r"^\* (\w+), extracted\b", re.M)


def netlist_of(folder, bench, figure, is_command):
    """What one run simulated, from the cells file that signoff wrote into its folder: 'schematic', or
    'CELL extracted, rest schematic'. The model bench (a command) runs the Verilog-A model and, for its
    agreement figure, the transistor channel beside it."""
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: missing run folder")
    cells = folder / "cells.spice"
    text = cells.read_text(errors="replace") if cells.is_file() else ""
    if not (text.startswith(f"* The cells of bench {bench}\n") or text.strip() == f"* The cells of bench {bench}"):
        raise DatasheetError(f"{cells}: missing, or not the cells file of bench {bench} (signoff writes it)")
    drawn = sorted(set(EXTRACTED.findall(text)))
    tr = (", ".join(f"{c} extracted" for c in drawn) + ", rest schematic") if drawn else "schematic"
    if not is_command:
        return tr
    if bench == "model":
        if figure == "agree_pct":
            return f"model against transistors ({tr})"
        return f"model (parameters from block simulations: {tr})"
    # the logic's command benches simulate no cell: the RTL in Icarus, or the RTL through the flow
    if bench == "logic" and not drawn:
        return "logic: rtl/kscc_cal.sv in Icarus (behavioural channel at tt)"
    if bench == "flow" and not drawn:
        return "logic: rtl/kscc_cal.sv routed by the stock OpenROAD flow (slow and fast Liberty)"
    raise DatasheetError(f"{folder}: command bench {bench}: no rule for its netlist")


def row_values(cfg, row, values, run_dir):
    """The row's values from values.csv, each with its corner and netlist."""
    bench, figure = row["figure"].split(".")
    corners = [c["name"] for c in cfg["corners"]]
    is_command = "command" in cfg["benches"].get(bench, {})
    out = []
    for where, text, value in values.get(row["name"], []):
        corner = where.split()[0]
        if corner not in corners:
            raise DatasheetError(f"{run_dir}/spec/values.csv: row {row['name']}: unknown corner in {where!r}")
        src = netlist_of(run_dir / "spec" / bench / point_folder(where), bench, figure, is_command)
        out.append({"where": where, "corner": corner, "text": text, "value": value, "netlist": src})
    return out


def check_worst(row, vals, j, path):
    """signoff's worst (report.json) must be one of the values of values.csv, at the same place."""
    w = j["worst"]
    if w is None:
        if vals:
            raise DatasheetError(f"{path}: row {row['name']} has values but no parsed result {j['text']!r}")
        return
    if not any(v["where"] == w["where"] and np.isclose(v["value"], w["value"], rtol=1e-6, atol=1e-12)
               for v in vals):
        raise DatasheetError(f"{path}: row {row['name']}: worst {w['text']} at {w['where']} is not in "
                             f"spec/values.csv")
    if w["n"] != len(vals):
        raise DatasheetError(f"{path}: row {row['name']}: {w['n']} values in report.json, {len(vals)} in "
                             f"spec/values.csv")


def check_inputs(rep, commit, path):
    """Every input that report.json lists and commit tracks must hash to that commit's file: the run was
    made on the commit the datasheet names. Returns the number of files compared."""
    same = 0
    for listed, digest in sorted(rep["inputs"].items()):
        name = os.path.normpath(listed)  # signoff lists a deck's includes as written ("benches/../spice/x")
        if name.startswith("..") or not commit.has(name):
            continue  # built files (GDS, extraction, compiled models) are not committed
        if hashlib.sha256(commit.read_bytes(name)).hexdigest() != digest:
            raise DatasheetError(f"{path}: input {name} of the run is not the file of commit {commit.short}")
        same += 1
    if not same:
        raise DatasheetError(f"{path}: no input of the run is a file of commit {commit.short}")
    return same


def check_sim_deck(run_folder, commit, deck):
    """A `signoff sim` run's deck (run.sp) must be the deck of commit: its lines after signoff's header and
    `.include cells.spice`, indentation aside and without the .param lines signoff adds before `.end`,
    against the committed deck's lines without title, comments and blank lines."""
    sp = run_folder / "run.sp"
    if not sp.is_file():
        raise DatasheetError(f"{sp}: missing")
    lines = [l.strip() for l in sp.read_text().splitlines()]
    if ".include cells.spice" not in lines:
        raise DatasheetError(f"{sp}: no `.include cells.spice` line")
    mine = [l.strip() for l in commit.read(deck).splitlines()[1:] if l.strip() and not l.startswith("*")]
    body = [l for l in lines[lines.index(".include cells.spice") + 1:] if l]
    body = [l for l in body if not l.startswith(".param ") or l in mine]
    if body != mine:
        raise DatasheetError(f"{sp}: not the deck {deck} of commit {commit.short}")


# ---------------------------------------------------------------- pins

def bus(word):
    """The pins of a name: LSA0..4 is LSA0 LSA1 LSA2 LSA3 LSA4, any other word itself."""
    m = re.fullmatch(r"([A-Z]+)(\d+)\.\.(\d+)", word)
    return [f"{m[1]}{k}" for k in range(int(m[2]), int(m[3]) + 1)] if m else [word]


def channel_pins(text):
    """The channel's ports from spice/channel.spice: the `.subckt channel` line (with its + lines) and the
    port comments above it ('*   NAMES   what'); every port must be described."""
    lines = text.splitlines()
    sub = next((i for i, l in enumerate(lines) if l.lower().startswith(".subckt channel ")), None)
    if sub is None:
        raise DatasheetError("spice/channel.spice: no .subckt channel line")
    ports = lines[sub].split()[2:]
    for l in lines[sub + 1:]:
        if not l.startswith("+"):
            break
        ports += l[1:].split()
    start = next((i for i, l in enumerate(lines[:sub]) if l.strip() == "* Ports"), None)
    if start is None:
        raise DatasheetError("spice/channel.spice: no '* Ports' comment above the .subckt line")
    described = []
    for l in lines[start + 1:sub]:
        m = re.match(r"\*\s{2,}(\S.*?)\s{2,}(\S.*)$", l)
        if not m:
            raise DatasheetError(f"spice/channel.spice: unparsed port comment {l!r}")
        described.append((m[1], m[2]))
    named = {p: names for names, what in described for word in names.split() for p in bus(word)}
    if missing := [p for p in ports if p not in named]:
        raise DatasheetError(f"spice/channel.spice: ports without a comment: {', '.join(missing)}")
    if extra := [p for p in named if p not in ports]:
        raise DatasheetError(f"spice/channel.spice: comment names no port: {', '.join(extra)}")
    return described, ports


# the logic's ports that carry no comment in rtl/kscc_cal.sv, in words of the architecture (Calibration)
LOGIC_WORDS = {
    "clk": "clock, 1.2 MHz from the bench",
    "rst_n": "reset, active low; the calibration starts when it is released",
    "s_b": "drive code of electrode B (extra units over 80)",
    "r_b": "series-resistor code of electrode B (20 ohm steps)",
    "done": "1 when the calibration has ended; the codes then hold",
}


# the channel pin that each logic port drives or reads (the level shifters of spice/channel.spice)
LOGIC_TO_CHANNEL = {
    "cmp": "LCMP", "s_a": "LSA0..4", "s_b": "LSB0..4", "r_a": "LRA0..3", "r_b": "LRB0..3",
    "pk_rst": "LPKRST", "pk_sel": "LPKSEL", "cmp_clk": "LCMPCLK", "servo_hold": "LHOLD",
}


def wiring(lpins, ports):
    """Each logic pin's channel pin; every 1.2 V port of the channel is wired to exactly one logic pin."""
    wired = []
    for p in lpins:
        p["channel"] = LOGIC_TO_CHANNEL.get(p["name"], "-")
        wired += bus(p["channel"]) if p["channel"] != "-" else []
    logic_ports = [q for q in ports if q.startswith("L")]
    if sorted(wired) != sorted(logic_ports):
        raise DatasheetError("the logic's pins and the channel's 1.2 V ports differ: logic wires "
                             f"{' '.join(sorted(wired))}, channel has {' '.join(sorted(logic_ports))}")
    return lpins


def logic_pins(text):
    """The ports of module kscc_cal: direction, width, name and the comment beside it."""
    m = re.search(r"module\s+kscc_cal\b.*?\)\s*\(\s*(.*?)\n\s*\);", text, re.S)
    if not m:
        raise DatasheetError("rtl/kscc_cal.sv: no port list of module kscc_cal")
    pins = []
    for l in m[1].splitlines():
        if not l.strip():
            continue
        p = re.fullmatch(r"\s*(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+),?\s*(?://\s*(.*))?", l)
        if not p:
            raise DatasheetError(f"rtl/kscc_cal.sv: unparsed port line {l.strip()!r}")
        what = p[4] or LOGIC_WORDS.get(p[3])
        if not what:
            raise DatasheetError(f"rtl/kscc_cal.sv: port {p[3]} has no comment and no description here")
        pins.append({"dir": p[1], "width": p[2] or "", "name": p[3], "what": what, "note": ""})
    return pins


# ---------------------------------------------------------------- the rows' table

CORNER_WORDS = {"tt": "typical", "ss": "slow", "ff": "fast"}


def collect(cfg, run_dir, values, rep):
    """Every row of the configuration with signoff's judgement, its values by corner and their netlists."""
    path = run_dir / "report.json"
    out = []
    for row in cfg["rows"]:
        vals = row_values(cfg, row, values, run_dir)
        j = judged(rep, row, path)
        check_worst(row, vals, j, path)
        out.append({"row": row, "values": vals, "judged": j})
    if unknown := set(values) - {r["name"] for r in cfg["rows"]}:
        raise DatasheetError(f"{run_dir}/spec/values.csv: rows not in the configuration: {', '.join(sorted(unknown))}")
    return out


def by_corner(cfg, vals, listed=6):
    """The row's values by place, in the configuration's corner order: each place and its value where
    there are at most `listed` places of one value each ('tt heavy=1 0.0475; tt heavy=2 0.0485'), else
    each corner's range and count ('tt 19.787..20.963 (2 values)'); '-' for a single value."""
    if len(vals) < 2:
        return "-"
    order = [c["name"] for c in cfg["corners"]]
    vals = sorted(vals, key=lambda v: (order.index(v["corner"]), v["where"]))
    num = lambda v: format(v["value"], ".6g")
    wheres = [v["where"] for v in vals]
    if len(set(wheres)) == len(wheres) <= listed:
        return "; ".join(f"{v['where']} {num(v)}" for v in vals)
    parts = []
    for c in order:
        here = [v for v in vals if v["corner"] == c]
        if not here:
            continue
        lo = min(here, key=lambda v: v["value"])
        hi = max(here, key=lambda v: v["value"])
        n = f" ({len(here)} values)" if len(here) > 1 else ""
        parts.append(f"{c} {num(lo)}{n}" if lo["value"] == hi["value"] else f"{c} {num(lo)}..{num(hi)}{n}")
    return "; ".join(parts)


def corners_text(cfg, r):
    row, vals = r["row"], r["values"]
    names = [c["name"] for c in cfg["corners"]]
    if vals:
        seen = [c for c in names if any(v["corner"] == c for v in vals)]
    else:
        seen = list(row.get("corners", names))
    text = ", ".join(seen)
    if row.get("samples"):
        text += f", {row['samples']} fixed-seed mismatch samples"
    if row.get("at"):
        text += "; at " + ", ".join(f"{k} = {' and '.join(str(x) for x in v) if isinstance(v, list) else v}"
                                   for k, v in row["at"].items())
    return text


def cell(text):
    return str(text).replace("|", r"\|").replace("\n", " ")


# words beside a row's locked description
PEAK_NOT_REPORTED = "the peak of VOP - VON, which adds the servo's DC and the harmonics, is not what row offset reports"
ROW_NOTES = {"offset": f"the figure is the 150 kHz amplitude of VOP - VON; {PEAK_NOT_REPORTED}"}


def rows_table(cfg, rows, run):
    """The markdown table of one configuration's rows."""
    head = ["row", "what", "value: worst (where)", "values by place", "limit", "met", "corners", "netlist", "run"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in rows:
        row, vals, j = r["row"], r["values"], r["judged"]
        if j["worst"]:
            unit = f" {row['unit']}" if row.get("unit") else ""
            worst = f"{j['worst']['text']}{unit} ({j['worst']['where']})"
            if j["worst"]["n"] > 1:
                worst += f"; {j['worst']['n']} values"
        else:
            worst = f"not measured: {j['text']}"
        met = j["met"] + (f": {j['pending']}" if j["pending"] else "")
        nets = ", ".join(dict.fromkeys(v["netlist"] for v in vals)) or "-"
        per = by_corner(cfg, vals)
        lines.append("| " + " | ".join(cell(x) for x in (
            row["name"], row.get("about", "") + (f" ({ROW_NOTES[row['name']]})" if row["name"] in ROW_NOTES else ""),
            worst, per, limit_text(row), met, corners_text(cfg, r), nets,
            run)) + " |")
    return "\n".join(lines)


def checks_line(rep):
    parts = [f"{name} {res['status'].upper()} ({res.get('seconds', 0):.0f} s)" for name, res in rep["checks"].items()]
    return "; ".join(parts) + f"; verdict {rep['verdict']}"


# ---------------------------------------------------------------- figures of single runs

FIG = re.compile(r"^(\w+) = (\S+)\s*$")


PRINT_LOGS = ("run.log", "post.log", "command.log")  # a deck's, its post script's, a command bench's


def printed(folder, names):
    """The figures NAME = NUMBER that a run printed (its deck's run.log, its post script's post.log, a
    command bench's command.log), for the names asked; each must be there exactly once and be a number."""
    folder = Path(folder)
    logs = [folder / n for n in PRINT_LOGS if (folder / n).is_file()]
    if not logs:
        raise DatasheetError(f"{folder}: no {', '.join(PRINT_LOGS)}")
    found = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            m = FIG.match(line)
            if m and m[1] in names:
                try:
                    put_number(found, m[1], m[2], log, "printed")
                except ValueError as e:
                    raise DatasheetError(str(e)) from None
    if missing := [n for n in names if n not in found]:
        raise DatasheetError(f"{folder}: no {', '.join(missing)} printed in {', '.join(l.name for l in logs)}")
    return found


def records_summary(text):
    """From doc/model_records.md: its generated-by line and the cut over mismatch and Rp."""
    gen = re.search(r"^Generated by `([^`]+)` from the parameter file `[^`]+` \(corner (\w+)\), on (\w+)", text, re.M)
    cut = re.search(r"^Cut over the mismatched runs \(([^)]*)\): ([\d.]+) to ([\d.]+) dB", text, re.M)
    worst = re.search(r"^Over the \d+ (?:runs above|calibration runs[^:]*): ([\d.]+) ms", text, re.M)
    if not (gen and cut and worst):
        raise DatasheetError("doc/model_records.md: no generated-by line, cut summary or worst calibration time")
    return {"command": gen[1], "corner": gen[2], "commit": gen[3], "span": cut[1], "cut_lo": cut[2],
            "cut_hi": cut[3], "time_ms": worst[1]}


# ---------------------------------------------------------------- the document

def data_folder(name, bench, corner, run_dirs, sims, datafile):
    """The run folder of bench at corner that holds datafile: the check's own, else a --sim folder's."""
    own = run_dirs[name] / "spec" / bench / corner
    if (own / datafile).is_file():
        return own, None
    for sim in sims:
        f = sim["dir"] / "spec" / bench / corner
        if sim["config"] == name and bench in sim["benches"] and (f / datafile).is_file():
            return f, sim
    raise DatasheetError(f"{own}/{datafile}: missing, and no --sim folder holds {bench}/{corner}/{datafile}")


def sim_folder(path, commit):
    path = Path(path)
    m = re.fullmatch(r"(\w+)\.sim\.([\w+-]+)", path.name)
    if not m or not (path / "spec").is_dir():
        raise DatasheetError(f"{path}: not a `signoff sim` folder (build/signoff/CONFIG.sim.BENCH)")
    if commit is None:
        raise DatasheetError("--sim needs --sim-commit, the commit its runs were made on")
    return {"dir": path, "config": m[1], "benches": m[2].split("+"), "commit": commit, "checked": set(),
            "used": False}


def origin(name, folder, sim, short, corner, cfg):
    """The run that made a plot's data: (command and commit, corner, netlist, note)."""
    bench = folder.parent.name
    net = netlist_of(folder, bench, "", False)
    if sim is None:
        return (f"`signoff run signoff/{name}.toml` (`make check`) of commit {short}, {bench}", corner, net, "")
    key = (bench, folder.name)
    sim["used"] = True
    if key not in sim["checked"]:
        check_sim_deck(folder, sim["commit"], cfg["benches"][bench]["deck"])
        sim["checked"].add(key)
    return (f"`signoff sim signoff/{name}.toml {bench}` of commit {sim['commit'].short}", corner, net,
            f"the {bench} deck of commit {short} writes no data file")


def runs_text(origins):
    """Origins in words, runs of one command, netlist and note grouped: 'CMD at tt, ss_cold (NETLIST)'."""
    groups = {}
    for cmd, corner, net, note in origins:
        groups.setdefault((cmd, net, note), []).append(corner)
    return "; ".join(f"{cmd} at {', '.join(corners)} ({net}" + (f"; {note})" if note else ")")
                     for (cmd, net, note), corners in groups.items())


def generate(root, commit, sims, out):
    """Reads every input, draws the plots into a scratch folder and only then writes --out."""
    with tempfile.TemporaryDirectory(prefix="datasheet.") as scratch:
        return _generate(root, commit, sims, out, Path(scratch))


def _generate(root, commit, sims, out, scratch):
    from . import plots

    run_dirs = {n: root / "build/signoff" / n for n in CONFIGS}
    cfgs, reps, tables, inputs = {}, {}, {}, {}
    for n in CONFIGS:
        cfgs[n] = load_config(commit, n)
        reps[n] = read_report(run_dirs[n] / "report.json", n)
        inputs[n] = check_inputs(reps[n], commit, f"build/signoff/{n}/report.json")
        values = read_values(run_dirs[n] / "spec/values.csv")
        tables[n] = collect(cfgs[n], run_dirs[n], values, reps[n])
    short = commit.short
    chan = cfgs["kumselfcapcal"]
    described, ports = channel_pins(commit.read("spice/channel.spice"))
    lpins = wiring(logic_pins(commit.read("rtl/kscc_cal.sv")), ports)
    rec = records_summary(commit.read("doc/model_records.md"))

    # the plots go to the scratch folder first: nothing reaches --out unless every part was made
    figs = []

    def add(fname, title, caption, inputs, fn, *args):
        stamp = f"Generated by {GENERATOR} from {inputs}; do not edit by hand."
        try:
            fn(*args, scratch / fname, title, stamp)
        except (ValueError, OSError) as e:
            raise DatasheetError(f"{fname}: {e}") from None
        size = (scratch / fname).stat().st_size
        if size > PNG_BYTES:
            raise DatasheetError(f"{fname}: {size} bytes, over {PNG_BYTES}")
        figs.append((fname, title, caption))

    check_run = f"the `make check` run of commit {short}"
    row_of = {r["name"]: r for r in chan["rows"]}
    cal_tt = run_dirs["kumselfcapcal"] / "spec/calib/tt_heavy_1"
    cal_net = netlist_of(cal_tt, "calib", "", False)
    cal = printed(cal_tt, ["offset_before_v", "offset_peak_v", "cut_db", "cal_time_ms", "code_sa",
                                       "code_sb", "code_ra", "code_rb"])
    add("ds_calib.png", "Calibration at tt, 12 % on electrode A",
        f"`signoff run signoff/kumselfcapcal.toml` (`make check`) of commit {short}, calib at tt, heavy = 1 "
        f"(calib.dat), transistors: {cal_net}, the product logic kscc_cal in d_cosim. Top: the 150 kHz "
        f"amplitude of VOP - VON, one point a drive period (whole-period I/Q against VDRV), with the "
        f"bench's measurement windows shaded; bottom: the codes. Offset {cal['offset_before_v']:.4g} V before, "
        f"{cal['offset_peak_v'] * 1e3:.4g} mV after ({cal['cut_db']:.4g} dB), {cal['cal_time_ms']:.4g} ms from reset "
        f"to done, codes s_a s_b r_a r_b = {int(cal['code_sa'])} {int(cal['code_sb'])} {int(cal['code_ra'])} "
        f"{int(cal['code_rb'])}.",
        f"calib.dat of calib at tt, heavy = 1, in {check_run}", plots.ds_calib, cal_tt / "calib.dat")

    bars = []
    for c in [c["name"] for c in chan["corners"]]:
        for heavy in (1, 2):
            f = run_dirs["kumselfcapcal"] / "spec/calib" / point_folder(f"{c} heavy={heavy}")
            p = printed(f, ["offset_before_v", "offset_peak_v"])
            bars.append((c, heavy, p["offset_before_v"], p["offset_peak_v"], netlist_of(f, "calib", "", False)))
    offs = {v["where"]: v["value"] for v in next(r for r in tables["kumselfcapcal"] if r["row"]["name"] == "offset")["values"]}
    for c, heavy, _, after, _ in bars:
        if not np.isclose(offs.get(f"{c} heavy={heavy}", np.nan), after, rtol=1e-5):
            raise DatasheetError(f"calib {c} heavy={heavy}: the printed offset_peak_v is not the row offset's value")
    nets = ", ".join(dict.fromkeys(b[4] for b in bars))
    add("ds_offset.png", "Offset before and after calibration",
        f"`signoff run signoff/kumselfcapcal.toml` (`make check`) of commit {short}, calib at "
        f"{', '.join(dict.fromkeys(b[0] for b in bars))}, heavy = 1 (12 % on A) and 2 (on B); {nets}. "
        f"Offset = the 150 kHz amplitude of VOP - VON at codes 0 (before) and at the calibrated codes (after; "
        f"row offset, {limit_text(row_of['offset'])}), as each run printed them; {PEAK_NOT_REPORTED}.",
        f"the calib runs' post.log in {check_run}", plots.ds_offset, bars, row_of["offset"]["max"])

    lad = []
    for c in [c["name"] for c in chan["corners"]]:
        folder, sim = data_folder("kumselfcapcal", "ladder", c, run_dirs, sims, "ladder.dat")
        lad.append((c, folder / "ladder.dat", origin("kumselfcapcal", folder, sim, short, c, chan)))
    step = row_of["ladder_step"]
    add("ds_ladder.png", "Input-resistor ladder: R against code",
        "Runs: " + runs_text(o for _, _, o in lad) + ". R = dV/dI between X and PAD (+-300 uA) at each of "
        "the 16 codes and 25 common modes 0.45..2.85 V. Left: R(code) at tt, one line a common mode; right: "
        f"each step R(code+1) - R(code), smallest and largest over the common modes, at each corner, against "
        f"the row ladder_step ({limit_text(step)}).",
        "ladder.dat of " + runs_text(o for _, _, o in lad), plots.ds_ladder,
        [(c, f) for c, f, _ in lad], (step["min"], step["max"]))

    thd = []
    for c in [c["name"] for c in chan["corners"]]:
        folder, sim = data_folder("kumselfcapcal", "thd", c, run_dirs, sims, "thd.dat")
        thd.append((c, folder / "thd.dat", origin("kumselfcapcal", folder, sim, short, c, chan)))
    add("ds_thd.png", "Driver output spectrum, 2.4 Vpp into full load",
        "Runs: " + runs_text(o for _, _, o in thd) + ". Harmonics 1..9 of the driver outputs XA (code 31 "
        "into 388.5 pF behind 995 ohm) and XB (code 0 into 280 pF behind 1380 ohm) over the last 8 drive "
        "periods (thd.dat), in dB against each output's fundamental; THD is over harmonics 2..9 (row "
        f"driver_thd, {limit_text(row_of['driver_thd'])}; stretch {limit_text(row_of['driver_thd_stretch'])}).",
        f"thd.dat of thd at each corner in {check_run}", plots.ds_thd, [(c, f) for c, f, _ in thd],
        row_of["driver_thd"]["max"])

    noise_rows = row_of["noise"]
    nz = []
    for c in noise_rows.get("corners", [c["name"] for c in chan["corners"]]):
        folder, sim = data_folder("kumselfcapcal", "noise", c, run_dirs, sims, "noise.dat")
        if not (folder / "noise_wide.dat").is_file():
            raise DatasheetError(f"{folder}/noise_wide.dat: missing (the noise deck writes it with noise.dat)")
        nz.append((c, folder / "noise.dat", folder / "noise_wide.dat",
                   origin("kumselfcapcal", folder, sim, short, c, chan)))
    add("ds_noise.png", "Input-referred differential current noise",
        "Runs: " + runs_text(o for *_, o in nz) + ". .noise with the input a differential current between the "
        "electrode nodes and the output VOP - VON: the line over 1 kHz .. 10 MHz at the drive's mid DC point "
        "(VDRV 1.65 V, noise_wide.dat), the markers at 140, 150 and 160 kHz at three DC points of the drive "
        "(VDRV 1.65, 0.45 and 2.85 V, noise.dat); row noise at 150 kHz and VDRV 1.65 V, "
        f"{limit_text(noise_rows)}. ngspice has no periodic noise analysis: the noise over the drive cycle is "
        "estimated from the three DC points, not simulated.",
        "noise.dat and noise_wide.dat of " + runs_text(o for *_, o in nz), plots.ds_noise,
        [(c, f, fw) for c, f, fw, _ in nz], noise_rows["max"])

    mod = []
    for c in [c["name"] for c in chan["corners"]]:
        f = run_dirs["kumselfcapcal"] / "spec/model" / c
        p = printed(f, ["amp_model_v", "amp_tr_v", "agree_pct"])
        mod.append((c, p["amp_model_v"], p["amp_tr_v"], p["agree_pct"]))
    mnet = netlist_of(run_dirs["kumselfcapcal"] / "spec/model/tt", "model", "agree_pct", True)
    add("ds_model.png", "Model against transistors",
        f"`signoff run signoff/kumselfcapcal.toml` (`make check`) of commit {short}. Left: the model bench at "
        f"{', '.join(m[0] for m in mod)}: the 150 kHz amplitude of VOP - VON at the fixed mid code s_a = 16, "
        f"r_b = 8, 12 % on A: {mnet} (row model_agree, {limit_text(row_of['model_agree'])}). Right: the 150 kHz amplitude during "
        f"the calibration at tt, 12 % on A, of the model (model bench, cal_a/calib.dat, parameters from the "
        f"block simulations at tt) and of the transistors (calib bench, heavy = 1, {cal_net}), one point a drive "
        f"period, against time from reset.",
        f"the model bench's command.log at each corner and cal_a/calib.dat at tt, and calib.dat of calib at tt, "
        f"heavy = 1, in {check_run}", plots.ds_model, mod,
        run_dirs["kumselfcapcal"] / "spec/model/tt/cal_a/calib.dat", cal_tt / "calib.dat")

    if not (ROOT / "doc/drv_out_layout.png").is_file() and not commit.has("doc/drv_out_layout.png"):
        raise DatasheetError("doc/drv_out_layout.png: missing (`make layout-png`)")

    sources = [f"the run folders of `make check` of commit {short} (build/signoff/kumselfcapcal and "
               "build/signoff/drv_out: report.json, spec/values.csv, the bench runs' folders)"]
    for sim in [s for s in sims if s["used"]]:
        sources.append(f"`signoff sim` folder build/signoff/{sim['dir'].name} of commit {sim['commit'].short}")
    sources.append(f"signoff/kumselfcapcal.toml, signoff/drv_out.toml and their limits files, spice/channel.spice, "
                   f"rtl/kscc_cal.sv and doc/model_records.md of commit {short}")
    md = document(cfgs, reps, tables, inputs, described, ports, lpins, rec, figs, short, sources)
    out.mkdir(parents=True, exist_ok=True)
    for fname, _, _ in figs:
        shutil.move(scratch / fname, out / fname)
    (out / "datasheet.md").write_text(md)
    return out / "datasheet.md", [out / f for f, _, _ in figs]


def document(cfgs, reps, tables, inputs, described, ports, lpins, rec, figs, short, sources):
    chan, drv = cfgs["kumselfcapcal"], cfgs["drv_out"]
    area = reps["drv_out"]["figures"].get("drv_out.area_um2")
    if not isinstance(area, (int, float)):
        raise DatasheetError("build/signoff/drv_out/report.json: no figure drv_out.area_um2")
    L = [f"<!-- Generated by `{GENERATOR}` (make datasheet) from " + "; ".join(sources) +
         ". Do not edit by hand: rerun the generator. -->", "",
         "# kumselfcapcal: datasheet", "",
         f"Generated by `{GENERATOR}` from {sources[0]}" +
         "".join(f"; {s}" for s in sources[1:]) + ". Every figure names the run that made it and whether it "
         "comes from the model, the schematic or the extracted layout of the output stage.", "",
         "## What it is", "",
         "kumselfcapcal is one self-capacitance receiver channel for touch controllers on IHP SG13G2: a "
         "fully-differential electrode pair (A, B) on 3.3 V sg13_hv MOS, rppd resistors and cmim capacitors. "
         "At start-up it cancels the panel's self-capacitance mismatch between the two electrodes (up to 12 % "
         "of 280 pF, 33.6 pF), so that a 40 fF touch stays readable beside it: the output of the input "
         "common-mode feedback (ICMFB) driver is split per electrode into binary segments that supply unequal "
         "currents (1.25 % of the drive a step, 31 steps), and a series resistor ladder per input (16 codes "
         "in steps of about 20 ohm) matches the RC phase. A charge amplifier senses the difference, a magnitude "
         "detector and a StrongARM comparator judge each code, and a calibration logic (SystemVerilog, 1.2 V, "
         "through level shifters) judges one code a slot of 48 clocks (40 us). It holds the charge amplifier's DC "
         "servo from reset release to done (servo_hold, pin LHOLD), picks the heavy electrode, checks its "
         "comparator (a failed check ends with codes 0 and err), climbs a coarse line of drive and resistor "
         "codes in steps of 4 until the magnitude rises, then runs iterations of a diagonal sweep, a resistor "
         "sweep and a drive sweep. It stops when the three sweeps end on one point, when an iteration ends "
         "where an earlier one started, or after four iterations or 188 slots. A Verilog-A model of "
         "the channel, whose parameters come from block simulations at each corner, runs the same logic.", ""]

    L += ["## Pins", "", "### Channel (spice/channel.spice, subcircuit `channel`)", "",
          "| pins | what |", "|---|---|"]
    L += [f"| {cell(names)} | {cell(what)} |" for names, what in described]
    L += ["", f"Port order: `{' '.join(ports)}`.", "",
          "### Calibration logic (rtl/kscc_cal.sv, module `kscc_cal`, 1.2 V)", "",
          "| pin | direction | width | channel pin | what |", "|---|---|---|---|---|"]
    for p in lpins:
        w = p["width"] or "1"
        L.append(f"| {p['name']} | {p['dir']} | {w} | {p['channel']} | {cell(p['what'])}" +
                 (f" ({cell(p['note'])})" if p["note"] else "") + " |")

    vdd = [c["vdd"] for c in chan["corners"]]
    temp = [c["temp"] for c in chan["corners"]]
    vddl = [c.get("params", {}).get("vddl") for c in chan["corners"]]
    if None in vddl:
        raise DatasheetError("signoff/kumselfcapcal.limits.toml: a corner without vddl")
    if not (np.isclose(min(vdd), 3.3 * 0.95) and np.isclose(max(vdd), 3.3 * 1.05) and min(temp) == -20
            and max(temp) == 85):
        raise DatasheetError("the corners do not span the specification's 3.3 V +-5 %, -20..85 C")
    L += ["", "## Operating conditions", "",
          "| quantity | value | from |", "|---|---|---|",
          f"| supply VDD | 3.3 V +-5 % ({min(vdd):g}..{max(vdd):g} V) | specification (The IP); corners |",
          f"| logic supply VDDL | 1.2 V ({min(vddl):g}..{max(vddl):g} V) | corners (the kit's digital corners, +-10 %) |",
          f"| temperature | {min(temp):g}..{max(temp):g} C | specification (The IP); corners |",
          "| drive VDRV | 150 kHz sine, 1.65 V +- 1.2 V (2.4 Vpp), from the bench through 50 ohm | specification (The IP) |",
          "| logic clock | 1.2 MHz from the bench | architecture (Calibration) |",
          "| bias reference IREF | 10 uA, sunk into the pin | spice/channel.spice |",
          "| panel | 280 pF behind 1380 ohm per side; up to 12 % (33.6 pF) more on either electrode; 40 fF touch | specification (The IP) |",
          "", "Corners (signoff/kumselfcapcal.limits.toml; signoff/drv_out.limits.toml has the same three):", "",
          "| corner | MOS | VDD | VDDL | temperature | resistors, capacitors, bipolars |", "|---|---|---|---|---|---|"]
    for c in chan["corners"]:
        L.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} V | {c['params']['vddl']:g} V | {c['temp']:g} C | "
                 f"{c.get('res', 'typical')}, {c.get('cap', 'typical')}, {c.get('hbt', 'typical')} |")
    if [c["name"] for c in drv["corners"]] != [c["name"] for c in chan["corners"]]:
        raise DatasheetError("the two configurations' corners differ")

    L += ["", "## Figures", ""]
    for n, words in (("kumselfcapcal", "the channel (kind models: every block as a netlist, no layout judged "
                      "here; the output stage drv_out is its extracted layout wherever a bench holds it)"),
                     ("drv_out", "the drawn output stage drv_out alone (kind analog: DRC, LVS, extraction; its "
                      "bench includes drv_ota, bias, the ladders and the charge amplifier as schematic loads)")):
        run = f"`signoff run signoff/{n}.toml` (`make check`), commit {short}"
        L += [f"### signoff/{n}.toml: {words}", "",
              f"Run: {run}; {inputs[n]} of its inputs checked against commit {short} by their hashes in "
              f"report.json. Checks: {checks_line(reps[n])}.", "",
              "The worst value, where it occurred and whether the row is met are signoff's (report.json); "
              "\"values by place\" gives the values of spec/values.csv (6 significant digits) at each place "
              "(corner, condition or sample) where there are a few, else each corner's range; the netlist is "
              "read from each run's folder.", "",
              rows_table(cfgs[n], tables[n], run), ""]
    for word, start in (("Open in this run (on signoff/pending)", "open"), ("Not met in this run", "not met")):
        names = [r["row"]["name"] for n in CONFIGS for r in tables[n] if r["judged"]["met"].startswith(start)]
        L += [f"{word}: {', '.join(names) if names else 'none'}.", ""]
    notes = [f"{n}: {x}" for n in CONFIGS for x in reps[n]["checks"]["spec"].get("notes", []) if x.startswith("bench ")]
    if notes:
        L += ["signoff's notes on the benches of these runs (report.json):", ""] + [f"- {cell(x)}" for x in notes] + [""]

    L += ["## Curves", ""]
    for fname, title, caption in figs:
        L += [f"### {title}", "", f"![{title}]({fname})", "", caption, ""]
    L += ["### Model: cut over mismatch and Rp (long records)", "",
          "![model: cut over mismatch and Rp](model_records_cut.png)", "",
          f"From doc/model_records.md (generated by `{rec['command']}` on commit {rec['commit']}, parameters "
          f"from block simulations at {rec['corner']}; the model only, not transistors): the cut over "
          f"{rec['span']} is {rec['cut_lo']} to {rec['cut_hi']} dB; the worst calibration time "
          f"{rec['time_ms']} ms.", "",
          "### Drawn output stage drv_out", "",
          "![drv_out layout](drv_out_layout.png)", "",
          "layout/drv_out.py (KLayout, the kit's PCells), rendered by `make layout-png`: the segmented class-AB "
          f"output stage in common centroid, {area:,.0f} um2 (signoff's area figure in the drv_out run above); "
          "its extracted netlist (Magic, capacitance only, each drawn instance's fingers merged) is what every "
          "channel bench above that holds drv_out simulates.", ""]
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(prog=GENERATOR, description=__doc__.split("\n")[0])
    ap.add_argument("--root", default=".", help="the tree where `make check` ran")
    ap.add_argument("--commit", help="the commit of that run (default: HEAD of --root)")
    ap.add_argument("--sim", action="append", default=[], help="a signoff sim folder for data the run lacks")
    ap.add_argument("--sim-commit", help="the commit the --sim folders' runs were made on")
    ap.add_argument("--out", default=str(ROOT / "doc"), help="where datasheet.md and ds_*.png go")
    args = ap.parse_args(argv)
    try:
        root = Path(args.root).resolve()
        if not root.is_dir():
            raise DatasheetError(f"{root}: not a folder")
        rev = args.commit or git("rev-parse", "HEAD", cwd=root).decode().strip()
        commit = Commit(rev)
        sim_commit = Commit(args.sim_commit) if args.sim_commit else None
        sims = [sim_folder(s, sim_commit) for s in args.sim]
        md, pngs = generate(root, commit, sims, Path(args.out))
    except ValueError as e:  # DatasheetError, and the shared readers' errors (kscc.post, kscc.modelfit)
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    for f in [md, *pngs]:
        print(f"wrote {f} ({f.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
