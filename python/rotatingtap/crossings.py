import csv
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

SHORT_BENCHES = ("switch", "loop", "startup", "phases", "noise")

# Run folders under the runs folder, as crossings/Makefile.inc names them.
SHORT_FOLDER = "short"
FILTER_FOLDERS = {0: "filter_lp0", 1: "filter_lp1"}
COMMON_MODE_FOLDERS = {-0.05: "filter_vicm_low", 0.05: "filter_vicm_high"}

NOT_RUN = "not run"
NO_VALUE = "no value"
MISS = " (miss)"


class CrossingError(ValueError):
    """A configuration or a run folder that the document cannot be written from."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    modes: tuple = ()      # lp values the row sets; empty where it sets none
    typical_only: bool = False
    stretch: bool = False
    locked: bool = False   # from the specification's limits file

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            text = f"{self.minimum:g} to {self.maximum:g}"
        elif self.minimum is not None:
            text = f"at least {self.minimum:g}"
        else:
            text = f"at most {self.maximum:g}"
        if self.stretch:
            text = "stretch " + text
        return text + (" (typical)" if self.typical_only else "")

    def fails(self, value):
        return ((self.minimum is not None and value < self.minimum)
                or (self.maximum is not None and value > self.maximum))

    def misses(self, value):
        """True where a value fails a row that holds at every corner."""
        return not (self.stretch or self.typical_only) and self.fails(value)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    passives: str


@dataclass(frozen=True)
class Line:
    bench: str
    figure: str
    unit: str
    mode: object          # lp value, or None for a bench that has no mode
    rows: tuple


# CONFIGURATION
def _load(path, root, seen):
    path = Path(path)
    if path in seen:
        raise CrossingError(f"{path} is included twice")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from error
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    loaded = [(path, data)]
    for include in includes:
        loaded += _load(root / include, root, seen)
    return loaded


def read_configuration(path, root):
    """Rows of every included file, and the corners that the file itself adds."""
    loaded = _load(path, Path(root), set())
    rows = []
    for source, data in loaded:
        locked = source.name.endswith(".limits.toml")
        for spec in data.get("spec", []):
            if spec.get("samples"):
                continue
            if "min" not in spec and "max" not in spec:
                raise CrossingError(f"{source}: row {spec.get('name')} has no limit")
            modes = spec.get("at", {}).get("lp", [])
            modes = tuple(modes) if isinstance(modes, list) else (modes,)
            rows.append(Row(name=spec["name"], figure=spec["figure"], minimum=spec.get("min"),
                            maximum=spec.get("max"), unit=spec.get("unit", ""), modes=modes,
                            typical_only=spec.get("corners") == ["tt"],
                            stretch=bool(spec.get("stretch")), locked=locked))
    corners = [Corner(name=corner["name"], process=corner["process"], temp=corner["temp"],
                      vdd=corner["vdd"], passives=corner.get("res", "typical"))
               for corner in loaded[0][1].get("corner", [])]
    if not corners:
        raise CrossingError(f"{path} adds no corner")
    return rows, corners


def lines_of(rows):
    """One line a figure and mode, for the short benches and the filter."""
    lines = {}
    for row in rows:
        if row.bench == "filter":
            modes = row.modes or (0,)
        elif row.bench in SHORT_BENCHES:
            modes = row.modes or (None,)
        else:
            continue
        for mode in modes:
            key = (row.figure, mode)
            if key not in lines:
                lines[key] = Line(row.bench, row.figure, row.unit, mode, ())
            lines[key] = Line(row.bench, row.figure, row.unit, mode, lines[key].rows + (row,))
    return sorted(lines.values(), key=lambda line: (line.bench != "filter", line.bench,
                                                    line.figure, -1 if line.mode is None else line.mode))


# RUN FOLDERS
@dataclass(frozen=True)
class Value:
    text: str
    netlist: str
    mode: object


def read_values(folder):
    """Values by row name from a signoff sim out folder, None where the folder was never made."""
    folder = Path(folder)
    if not folder.is_dir():
        return None
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        return {}
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or ())
        if missing:
            raise CrossingError(f"{path}: no column {', '.join(sorted(missing))}")
        for number, entry in enumerate(reader, start=2):
            try:
                float(entry["value"])
            except (TypeError, ValueError) as error:
                raise CrossingError(f"{path}:{number}: value {entry['value']!r} is not a "
                                    "number") from error
            mode = None
            for token in entry["where"].split()[1:]:
                if token.startswith("lp="):
                    mode = int(float(token[3:]))
            values.setdefault(entry["row"], []).append(Value(entry["value"], entry["netlist"], mode))
    return values


@dataclass(frozen=True)
class Cell:
    text: str
    value: Value = None
    missed: tuple = ()     # rows that the figure fails
    beyond: tuple = ()     # typical-only rows whose limit the figure is past


def cell(line, values, mode_in_folder=False):
    """The figure of a line in one run folder: a number, 'not run' or 'no value'."""
    if values is None:
        return Cell(NOT_RUN)
    for row in line.rows:
        for value in values.get(row.name, []):
            if mode_in_folder or value.mode == line.mode:
                number = float(value.text)
                missed = tuple(other for other in line.rows if other.misses(number))
                beyond = tuple(other for other in line.rows
                               if other.typical_only and not other.stretch and other.fails(number))
                return Cell(value.text + (MISS if missed else ""), value, missed, beyond)
    return Cell(NO_VALUE)


def limits(line, locked):
    texts = [row.limit() for row in line.rows if row.locked == locked]
    texts = [text for text in dict.fromkeys(texts)
             if not (text.endswith(" (typical)") and text[:-len(" (typical)")] in texts)]
    return "; ".join(texts) or "none"


# DOCUMENT
def _table(caption, header, body, widths):
    out = [f".. list-table:: {caption}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for entries in [header] + body:
        out.append(f"   * - {entries[0]}")
        out += [f"     - {entry}" for entry in entries[1:]]
    return out + [""]


def _figure(line):
    name = f"``{line.figure}``" + (f" ({line.unit})" if line.unit else "")
    return name + ("" if line.mode is None else f", lp = {line.mode}")


def drawn_cells(path, root):
    """Cells that a configuration in the include chain gives a layout, so that signoff simulates their extraction."""
    return sorted({cell["name"] for _, data in _load(path, Path(root), set())
                   for cell in data.get("cell", []) if cell.get("layout")})


def write_document(rows, corners, runs, config_name, drawn=()):
    runs = Path(runs)
    lines = lines_of(rows)
    netlists, misses, beyond = set(), [], []

    def take(line, folder, where):
        found = cell(line, read_values(folder), mode_in_folder=line.bench == "filter")
        if found.value is not None:
            netlists.add(found.value.netlist)
        if found.missed:
            misses.append((line, where, found.value.text, found.missed))
        if found.beyond:
            beyond.append((line, where, found.value.text, found.beyond))
        return found.text

    body = []
    for line in lines:
        entries = [line.bench, _figure(line)]
        for corner in corners:
            folder = (FILTER_FOLDERS[line.mode] if line.bench == "filter" else SHORT_FOLDER)
            entries.append(take(line, runs / folder / corner.name, corner.name))
        body.append(entries + [limits(line, True), limits(line, False)])

    # Input common mode at the hot low-supply crossings, fast mode
    hot = [corner for corner in corners if corner.temp > 27 and corner.vdd < 1.8]
    common_mode = []
    for line in (line for line in lines if line.bench == "filter" and line.mode == 0):
        entries = [line.bench, _figure(line)]
        for corner in hot:
            for offset, folder in COMMON_MODE_FOLDERS.items():
                where = f"{corner.name} with the input common mode {offset * 1e3:+.0f} mV"
                entries.append(take(line, runs / folder / corner.name, where))
        common_mode.append(entries + [limits(line, True), limits(line, False)])

    return _compose(corners, hot, body, common_mode, misses, beyond, netlists, config_name, drawn)


def _paragraph(text):
    return textwrap.wrap(text, 110, break_on_hyphens=False) + [""]


def _listed(entries):
    out = []
    for line, where, text, rows in entries:
        mode = "" if line.mode is None else f" at lp = {line.mode}"
        against = " and ".join(row.limit() for row in rows)
        out += textwrap.wrap(f"- ``{line.figure}``{mode} is {text} {line.unit} at {where}, against "
                             f"{against}.", 110, subsequent_indent="  ", break_on_hyphens=False)
    return out + [""]


def _compose(corners, hot, body, common_mode, misses, beyond, netlists, config_name, drawn):
    out = ["Crossings", "=========", ""]
    out += _paragraph(
        "The crossings are corners that the specification's supply and temperature ranges allow and that "
        "the three sign-off corners do not visit: slow and cold at the highest supply, fast and hot at the "
        "lowest, slow and hot at the lowest, and the passives at the far end from the transistors. Each "
        "block's shortest bench and the filter in both modes run there once, outside CI, and the filter in "
        "fast mode also runs with the input common mode at both ends of its range at the hot low-supply "
        "points.")
    out += _table("Crossing corners", ["corner", "transistors", "temperature (C)", "vdd (V)",
                                       "resistors and capacitors"],
                  [[corner.name, corner.process, f"{corner.temp:g}", f"{corner.vdd:g}", corner.passives]
                   for corner in corners], [30, 15, 15, 10, 20])

    out += ["Runs", "----", ""]
    out += _paragraph(
        f"The corners are in ``{config_name}``, which includes the sign-off configuration. ``make "
        "crossings`` makes every run and then this document with ``doc/crossings.py``, and ``make "
        "crossings-short`` or ``make crossings-filter`` makes one half. Each run is one ``signoff sim`` "
        "with its own folder under ``build/crossings``:")
    out += textwrap.wrap(
        f"- short benches: ``signoff sim {config_name} switch loop startup phases noise --corner NAME --at vdd=V --at temp=T``, "
        "with the crossing's own supply and temperature, which runs the loop bench at lp = 0 and 1;", 110, subsequent_indent="  ", break_on_hyphens=False)
    out += textwrap.wrap(
        f"- filter: ``signoff sim {config_name} filter --corner NAME --samples 0 --at record=0 --at lp=0 --at vdd=V --at temp=T`` "
        "(or ``lp=1``), the full record in both modes, and with ``--at vicm_offset=-0.05`` or ``0.05`` for the input common mode.", 110,
        subsequent_indent="  ", break_on_hyphens=False)
    out.append("")
    if netlists == {"schematic"} and drawn:
        out += _paragraph("Every figure here comes from the netlists that signoff labels schematic, since some "
                          f"blocks are still schematics: {', '.join(drawn)} from their extractions, since the "
                          "sign-off configuration gives them a layout, and every other block from its schematic, "
                          "with junction areas and estimated wire loads.")
    elif netlists == {"schematic"}:
        out += _paragraph("Every figure here comes from the schematics, with junction areas and estimated wire "
                          "loads.")
    elif netlists:
        out += _paragraph(f"The figures come from these netlists: {', '.join(sorted(netlists))}.")
    out += _paragraph(
        f"A cell reads \"{NOT_RUN}\" where that run has not been made, and \"{NO_VALUE}\" where the run "
        "gave no figure for the row. A figure marked \"miss\" fails a row that holds at every corner. "
        "Limits marked typical bind at the typical corner alone, and stretch limits gate nothing.")

    out += ["Results", "-------", ""]
    header = ["bench", "figure"] + [corner.name for corner in corners] + ["specification's limit",
                                                                          "project limit"]
    out += _table("Figures at the crossings", header, body, [8, 20] + [9] * len(corners) + [14, 10])

    if hot:
        header = ["bench", "figure"] + [f"{corner.name}, {offset * 1e3:+.0f} mV" for corner in hot
                                        for offset in COMMON_MODE_FOLDERS] + [
            "specification's limit", "project limit"]
        out += _table("Filter in fast mode with the input common mode off vcm", header, common_mode,
                      [8, 20] + [10] * (2 * len(hot)) + [14, 10])

    out += ["Misses", "------", ""]
    if misses:
        out += ["These figures miss a row that holds at every corner:", ""] + _listed(misses)
    else:
        out += ["No figure that was run misses a row that holds at every corner.", ""]
    if beyond:
        out += ["These figures are past a limit that binds at the typical corner alone:", ""]
        out += _listed(beyond)
    return "\n".join(out).rstrip("\n") + "\n"
