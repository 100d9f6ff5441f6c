import os
from pathlib import Path

KIT = "ihp-sg13g2"
GRID_UM = 0.005
CENTRED_GRID_UM = 0.01          # sizes drawn about a device's centre, half on GRID_UM

# DEVICE RANGES
NPN13G2_NX = (1, 10)            # the kit PCell's x-multiplier range
LV_NMOS_W_UM = (0.15, 10.0)     # finger width
LV_NMOS_L_UM = (0.13, 10.0)
MOS_W_MIN_UM = 0.30             # Cnt.a plus two Cnt.c, so no dogbone diffusion
LATCHUP_UM = 20.0               # LU.a and LU.b, diffusion to the nearest tie of its well
ROUNDING_UM = 1e-6              # float noise on a size exactly at its limit


class ParameterError(ValueError):
    pass


class ToolError(RuntimeError):
    pass


def require_kit(kit):
    if kit != KIT:
        raise ParameterError(f"kit {kit!r} is not supported; fuslc draws for {KIT} only")


def require_range(name, value, bounds, why=""):
    low, high = bounds
    if not low <= value <= high:
        raise ParameterError(f"{name} = {value} is outside {low:g} to {high:g}{why}")


def require_int(name, value, low, high=None, why=""):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name} must be a whole number, not {value!r}")
    if value < low or (high is not None and value > high):
        span = f"{low} to {high}" if high is not None else f"at least {low}"
        raise ParameterError(f"{name} = {value} is outside {span}{why}")


def require_grid(name, value, grid=GRID_UM, why=""):
    steps = round(value / grid)
    if abs(steps * grid - value) > 1e-9:
        raise ParameterError(f"{name} = {value} um is off the {grid} um grid{why}")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise ToolError(f"{path} does not exist")
    return path


def magicrc():
    return pdk_root() / "libs.tech" / "magic" / f"{KIT}.magicrc"


def xschemrc():
    return pdk_root() / "libs.tech" / "xschem" / "xschemrc"


def xschem_symbol(name):
    return pdk_root() / "libs.tech" / "xschem" / "sg13g2_pr" / f"{name}.sym"


def klayout_path():
    return pdk_root() / "libs.tech" / "klayout"


def um_token(value):
    """Number for a cell name: 2.0 -> '2', 0.13 -> '013', 1.5 -> '1p5'."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    if text.startswith("0."):
        return "0" + text[2:]
    return text.replace(".", "p")
