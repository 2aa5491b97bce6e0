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


def _request(pcell, params, cell, out_dir, lib):
    out_dir = Path(out_dir)
    return {"lib": lib, "pcell": pcell, "params": {k: str(v) for k, v in params.items()}, "cell": cell,
            "out": str(out_dir / f"{cell}.gds"), "meta": str(out_dir / f"{cell}.json")}


def _drawn(request):
    """The meta of a variant already drawn into the folder with the same PCell and parameters, else None."""
    gds, meta = Path(request["out"]), Path(request["meta"])
    if not (gds.is_file() and meta.is_file()):
        return None
    try:
        found = json.loads(meta.read_text())
    except (OSError, ValueError):
        return None
    same = all(found.get(key) == request[key] for key in ("lib", "pcell", "params", "cell"))
    return found if same else None


def generate_many(requests, timeout=300):
    """Draws the PCell variants of requests (from _request) that the folder does not hold yet, all in one
    `klayout -zz` run, and returns their metas in order."""
    missing = [request for request in requests if _drawn(request) is None]
    if missing:
        for request in missing:
            Path(request["out"]).parent.mkdir(parents=True, exist_ok=True)
            for stale in (request["out"], request["meta"]):
                Path(stale).unlink(missing_ok=True)
        # The kit's PCell library writes a preprocessed module to the temporary folder under a fixed name and
        # removes it after the import, so two klayout runs at once (the fault builds run in parallel) can remove
        # each other's file. Each run gets its own temporary folder.
        scratch = tempfile.TemporaryDirectory(prefix="pcell_gen_")
        env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), TMPDIR=scratch.name)
        command = ["klayout", "-zz", "-rd", f"technology={kit.technology()}", "-rd", f"requests={json.dumps(missing)}",
                   "-r", str(GENERATOR)]
        names = ", ".join(f"{r['pcell']} {r['params']}" for r in missing)
        try:
            run = subprocess.run(command, env=env, capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError as err:
            raise PCellError(f"klayout not found: {err}") from err
        except subprocess.TimeoutExpired as err:
            raise PCellError(f"klayout did not finish {names} within {timeout} s") from err
        finally:
            scratch.cleanup()
        errors = [line for line in (run.stdout + run.stderr).splitlines() if "ERROR" in line or "Traceback" in line]
        absent = [r for r in missing if not (Path(r["out"]).is_file() and Path(r["meta"]).is_file())]
        if run.returncode != 0 or errors or absent:
            detail = "\n".join(errors[:8]) or run.stderr.strip()[-2000:]
            raise PCellError(f"PCell {names} failed to generate (exit {run.returncode}):\n{detail}")
    return [json.loads(Path(request["meta"]).read_text()) for request in requests]


def generate(pcell, params, cell, out_dir, lib="SG13_dev", timeout=120):
    """Draws one PCell variant with `klayout -zz` into out_dir/cell.gds and reads back its pins; a variant that
    the folder already holds with the same parameters is read, not drawn again."""
    return generate_many([_request(pcell, params, cell, out_dir, lib)], timeout)[0]


def prefetch(variants, out_dir, lib="SG13_dev"):
    """Draws (pcell, params, cell) variants into out_dir in one klayout run, so that a generator that asks for them
    one by one later finds them drawn."""
    generate_many([_request(pcell, params, cell, out_dir, lib) for pcell, params, cell in variants])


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
