import json
import re
import shutil
import sys

import klayout.db as kdb
import pytest

from cells import write_netlists
from ishlay import electromigration, params
from ishlay.layout.tech import Technology
from tests.conftest import ROOT, run

DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) npn13G2 Nx=(\d+) le=0.9u we=0.07u$")
RESISTOR = re.compile(r"^X(\S+) (\S+) (\S+) VSS rppd w=(\S+)u l=(\S+)u b=0$")
KIND = {"IREF": "reference", "IOUT": "output", "VSS": "dummy"}
LAYERS = ("Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Via2.drawing", "Metal3.drawing", "Metal1.text",
          "Metal3.text", "EmWind.drawing", "PolyRes.drawing")


def generate(build, *options):
    return run([sys.executable, "layout/hbt_mirror.py", "--build", str(build), *options])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The mirror from the committed parameters, beside the hbt_array and its guard ring."""
    build = tmp_path_factory.mktemp("mirror")
    for script in ("layout/hbt_array.py", "layout/guard_ring.py", "layout/hbt_mirror.py"):
        result = run([sys.executable, script, "--build", str(build)])
        assert result.returncode == 0, result.stderr
    return build


# LAYOUT AND NETLIST READERS

def netlist_devices(text):
    """(kind, collector, base, emitter, Nx, resistor ends, resistor w and l in nm) of every device left to right."""
    body = text.split(".subckt hbt_mirror IREF IOUT BASE VSS", 1)[1].split(".ends", 1)[0]
    lines = [line for line in body.splitlines() if line.strip() and not line.startswith("*")]
    assert len(lines) % 2 == 0
    found = []
    for device, resistor in zip(lines[::2], lines[1::2]):
        q, r = DEVICE.match(device), RESISTOR.match(resistor)
        assert q and r, f"unexpected lines {device!r}, {resistor!r}"
        assert q[5] == "VSS" and " m=" not in device + resistor
        found.append({"kind": KIND[q[2]], "nets": (q[2], q[3], q[4]), "nx": int(q[6]), "ends": (r[2], r[3]),
                      "size": (round(float(r[4]) * 1000), round(float(r[5]) * 1000))})
    return found


def layout_devices(build):
    """The same for a built hbt_mirror, every net read from the wiring and its labels."""
    tech = Technology()
    layout = kdb.Layout()
    layout.read(str(build / "gds" / "hbt_mirror.gds"))
    top = layout.cell("hbt_mirror")
    index = {name: layout.layer(*tech.gds_layer(*name.split("."))) for name in LAYERS}
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    conductors = [l2n.make_layer(index[f"{name}.drawing"], name)
                  for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")]
    for layer in conductors:
        l2n.connect(layer)
    for lower, upper in zip(conductors, conductors[1:]):
        l2n.connect(lower, upper)
    for metal, name in ((conductors[0], "Metal1.text"), (conductors[4], "Metal3.text")):
        l2n.connect(metal, l2n.make_text_layer(index[name], name))
    l2n.extract_netlist()

    def net(layer, point):
        found = l2n.probe_net(conductors[layer], kdb.DPoint(point.x * layout.dbu, point.y * layout.dbu))
        assert found is not None
        return found.name or f"internal{found.cluster_id}"

    def count(instance, layer):
        return kdb.Region(instance.cell.begin_shapes_rec(index[layer])).merged().count()

    instances = sorted(top.each_inst(), key=lambda instance: instance.trans.disp.x)
    devices = [i for i in instances if count(i, "EmWind.drawing")]
    resistors = [i for i in instances if count(i, "PolyRes.drawing")]
    assert len(devices) == len(resistors)
    pins = json.loads((build / "pcells" / f"{devices[0].cell.name}.json").read_text())["pins"]
    found = []
    for device, resistor in zip(devices, resistors):
        nets = []
        for pin, layer in (("C", 0), ("B", 0), ("E", 2)):
            (x0, y0), (x1, y1) = pins[pin][0]["xy"]
            nets.append(net(layer, device.trans * kdb.Point((x0 + x1) // 2, (y0 + y1) // 2)))
        body = kdb.Region(resistor.cell.begin_shapes_rec(index["PolyRes.drawing"])).bbox()
        ends = sorted(kdb.Region(resistor.cell.begin_shapes_rec(index["Metal1.drawing"])).merged().each(),
                      key=lambda polygon: polygon.bbox().bottom)
        assert len(ends) == 2
        top_end, bottom_end = (net(0, resistor.trans * end.bbox().center()) for end in reversed(ends))
        found.append({"kind": KIND.get(nets[0]), "nets": tuple(nets), "nx": count(device, "EmWind.drawing"),
                      "ends": (top_end, bottom_end), "size": (body.width(), body.height())})
    return found


def check_wiring(devices):
    """Every active device's emitter on its own resistor, every dummy and resistor foot on VSS."""
    emitters = []
    for device in devices:
        _, base, emitter = device["nets"]
        assert device["ends"][1] == "VSS"
        if device["kind"] == "dummy":
            assert (base, emitter, device["ends"][0]) == ("VSS", "VSS", "VSS")
            continue
        assert base == "BASE" and emitter == device["ends"][0]
        assert emitter not in ("IREF", "IOUT", "BASE", "VSS")
        emitters.append(emitter)
    assert len(set(emitters)) == len(emitters)


# BUILT SIZE AND ONE OTHER
def test_committed_parameters_are_fourteen_outputs_of_one_emitter():
    values = params.hbt_mirror(params.load())
    assert (values.ratio, values.nx, values.w_um, values.l_um) == (14, 1, 3.0, 13.0)
    order = params.mirror_order(values.ratio)
    assert order[0] == order[-1] == "dummy" and order[len(order) // 2] == "reference"


def test_bench_drives_no_more_than_the_design_current():
    table = params.load()
    assert params.mirror_bench(table).iref_ma <= params.hbt_mirror(table).current_ma


def test_built_netlist_and_layout_agree(built):
    values = params.hbt_mirror(params.load())
    drawn = layout_devices(built)
    written = netlist_devices(write_netlists.hbt_mirror(values))
    assert len(drawn) == len(written) == values.ratio + 3
    check_wiring(drawn)
    check_wiring(written)
    order = params.mirror_order(values.ratio)
    assert [d["kind"] for d in drawn] == [d["kind"] for d in written] == order
    assert [d["nx"] for d in drawn] == [d["nx"] for d in written] == [values.nx] * len(order)
    size = (round(values.w_um * 1000), round(values.l_um * 1000))
    assert [d["size"] for d in drawn] == [d["size"] for d in written] == [size] * len(order)


@pytest.mark.parametrize("ratio,nx", [(6, 1), (2, 4)])
def test_netlist_and_layout_agree_for_other_sizes(tmp_path, ratio, nx):
    result = generate(tmp_path, "--ratio", str(ratio), "--nx", str(nx))
    assert result.returncode == 0, result.stderr
    values = params.hbt_mirror(params.load())._replace(ratio=ratio, nx=nx)
    drawn = layout_devices(tmp_path)
    written = netlist_devices(write_netlists.hbt_mirror(values))
    check_wiring(drawn)
    order = params.mirror_order(ratio)
    assert [d["kind"] for d in drawn] == [d["kind"] for d in written] == order
    assert [d["nx"] for d in drawn] == [d["nx"] for d in written] == [nx] * (ratio + 3)
    assert [d["size"] for d in drawn] == [d["size"] for d in written]


# CURRENT PATHS
def current_paths(build):
    """Width of the IOUT bus and the VSS strap (nm), the cuts of every device's paths, and the x of every Via1 on
    the ring's lower side."""
    tech = Technology()
    layout = kdb.Layout()
    layout.read(str(build / "gds" / "hbt_mirror.gds"))
    top = layout.cell("hbt_mirror")

    def shapes(name, cell=top):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.gds_layer(*name.split(".")))))

    metal3 = shapes("Metal3.drawing").merged()
    via1, via2 = shapes("Via1.drawing"), shapes("Via2.drawing")
    labels = {text.string: text for text in kdb.Texts(top.begin_shapes_rec(
        layout.layer(*tech.gds_layer("Metal3", "text")))).each()}
    lines = {}
    for net in ("IOUT", "IREF", "VSS"):
        point = labels[net].bbox().center()
        lines[net] = kdb.Region([p for p in metal3.each() if p.inside(point)])
    widths = {net: lines[net].bbox().height() for net in ("IOUT", "VSS")}
    assert all(lines[net].count() == 1 and lines[net][0].is_box() for net in widths)

    instances = sorted(top.each_inst(), key=lambda instance: instance.trans.disp.x)
    devices = [i for i in instances if not shapes("EmWind.drawing", i.cell).is_empty()]
    resistors = [i for i in instances if not shapes("PolyRes.drawing", i.cell).is_empty()]
    cuts = []
    for device, resistor in zip(devices, resistors):
        span = kdb.Region(kdb.Box(device.bbox().left, top.bbox().bottom, device.bbox().right, top.bbox().top))
        emitter_top = shapes("Metal2.drawing", device.cell).transformed(device.trans).bbox().top
        ends = sorted(shapes("Metal1.drawing", resistor.cell).transformed(resistor.trans).each(),
                      key=lambda polygon: polygon.bbox().bottom)
        found = {"collector": (via1 & span).inside(kdb.Region(kdb.Box(
                     device.bbox().left, emitter_top, device.bbox().right, device.bbox().top))).count(),
                 "resistor top": via1.inside(kdb.Region(ends[1])).count(),
                 "resistor foot": via1.inside(kdb.Region(ends[0])).count()}
        for net in ("IOUT", "IREF", "VSS"):
            found[net] = (via2 & span).inside(lines[net]).count()
        cuts.append(found)
    ring_label = next(text for text in kdb.Texts(top.begin_shapes_rec(
        layout.layer(*tech.gds_layer("Metal1", "text")))).each() if text.string == "VSS")
    ring = kdb.Region([p for p in shapes("Metal1.pin").each() if p.inside(ring_label.bbox().center())])
    joins = [cut.bbox().center().x for cut in via1.inside(ring).each()]
    spans = [(d.bbox().left, d.bbox().right) for d in devices]
    return widths, cuts, joins, spans


@pytest.mark.parametrize("options", [[], ["--ratio", "6"], ["--ratio", "2", "--nx", "4"]],
                         ids=["committed", "ratio_6", "ratio_2_nx_4"])
def test_every_path_carries_its_current_with_the_margin(tmp_path, options):
    result = generate(tmp_path, *options)
    assert result.returncode == 0, result.stderr
    report = json.loads((tmp_path / "gds" / "hbt_mirror.json").read_text())
    values = params.hbt_mirror(params.load())
    device_ma = values.margin * values.current_ma
    widths, cuts, joins, spans = current_paths(tmp_path)

    assert electromigration.line_limit("Metal3", widths["IOUT"]) >= report["ratio"] * device_ma
    assert electromigration.line_limit("Metal3", widths["VSS"]) >= (report["ratio"] + 1) * device_ma
    needed = {layer: electromigration.cut_count(layer, device_ma) for layer in ("Via1", "Via2")}
    for kind, found in zip(report["order"], cuts):
        if kind == "dummy":
            assert found["IOUT"] == found["IREF"] == found["VSS"] == 0
            continue
        assert min(found["collector"], found["resistor top"], found["resistor foot"]) >= needed["Via1"]
        assert found["VSS"] >= needed["Via2"]
        assert found["IOUT" if kind == "output" else "IREF"] >= needed["Via2"]

    # the strap meets the ring below the reference only
    reference = spans[report["order"].index("reference")]
    inner = [x for x in joins if spans[0][1] < x < spans[-1][0]]
    assert inner and all(reference[0] < x < reference[1] for x in inner)


def test_committed_netlist_is_the_written_one():
    committed = (ROOT / "cells" / "hbt_mirror.spice").read_text()
    assert committed == write_netlists.hbt_mirror(params.hbt_mirror(params.load()))


# BAD PARAMETERS
@pytest.mark.parametrize("options,message", [
    (["--ratio", "5"], "ratio must be even"),
    (["--ratio", "0"], "ratio must be an integer from 2 to 40"),
    (["--nx", "11"], "unit_nx must be an integer from 1 to 10"),
], ids=["odd_ratio", "no_outputs", "nx_11"])
def test_bad_override_stops_the_generator(tmp_path, options, message):
    result = generate(tmp_path, *options)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "gds" / "hbt_mirror.gds").exists()


@pytest.mark.parametrize("change,message", [
    ({"resistor_w_um": 7.0}, "does not fit under a device"),
    ({"resistor_l_um": 13.001}, "multiple of 5 nm"),
    ({"unit_nx": "1"}, "unit_nx must be an integer"),
    ({"current_margin": 0.5}, "current_margin must be a number from 1 to 10"),
    ({"unit_current_ma": 0}, "unit_current_ma must be a number above 0"),
    ({"unit_current_ma": 0.5}, "2 columns a device do not carry 1 mA through the Via1"),
], ids=["resistor_too_wide", "off_grid", "nx_text", "margin_below_one", "no_current", "current_too_high"])
def test_bad_parameter_file_stops_the_generator(tmp_path, change, message):
    table = params.load()
    section = dict(table["hbt_mirror"], **change)
    lines = ["[hbt_mirror]"] + [f"{key} = {json.dumps(value)}" for key, value in section.items()]
    lines += ["[guard_ring]", f"activ_width_um = {table['guard_ring']['activ_width_um']}"]
    file = tmp_path / "params.toml"
    file.write_text("\n".join(lines) + "\n")
    result = run([sys.executable, "layout/hbt_mirror.py", "--build", str(tmp_path / "build"), "--params", str(file)])
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "build" / "gds" / "hbt_mirror.gds").exists()


# RING CHECK OF THE MAKEFILE
def make_check_ring(build, entries):
    return run(["make", "check-ring", f"BUILD={build}", f"RING_CHECKS={entries}", "BLOCK_RINGS="])


def test_ring_check_takes_a_cell_alone_and_a_ring_with_what_it_encloses(built):
    result = make_check_ring(built, "guard_ring:hbt_array hbt_mirror")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("ring check: PASS") == 2
    assert f"PASS {built}/gds/hbt_mirror.gds" in result.stdout


@pytest.mark.parametrize("entries", ["guard_ring:hbt_array hbt_array", "guard_ring:hbt_mirror hbt_mirror"],
                         ids=["cell_without_ring", "ring_smaller_than_cell"])
def test_ring_check_fails_on_either_kind_of_entry(built, entries):
    result = make_check_ring(built, entries)
    assert result.returncode != 0
    assert "ring check: FAIL" in result.stdout + result.stderr


def test_ring_check_alone_fails_without_the_mirror_ring(built, tmp_path):
    tech = Technology()
    layout = kdb.Layout()
    layout.read(str(built / "gds" / "hbt_mirror.gds"))
    top = layout.cell("hbt_mirror")
    top.shapes(layout.layer(*tech.gds_layer("Activ", "drawing"))).clear()
    (tmp_path / "gds").mkdir()
    layout.write(str(tmp_path / "gds" / "hbt_mirror.gds"))
    shutil.copy(built / "gds" / "guard_ring.gds", tmp_path / "gds")
    shutil.copy(built / "gds" / "hbt_array.gds", tmp_path / "gds")
    result = make_check_ring(tmp_path, "guard_ring:hbt_array hbt_mirror")
    assert result.returncode != 0
    assert "no closed ptap ring" in result.stdout + result.stderr
