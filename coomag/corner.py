# =============================================================================
# corner.py  the corner that signoff runs, or the one chosen
# =============================================================================
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Configurations whose corners the main job may run, in the order of their lists
CORNER_FILES = (ROOT / "signoff" / "mdc.limits.toml", ROOT / "crossings" / "crossings.toml")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"

    @property
    def kelvin(self):
        return self.temp + 273.15


TYPICAL = Corner("tt_27C_1v80", "tt", 1.8, 27.0)

# The locked corners of the converter, by name
CORNERS = (TYPICAL.name, "ss_m40C_1v62", "ff_125C_1v98")

# Outside signoff the benches run at this corner, typical unless the main job chose another
_chosen = TYPICAL
CHOSEN = "chosen"


def choose(corner):
    global _chosen
    _chosen = corner


def chosen():
    return _chosen


def current(outside=CHOSEN):
    """The corner of the signoff run that started this process, or `outside` where none did (the
    chosen corner by default, None refuses). signoff sets SIGNOFF_VDD and SIGNOFF_TEMP with each run's
    own values, which may differ from the corner's through a row's `at`."""
    if "SIGNOFF_VDD" not in os.environ and "SIGNOFF_TEMP" not in os.environ:
        if outside is None:
            raise CornerError("no signoff corner is set (SIGNOFF_VDD, SIGNOFF_TEMP)")
        return _chosen if outside is CHOSEN else outside
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise CornerError(f"signoff's corner is incomplete or unreadable: {error}") from None
    return Corner(os.environ.get("SIGNOFF_CORNER", ""), os.environ.get("SIGNOFF_PROCESS", ""), vdd, temp)


def listed(files=CORNER_FILES):
    """Every corner of the configurations, by name, the first listing of a name kept."""
    corners = {}
    for path in files:
        try:
            setup = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CornerError(f"cannot read the corners of {path}: {error}") from None
        for entry in setup.get("corner", []):
            try:
                corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typical"), entry.get("cap", "typical"))
            except (KeyError, TypeError, ValueError) as error:
                raise CornerError(f"a corner of {path} is incomplete: {error}") from None
            corners.setdefault(corner.name, corner)
    return corners


def named(name, files=CORNER_FILES):
    corners = listed(files)
    if name not in corners:
        raise CornerError(f"no corner {name!r}; the corners are {', '.join(corners)}")
    return corners[name]


def model_lines(corner, kit):
    """The kit's model files for a corner. A corner with typical passives is the kit's own library
    section; other passives take the section's files with their own resistor and capacitor sets."""
    library = Path(kit) / "libs.tech" / "combined"
    if corner.res == "typical" and corner.cap == "typical":
        return [f".lib {library}/sky130.lib.spice {corner.process}"]
    for value in (corner.res, corner.cap):
        if value not in ("low", "high"):
            raise CornerError(f"corner {corner.name}: passives {value!r} are not typical, low or high")
    process = corner.process
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{corner.res}.spice",
             f"continuous/parameters_cap_{corner.cap}.spice",
             *(f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{corner.res}__cap_{corner.cap}.spice", f"rescap/res_{corner.res}__cap_{corner.cap}__lin.spice"]
    missing = [name for name in files if not (library / name).is_file()]
    if missing:
        raise CornerError(f"corner {corner.name}: the kit has no {', '.join(missing)} under {library}")
    return lines + [f".include {library / name}" for name in files]


def run_folder(bench):
    """signoff's run folder of this process, which every command bench and post script works in."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise CornerError(f"{bench}: SIGNOFF_DIR is not set; run under signoff")
    return folder
