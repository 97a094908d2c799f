"""Rule table loader"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_PATH = Path("tech/rules.toml")
GRID = 0.005
KITS = ("sky130A",)
NAMES = {"pdk", "site", "symmetry", "cell", "rule", "nfet", "pfet", "pfet_hvt"}


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rules:
    path: Path
    data: dict

    def __getitem__(self, key):
        return self.data[key]

    def kit(self, name):
        try:
            return self.data["kit"][name]["value"]
        except KeyError:
            raise RuleError(f"{self.path}: kit rule {name} is not in the table") from None

    def layer(self, name):
        try:
            number, datatype = self.data["layers"][name]
        except KeyError:
            raise RuleError(f"{self.path}: layer {name} is not in the table") from None
        return number, datatype

    @property
    def template(self):
        return self.data["template"]

    @property
    def height(self):
        return self.template["row_height"]

    @property
    def site_width(self):
        return self.template["site_width"]


def _number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"{path}: {where} must be a number, not {value!r}")
    return float(value)


def _on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def _walk_numbers(path, table, prefix=""):
    for key, value in table.items():
        where = f"{prefix}{key}"
        if isinstance(value, dict):
            _walk_numbers(path, value, where + ".")
        elif isinstance(value, list):
            for item in value:
                _number(path, where, item)
        elif key in NAMES:
            _require(path, isinstance(value, str), f"{where} must be a name, not {value!r}")
        else:
            _number(path, where, value)


def _require(path, condition, message):
    if not condition:
        raise RuleError(f"{path}: {message}")


def _check(path, data):
    _require(path, data.get("pdk") in KITS,
             f"pdk {data.get('pdk')!r} is not a kit that ovrail is drawn for ({', '.join(KITS)})")
    for section in ("template", "layers", "kit"):
        _require(path, section in data, f"section [{section}] is missing")
    _walk_numbers(path, data)

    kit = {}
    for name, entry in data["kit"].items():
        _require(path, isinstance(entry, dict) and "value" in entry and "rule" in entry,
                 f"kit rule {name} needs a rule and a value")
        kit[name] = entry["value"]
        _require(path, kit[name] >= 0, f"kit rule {name} is negative ({kit[name]})")

    def need(name):
        _require(path, name in kit, f"kit rule {name} is missing")
        return kit[name]

    template = data["template"]
    for key in ("site", "site_width", "row_height", "tracks", "track_pitch",
                "rails", "rows", "wells", "track", "taps", "devices"):
        _require(path, key in template, f"template.{key} is missing")
    rows, wells, rails, taps = template["rows"], template["wells"], template["rails"], template["taps"]

    # Row and site grid
    height = template["row_height"]
    _require(path, math.isclose(height, template["tracks"] * template["track_pitch"], abs_tol=1e-9),
             f"row_height {height} is not tracks times track_pitch")
    for where, value in [("site_width", template["site_width"]), ("row_height", height)]:
        _require(path, value > 0 and _on_grid(value), f"{where} {value} is off the {GRID} um grid")

    # Cell edges: half of each spacing rule on either side of a shared edge
    _require(path, 2 * rows["diff_margin"] >= need("difftap.3") - 1e-9,
             f"diff_margin {rows['diff_margin']} gives less than difftap.3 "
             f"({need('difftap.3')}) between abutted cells")
    _require(path, 2 * rows["poly_margin"] >= need("poly.2") - 1e-9,
             f"poly_margin {rows['poly_margin']} gives less than poly.2 ({need('poly.2')}) between abutted cells")
    _require(path, 2 * rows["li1_margin"] >= need("li.3") - 1e-9,
             f"li1_margin {rows['li1_margin']} gives less than li.3 ({need('li.3')}) between abutted cells")

    # Wells against the device rows
    nwell = wells["nwell_bottom"]
    _require(path, nwell - rows["n_diff_top"] >= need("difftap.9") - 1e-9,
             f"nwell_bottom {nwell} is closer than difftap.9 ({need('difftap.9')}) to n_diff_top {rows['n_diff_top']}")
    _require(path, rows["p_diff_bottom"] - nwell >= need("difftap.8") - 1e-9,
             f"nwell_bottom {nwell} encloses p diffusion by less than difftap.8 ({need('difftap.8')})")
    _require(path, 2 * nwell >= need("nwell.2a") - 1e-9,
             f"nwell_bottom {nwell} leaves less than nwell.2a ({need('nwell.2a')}) to the flipped row")
    _require(path, height + wells["nwell_overhang"] - nwell >= need("nwell.1") - 1e-9,
             f"nwell is narrower than nwell.1 ({need('nwell.1')})")
    edge = wells["implant_edge"]
    _require(path, edge - rows["n_diff_top"] >= need("nsd.5a") - 1e-9,
             f"implant_edge {edge} encloses n diffusion by less than nsd.5a ({need('nsd.5a')})")
    _require(path, rows["p_diff_bottom"] - edge >= need("psd.5a") - 1e-9,
             f"implant_edge {edge} encloses p diffusion by less than psd.5a ({need('psd.5a')})")
    _require(path, edge >= need("nsd.2") and height - edge >= need("nsd.2"),
             f"implant_edge {edge} leaves an implant narrower than nsd.2 ({need('nsd.2')})")

    # Tap islands: each and the implant either side of it at least nsd.2 wide
    for name, low, high in (("tap_psdm", 0.0, edge), ("tap_nsdm", edge, height)):
        island = wells[name]
        _require(path, len(island) == 2 and island[1] > island[0], f"{name} must be [bottom, top]")
        for part in (island[0] - low, island[1] - island[0], high - island[1]):
            _require(path, part >= need("nsd.2") - 1e-9,
                     f"{name} {island} leaves an implant band of {part:.3f} um, under nsd.2 ({need('nsd.2')})")

    # Diffusion limits
    _require(path, rows["n_diff_top"] - rows["n_diff_floor"] >= need("difftap.2") - 1e-9,
             "n diffusion room is narrower than difftap.2")
    _require(path, rows["p_diff_ceiling"] - rows["p_diff_bottom"] >= need("difftap.2") - 1e-9,
             "p diffusion room is narrower than difftap.2")

    # Rails
    _require(path, rails["li1_width"] >= need("li.1") - 1e-9,
             f"rail li1_width {rails['li1_width']} is under li.1 ({need('li.1')})")
    _require(path, rails["met1_width"] >= need("m1.1") - 1e-9,
             f"rail met1_width {rails['met1_width']} is under m1.1 ({need('m1.1')})")
    _require(path, rails["mcon_pitch"] - need("ct.1") >= need("ct.2") - 1e-9,
             f"rail mcon_pitch {rails['mcon_pitch']} leaves less than ct.2 ({need('ct.2')})")
    _require(path, 2 * rails["mcon_offset"] - need("ct.1") >= need("ct.2") - 1e-9,
             f"rail mcon_offset {rails['mcon_offset']} leaves less than ct.2 across a cell edge")

    # Taps
    _require(path, 2 * taps["tapcell_distance"] <= taps["max_pitch"],
             f"tapcell_distance {taps['tapcell_distance']} gives more than max_pitch {taps['max_pitch']} in a row")


def load(path=None):
    path = Path(path) if path is not None else DEFAULT_PATH
    if not path.is_file():
        raise RuleError(f"rule table {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: cannot be read as TOML: {error}") from None
    try:
        _check(path, data)
    except KeyError as error:
        raise RuleError(f"{path}: {error.args[0]} is missing") from None
    return Rules(path, data)
