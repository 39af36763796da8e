import pytest

from aldex.merge_fingers import NetlistError, merge


def devices(lines):
    out = {}
    for line in lines:
        if line.startswith("XF"):
            words = line.split()
            params = dict(word.split("=") for word in words[6:])
            out[tuple(words[1:5])] = {key: float(value) for key, value in params.items()}
    return out


def read_case():
    with open("tests/cases/fingers.spice") as case:
        return case.read().splitlines()


def test_parallel_fingers_join_with_their_areas_per_net():
    merged = devices(merge(read_case()))
    # X0 and X1 are one device of two fingers, drawn in opposite directions
    pair = merged[("A", "G", "m", "VSS")]
    assert pair["W"] == 5 and pair["m"] == 2 and pair["mult"] == 2 and pair["L"] == 0.15
    # per copy: on A (1 + 1) / 2, on m (2 + 2) / 2
    assert pair["ad"] == 1 and pair["as"] == 2
    assert pair["pd"] == 4 and pair["ps"] == 6


def test_other_devices_stay_apart_and_suffixes_read():
    lines = merge(read_case())
    merged = devices(lines)
    assert merged[("B", "G", "m", "VSS")]["m"] == 1
    dummy = merged[("VSS", "VSS", "VSS", "VSS")]
    assert dummy["ad"] + dummy["as"] == 501  # 1 + 0.5k, one copy
    assert "X4 A B VSS sky130_fd_pr__res_high_po_0p69 l=13.67" in lines
    assert "C0 A VSS 1.5e-15" in lines
    assert lines[-1] == ".ends pair"


def test_garbled_size_fails():
    lines = [line.replace("w=5 ", "w=five ", 1) if line.startswith("X2") else line for line in read_case()]
    with pytest.raises(NetlistError):
        merge(lines)


def test_missing_subckt_fails():
    with pytest.raises(NetlistError):
        merge([line for line in read_case() if not line.startswith(".subckt")])
