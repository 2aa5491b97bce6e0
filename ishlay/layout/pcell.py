import json
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from ishlay import kit

GENERATOR = Path(__file__).resolve().parents[2] / "layout" / "pcell_gen.py"
NPN13G2_NX = range(1, 11)  # emitter count of the kit's model card
EMWIND = "33/0"


class PCellError(RuntimeError):
    pass


def generate(pcell, params, cell, out_dir, lib="SG13_dev", timeout=120):
    """Draws one PCell variant with `klayout -zz` into out_dir/cell.gds and reads back its pins."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds, meta = out_dir / f"{cell}.gds", out_dir / f"{cell}.json"
    for stale in (gds, meta):
        stale.unlink(missing_ok=True)
    # The kit's PCell library writes a preprocessed module to the temporary folder under a fixed name and removes it
    # after the import, so two klayout runs at once (the fault builds run in parallel) can remove each other's file.
    # Each run gets its own temporary folder.
    scratch = tempfile.TemporaryDirectory(prefix="pcell_gen_")
    env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), TMPDIR=scratch.name)
    command = ["klayout", "-zz", "-rd", f"technology={kit.technology()}", "-rd", f"lib={lib}",
               "-rd", f"pcell={pcell}", "-rd", f"params={json.dumps({k: str(v) for k, v in params.items()})}",
               "-rd", f"cell={cell}", "-rd", f"out={gds}", "-rd", f"meta={meta}", "-r", str(GENERATOR)]
    try:
        run = subprocess.run(command, env=env, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as err:
        raise PCellError(f"klayout not found: {err}") from err
    except subprocess.TimeoutExpired as err:
        raise PCellError(f"klayout did not finish {pcell} within {timeout} s") from err
    finally:
        scratch.cleanup()
    errors = [line for line in (run.stdout + run.stderr).splitlines() if "ERROR" in line or "Traceback" in line]
    if run.returncode != 0 or errors or not gds.is_file() or not meta.is_file():
        detail = "\n".join(errors[:8]) or run.stderr.strip()[-2000:]
        raise PCellError(f"PCell {pcell} {params} failed to generate (exit {run.returncode}):\n{detail}")
    return json.loads(meta.read_text())


def npn13g2(nx, out_dir):
    """The kit's npn13G2 with nx emitters, as a checked wrapper cell."""
    if isinstance(nx, bool) or not isinstance(nx, int) or nx not in NPN13G2_NX:
        raise PCellError(f"npn13G2 Nx must be an integer from 1 to 10, got {nx!r}")
    cell = f"npn13G2_nx{nx}"
    meta = generate("npn13G2", {"Nx": nx, "le": "0.9u", "we": "0.07u"}, cell, out_dir)
    emitters = meta["shape_counts"].get(EMWIND, 0)
    if emitters != nx:
        raise PCellError(f"{cell}: drew {emitters} emitter windows for Nx={nx}")
    missing = sorted({"C", "B", "E"} - set(meta["pins"]))
    if missing:
        raise PCellError(f"{cell}: no pin shapes found for {missing}")
    if len(meta["activ_rings"]) != 1:
        raise PCellError(f"{cell}: expected one closed substrate ring on Activ, found {len(meta['activ_rings'])}")
    meta["gds"] = str(Path(out_dir) / f"{cell}.gds")
    return meta


def native_template(meta, layermap_names):
    """A laygo2 native template of a generated PCell, with its pins in laygo2 layer names."""
    pins = {}
    for name, shapes in meta["pins"].items():
        shape = max(shapes, key=lambda s: (s["xy"][1][0] - s["xy"][0][0]) * (s["xy"][1][1] - s["xy"][0][1]))
        layer = layermap_names[tuple(shape["layer"])]
        pins[name] = Pin(xy=np.array(shape["xy"]), layer=list(layer), netname=name)
    return NativeInstanceTemplate(libname=meta["lib"], cellname=meta["cell"], bbox=np.array(meta["bbox"]), pins=pins)
