"""Description and sizing record tests."""

import shutil
from pathlib import Path

import pytest

from topkern.build import build
from topkern.cells.base import Cell, DescriptionError, Device, Port, Row, Unit
from topkern.cells import engine
from topkern.cells.engine import TOPOLOGY, describe
from topkern.design import RecordError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def nmos(w=1.0, l=1.0, fingers=1):
    return Device("MX", "nmos", w, l, fingers, "d", "g", "s", "vss")


@pytest.mark.parametrize("length", [0.13, 10.0])
def test_length_at_the_model_bounds_is_taken(length):
    print(f"L = {length} um at a bound of the model range", flush=True)
    assert nmos(l=length).l == length


@pytest.mark.parametrize("length,bound", [(10.01, "10.0 um"), (0.12, "0.13 um"), (12.0, "10.0 um")])
def test_length_past_the_model_range_is_refused(length, bound):
    print(f"L = {length} um must be refused", flush=True)
    with pytest.raises(DescriptionError, match="model range") as error:
        nmos(l=length)
    assert bound in str(error.value)


@pytest.mark.parametrize("width,fingers", [(0.15, 1), (10.0, 1), (0.3, 2)])
def test_finger_width_at_the_bounds_is_taken(width, fingers):
    print(f"W = {width} um in {fingers} fingers at a bound", flush=True)
    assert nmos(w=width, fingers=fingers).finger_w == pytest.approx(width / fingers)


@pytest.mark.parametrize("width,fingers", [(0.145, 1), (0.29, 2), (10.005, 1), (0.1, 1)])
def test_finger_width_past_the_model_range_is_refused(width, fingers):
    print(f"W = {width} um in {fingers} fingers must be refused", flush=True)
    with pytest.raises(DescriptionError, match="finger width"):
        nmos(w=width, fingers=fingers)


def test_unplaced_finger_is_refused():
    print("a device with a finger that no row places", flush=True)
    device = nmos(w=2.0, fingers=2)
    cell = Cell("c", [Port("d", "inout")], [device], rows=[Row("nmos", [Unit("MX")])])
    with pytest.raises(DescriptionError, match="2 fingers but 1 are placed"):
        cell.check()


def test_engine_describes_every_device():
    print("engine description from the committed sizing record", flush=True)
    cell = describe(ROOT / "design" / "engine.toml")
    assert {engine.series_names(name, 1)[-1] for name in (d.name for d in cell.devices)
            if engine.role(name) != "series_unit"} == {entry[0] for entry in TOPOLOGY}
    assert cell.device("N3SA").g == cell.device("N3SB").g == cell.device("N3D").g == "n3"
    assert cell.device("N3SA").w == cell.device("N3D").w
    assert cell.device("N3SA").l == cell.device("N3D").l


def test_missing_record_entry_names_the_device():
    print("a record without M1", flush=True)
    with pytest.raises(RecordError, match="device M1"):
        describe(CASES / "engine_missing_m1.toml")


def test_missing_record_names_the_file(tmp_path):
    print("a record that does not exist", flush=True)
    with pytest.raises(RecordError, match="nothing.toml"):
        describe(tmp_path / "nothing.toml")


def test_garbled_record_leaves_built_views(tmp_path, monkeypatch):
    print("build with a garbled design/engine.toml", flush=True)
    (tmp_path / "design").mkdir()
    shutil.copy(CASES / "garbled_engine.toml", tmp_path / "design" / "engine.toml")
    built = tmp_path / "build" / "cells" / "gabor_engine.spice"
    built.parent.mkdir(parents=True)
    built.write_text("* earlier build\n")
    gds = tmp_path / "build" / "gds" / "gabor_engine.gds"
    gds.parent.mkdir(parents=True)
    gds.write_bytes(b"earlier")
    monkeypatch.chdir(tmp_path)

    with pytest.raises(RecordError, match=r"design/engine.toml is not valid TOML"):
        build(out=Path("build"), report=lambda line: print(line, flush=True))
    assert built.read_text() == "* earlier build\n"
    assert gds.read_bytes() == b"earlier"
    print("earlier views are untouched", flush=True)


def test_series_device_is_a_chain_of_units(tmp_path):
    print("N1D as three units in series", flush=True)
    from topkern.sizing import write_first

    record = write_first(tmp_path / "engine.toml")
    text = record.read_text()
    old = "[device.N1D]\nw = 0.6\nl = 10\nfingers = 2\n"
    assert old in text
    record.write_text(text.replace(old, "[device.N1D]\nw = 0.3\nl = 10\nfingers = 1\nseries = 3\n", 1))
    cell = describe(record)
    units = [cell.device(name) for name in ("N1DS1", "N1DS2", "N1D")]
    assert [unit.s for unit in units] == ["vss", "n1d_x1", "n1d_x2"]
    assert [unit.d for unit in units] == ["n1d_x1", "n1d_x2", "z1"]
    assert {unit.g for unit in units} == {"n1"}
    assert engine.role("N1DS2") == "series_unit" and engine.role("N1D") == "nmos_mirror"


def test_odd_one_finger_stacks_are_refused(tmp_path):
    print("N3D, N3SA and N3SB as three units of one finger, which two rows cannot split", flush=True)
    from topkern.sizing import write_first

    record = write_first(tmp_path / "engine.toml")
    record.write_text(record.read_text().replace("series = 2\n", "series = 3\n"))
    with pytest.raises(DescriptionError, match="array n3: one-finger devices N3SA, N3D, N3SB"):
        describe(record)


def test_a_stack_of_two_fingers_is_refused(tmp_path):
    print("N1D as three units in series of two fingers each", flush=True)
    from topkern.sizing import write_first

    record = write_first(tmp_path / "engine.toml")
    record.write_text(record.read_text().replace("[device.N1D]\n", "[device.N1D]\nseries = 3\n", 1))
    with pytest.raises(DescriptionError, match="device N1D: a device of 3 units in series is drawn as one stack, "
                                               "one finger wide, but the record gives it 2 fingers"):
        describe(record)


@pytest.mark.parametrize("length,refused", [(10.0, False), (10.01, True)])
def test_a_stack_unit_past_the_model_range_is_refused(tmp_path, length, refused):
    print(f"the record's N3 stacks in units of {length} um", flush=True)
    text = (ROOT / "design" / "engine.toml").read_text()
    assert text.count("l = 9.5\n") == 3
    record = tmp_path / "engine.toml"
    record.write_text(text.replace("l = 9.5\n", f"l = {length}\n"))
    if not refused:
        assert describe(record).device("N3DS1").l == length
        return
    with pytest.raises(DescriptionError, match=r"device N3[A-Z]*S1: L = 10.01 um lies outside the model range"):
        describe(record)


@pytest.mark.parametrize("entry,value,message", [
    ("series", "0", "device N3D has series = 0, which is not a whole number of at least 1"),
    ("series", "-2", "device N3D has series = -2, which is not a whole number of at least 1"),
    ("l", "-9.5", "device N3D has l = -9.5, which is not a positive number of um"),
])
def test_a_stack_with_no_units_or_a_negative_length_is_refused(tmp_path, entry, value, message):
    print(f"N3D with {entry} = {value}", flush=True)
    text = (ROOT / "design" / "engine.toml").read_text()
    block = "[device.N3D]\nw = 0.3\nl = 9.5\nfingers = 1\nseries = 2\n"
    assert block in text
    changed = block.replace(f"\n{entry} = {'9.5' if entry == 'l' else '2'}\n", f"\n{entry} = {value}\n")
    assert changed != block
    record = tmp_path / "engine.toml"
    record.write_text(text.replace(block, changed))
    with pytest.raises(RecordError, match=message):
        describe(record)
