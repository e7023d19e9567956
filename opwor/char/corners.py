"""Corners of the specification."""

import math
from decimal import ROUND_HALF_UP, Decimal
import tomllib
from dataclasses import dataclass
from pathlib import Path

from opwor.template import ROOT

LIMITS = ROOT / "signoff" / "opwor.limits.toml"
MODELS = "libs.tech/ngspice/models"
OSDI = "libs.tech/ngspice/osdi"
KIT = "ihp-sg13g2"

PROCESS_NAMES = {"tt": "typ", "ss": "slow", "ff": "fast"}
DIODE_SECTIONS = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}
OSDI_FILES = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    @property
    def library(self):
        return f"opwor_{liberty_suffix(self.process, self.vdd, self.temp)}"

    def model_lines(self, pdk_root):
        models = Path(pdk_root) / KIT / MODELS
        return [
            f".lib {models}/cornerMOSlv.lib mos_{self.process}",
            f".lib {models}/cornerMOShv.lib mos_{self.process}",
            f".lib {models}/cornerRES.lib res_{self.res}",
            f".lib {models}/cornerCAP.lib cap_{self.cap}",
            f".lib {models}/cornerHBT.lib hbt_{self.hbt}",
            f".lib {models}/cornerDIO.lib {DIODE_SECTIONS[self.process]}",
            f".include {models}/sg13g2_bondpad.lib",
        ]


def liberty_suffix(process, vdd, temp):
    if process not in PROCESS_NAMES:
        raise CornerError(f"process {process!r} has no name in the kit's Liberty pattern")
    volts = str(Decimal(str(vdd)).quantize(Decimal("0.01"), ROUND_HALF_UP)).replace(".", "p")
    degrees = f"{temp:g}".replace("-", "m").replace(".", "p")
    return f"{PROCESS_NAMES[process]}_{volts}V_{degrees}C"


def osdi_lines(pdk_root):
    folder = Path(pdk_root) / KIT / OSDI
    return [f"osdi {folder / name}" for name in OSDI_FILES]


def load(path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None

    # read each corner
    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(
                name=str(entry["name"]),
                process=str(entry["process"]),
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                res=str(entry.get("res", "typ")),
                cap=str(entry.get("cap", "typ")),
                hbt=str(entry.get("hbt", "typ")),
            )
        except KeyError as error:
            raise CornerError(f"{path}: a corner has no {error.args[0]}") from None
        if not (math.isfinite(corner.vdd) and corner.vdd > 0 and math.isfinite(corner.temp)):
            raise CornerError(f"{path}: corner {corner.name} has a bad supply or temperature")
        corners.append(corner)
    if not corners:
        raise CornerError(f"{path} defines no corner")
    return {corner.name: corner for corner in corners}
