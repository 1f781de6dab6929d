"""Kit cells copied into run folders"""

import threading

import pytest

from nenuphar import kit

INVERTER = "INVx1_ASAP7_75t_R"


def test_inverter_copied_with_osdi_device_names(tmp_path):
    path = kit.cells([INVERTER], tmp_path / "kit.sp")
    text = path.read_text()
    devices = [line for line in text.splitlines() if line[:1] in ("M", "m", "N", "n")]
    print(text)
    assert text.count(".SUBCKT") == 1 and text.count(".ENDS") == 1
    assert len(devices) == 2 and all(line.startswith("NM") for line in devices)
    assert not any("w=" in line.lower() for line in devices)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(KeyError):
        kit.cells(["nokit_inverter"], tmp_path / "kit.sp")


def test_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "LIBRARY", str(tmp_path / "nokit.cdl"))
    with pytest.raises(FileNotFoundError):
        kit.cells([INVERTER], tmp_path / "kit.sp")


def test_reader_beside_writers_never_sees_a_partial_file(tmp_path):
    path = kit.cells([INVERTER], tmp_path / "kit.sp")
    whole = path.read_text()
    seen, stop = [], threading.Event()

    def read():
        while not stop.is_set():
            seen.append(path.read_text())

    def write():
        for _ in range(40):
            kit.cells([INVERTER], path)

    reader = threading.Thread(target=read)
    writers = [threading.Thread(target=write) for _ in range(4)]
    reader.start()
    for writer in writers:
        writer.start()
    for writer in writers:
        writer.join()
    stop.set()
    reader.join()
    print(f"{len(seen)} reads beside 160 writes")
    assert seen and all(text == whole for text in seen)
    assert sorted(item.name for item in tmp_path.iterdir()) == ["kit.sp"]
