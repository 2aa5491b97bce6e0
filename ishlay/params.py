import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "cells" / "primitives.toml"


class ParamError(ValueError):
    pass


def load(path=PARAMS):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise ParamError(f"parameter file {path} not readable: {err}") from err


def hbt_array(params):
    try:
        section = params["hbt_array"]
        count, nx = section["count"], section["nx"]
    except KeyError as err:
        raise ParamError(f"hbt_array needs {err}") from None
    for name, value, top in (("count", count, 64), ("nx", nx, 10)):
        if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= top:
            raise ParamError(f"hbt_array {name} must be an integer from 1 to {top}, got {value!r}")
    return count, nx
