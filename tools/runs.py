"""signoff sim runs and their rows"""

import csv
import dataclasses
import datetime
import json
import math
import re
import subprocess
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ocafracmult.toml"

# Folders whose files can move a figure
CIRCUIT_FOLDERS = ("benches", "spice", "signoff", "model", "rtl")


class RunError(RuntimeError):
    pass


@dataclasses.dataclass
class Row:
    name: str
    bench: str
    quantity: str
    min: float = None
    max: float = None
    unit: str = ""
    about: str = ""
    corners: tuple = ()
    stretch: bool = False

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}{unit}"
        if self.min is not None:
            return f"at least {self.min:g}{unit}"
        return f"at most {self.max:g}{unit}"


def read_config(path=CONFIG, root=ROOT):
    """Benches, rows and corners of a configuration and every file it includes."""
    merged = {"bench": [], "spec": [], "corner": []}
    todo, seen = [root / path], set()
    while todo:
        file = todo.pop(0)
        if file in seen:
            continue
        seen.add(file)
        data = tomllib.loads(file.read_text())
        for key in merged:
            merged[key] += data.get(key, [])
        included = data.get("include", [])
        todo += [root / name for name in ([included] if isinstance(included, str) else included)]
    rows = []
    for entry in merged["spec"]:
        figure = entry.get("figure", "")
        if "." not in figure:
            raise RunError(f"row {entry.get('name')}: figure '{figure}' names no bench")
        bench, quantity = figure.split(".", 1)
        if entry.get("min") is None and entry.get("max") is None:
            raise RunError(f"row {entry['name']} has neither min nor max")
        rows.append(Row(entry["name"], bench, quantity, entry.get("min"), entry.get("max"),
                        entry.get("unit", ""), entry.get("about", ""),
                        tuple(entry.get("corners", ())), bool(entry.get("stretch", False))))
    return merged["bench"], rows, [corner["name"] for corner in merged["corner"]]


def number(text):
    """A finite real number from its text, or None for anything else."""
    if text is None:
        return None
    try:
        value = float(str(text).strip())
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def margin(row, value):
    """Distance to the nearer limit, negative when missed, or None without a figure."""
    if value is None or not math.isfinite(value):
        return None
    distances = []
    if row.min is not None:
        distances.append(value - row.min)
    if row.max is not None:
        distances.append(row.max - value)
    if not distances:
        raise RunError(f"row {row.name} has no limit")
    return min(distances)


def read_values(folder):
    """Row values from a signoff sim folder's spec/values.csv, as {row: [value or None]}."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        return {}
    found = {}
    with open(path, newline="") as stream:
        for entry in csv.DictReader(stream):
            if not entry.get("row"):
                continue
            found.setdefault(entry["row"], []).append(number(entry.get("value")))
    return found


def run_values(entry):
    """Row values kept in a run's record."""
    values = entry.get("values")
    if not isinstance(values, dict) or not all(isinstance(found, list)
                                               for found in values.values()):
        raise RunError(f"{entry.get('bench')} at {entry.get('corner')}: the record keeps no "
                       "table of row values")
    return {name: [number(value) for value in found] for name, found in values.items()}


def row_figure(values, row):
    """The one value of a row in a run, or None with the reason."""
    numbers = values.get(row.name)
    if not numbers:
        return None, "not printed"
    if len(numbers) > 1:
        return None, f"{len(numbers)} values in one run"
    if numbers[0] is None:
        return None, "no number"
    return numbers[0], ""


def summary_fault(stdout, bench):
    """The fault that signoff sim gave for the bench's run, or ""."""
    if re.search(r"(?m)^SIGNOFF ERROR", stdout):
        return re.search(r"(?m)^SIGNOFF ERROR: *(.*)$", stdout)[1].strip()
    for line in stdout.splitlines():
        match = re.match(rf"{re.escape(bench)} [^:]*: (.*)$", line)
        if match and not re.match(r"\w+=", match[1]):
            return match[1].strip()
    return ""


def short_fault(text):
    """A fault without its log paths, for a table."""
    text = re.sub(r"\s*\(see [^)]*\)", "", text)
    text = re.sub(r";?\s*see \S+$", "", text)
    text = re.sub(r"^the command of bench \S+ exited with \d+: (bench failed: )?", "", text)
    return re.sub(r"\s+", " ", text).replace("|", "/").strip()


def missing_text(fault, why):
    """How a row without a figure is shown: a bench that printed its own errors failed."""
    if re.match(r"ngspice: error: ", fault):
        return f"fails ({short_fault(fault)[len('ngspice: '):]})"
    return f"missing ({short_fault(fault) or why})"


def git_state():
    """HEAD and the files that differ from it, where the figures could come from."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, stdout=subprocess.PIPE,
                              stderr=subprocess.DEVNULL, text=True).stdout.strip()
    commit = git("rev-parse", "HEAD")
    if not commit:
        raise RunError("no git commit to name the runs by")
    changed = [line[3:] for line in git("status", "--porcelain", "--",
                                        *CIRCUIT_FOLDERS).splitlines()]
    return commit, changed


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")


def run_sim(bench, corner, at, out, record, **fields):
    """One signoff sim run into out, with its record written next to it."""
    out = Path(out)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1"]
    for name, value in at:
        command += ["--at", f"{name}={value}"]
    command += ["--out", str(out.relative_to(ROOT))]
    commit, changed = git_state()
    out.parent.mkdir(parents=True, exist_ok=True)
    started, begin = now(), time.time()
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    seconds = time.time() - begin
    stdout = Path(str(out) + ".stdout")
    stdout.write_text(result.stdout)
    entry = dict(fields, bench=bench, corner=corner, command=" ".join(command), started=started,
                 seconds=round(seconds), exit=result.returncode, commit=commit, dirty=changed,
                 folder=str(out.relative_to(ROOT)), stdout=str(stdout.relative_to(ROOT)),
                 imported=False, fault=summary_fault(result.stdout, bench),
                 values=read_values(out))
    write_record(record, entry)
    return entry


def write_record(path, entry):
    """A run's record, kept with its figures so that a report can be written again without
    the run's folder."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(entry, indent=1) + "\n")


def read_record(path):
    """A run's record, with its stdout's fault where the record lacks one."""
    entry = json.loads(Path(path).read_text())
    for key in ("bench", "corner"):
        if key not in entry:
            raise RunError(f"{path}: the record has no {key}")
    entry.setdefault("folder", str(Path(path).with_suffix("").relative_to(ROOT)))
    entry["started"] = re.sub(r"^(\S+)T(\d+:\d+)(:\d+)?Z?$", r"\1 \2", entry.get("started", ""))
    if "fault" not in entry:
        stdout = ROOT / entry.get("stdout", entry["folder"] + ".stdout")
        entry["fault"] = summary_fault(stdout.read_text(), entry["bench"]) if stdout.is_file() else ""
    return entry


def commit_text(entry):
    commit = entry.get("commit") or "not recorded"
    short = commit[:7] if re.fullmatch(r"[0-9a-f]{40}", commit) else commit
    dirty = entry.get("dirty") or []
    if isinstance(dirty, str):
        dirty = [name for name in dirty.split(";") if name.strip()]
    dirty = [name.strip().split()[-1] for name in dirty]
    dirty = [name for name in dirty if name.split("/")[0] in CIRCUIT_FOLDERS]
    return short + (" with uncommitted " + ", ".join(dirty) if dirty else "")
