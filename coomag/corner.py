# =============================================================================
# corner.py  the corner that signoff runs, or typical
# =============================================================================
import os
from dataclasses import dataclass


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def kelvin(self):
        return self.temp + 273.15


TYPICAL = Corner("tt_27C_1v80", "tt", 1.8, 27.0)

# The locked corners of the converter, by name
CORNERS = (TYPICAL.name, "ss_m40C_1v62", "ff_125C_1v98")


def current(outside=TYPICAL):
    """The corner of the signoff run that started this process, or `outside` where none did (None
    refuses). signoff sets SIGNOFF_VDD and SIGNOFF_TEMP with each run's own values, which may
    differ from the corner's through a row's `at`."""
    if "SIGNOFF_VDD" not in os.environ and "SIGNOFF_TEMP" not in os.environ:
        if outside is None:
            raise CornerError("no signoff corner is set (SIGNOFF_VDD, SIGNOFF_TEMP)")
        return outside
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise CornerError(f"signoff's corner is incomplete or unreadable: {error}") from None
    return Corner(os.environ.get("SIGNOFF_CORNER", ""), os.environ.get("SIGNOFF_PROCESS", ""), vdd, temp)


def run_folder(bench):
    """signoff's run folder of this process, which every command bench and post script works in."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise CornerError(f"{bench}: SIGNOFF_DIR is not set; run under signoff")
    return folder
