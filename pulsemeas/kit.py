"""Kit paths and corner headers for stand-alone ngspice runs (sizing, model)."""
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pulser.limits.toml"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under {root}")
    return kit


def load_corners(path=LIMITS):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    return {c["name"]: c for c in data["corner"]}


CORNERS = load_corners()

SPICEINIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def write_spiceinit(folder):
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"] + [f"osdi '{osdi / name}'" for name in SPICEINIT_OSDI]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def corner_header(name, vdd=None, temp=None):
    corner = CORNERS[name]
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    lines = [
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}",
        f".lib {models / 'cornerRES.lib'} res_{res}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}",
        f".temp {corner['temp'] if temp is None else temp}",
        f".param vdd={corner['vdd'] if vdd is None else vdd}",
    ]
    return "\n".join(lines)


def operating_point_fell_back(log_text):
    """True when ngspice replaced a failed operating point by a transient one."""
    return "transient op" in log_text.lower()
