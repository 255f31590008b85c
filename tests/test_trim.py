import pytest

from nahvel import trim


def test_round_trip_keeps_order(tmp_path):
    entries = list(range(16))
    path = tmp_path / "table.svh"
    path.write_text(trim.text(entries, "a test"))
    assert trim.read(path) == entries
    path.write_text(trim.text(entries[::-1], "a test"))
    assert trim.read(path) == entries[::-1]


def test_entry_zero_is_the_low_nibble(tmp_path):
    path = tmp_path / "table.svh"
    path.write_text("localparam logic [63:0] TRIM_RESET = 64'h000000000000000a;\n")
    assert trim.read(path)[0] == 10
    assert trim.read(path)[15] == 0


def test_garbled_or_missing_table_fails(tmp_path):
    path = tmp_path / "table.svh"
    path.write_text("localparam logic [63:0] TRIM_RESET = 64'h12;\n")
    with pytest.raises(trim.TableError):
        trim.read(path)
    with pytest.raises(trim.TableError):
        trim.read(tmp_path / "missing.svh")
    with pytest.raises(trim.TableError):
        trim.text([3] * 15, "a test")


def test_pump_current_units():
    assert trim.pump_current(0) == pytest.approx(64e-6)
    assert trim.pump_current(15) == pytest.approx(184e-6)
    with pytest.raises(trim.TableError):
        trim.pump_current(16)
