# ============================================================================
# test_stress.py   Device list, stress include and peak reading
# ============================================================================

from pathlib import Path

import pytest

from boxtone.stress import (PEAKS, Device, device_peaks, devices_under, include_text, pairs_of,
                            read_list, write)

CASES = Path(__file__).parent / "cases"
BENCH = CASES / "stress_bench.spice"
KIT   = {"cap_cmim", "rppd", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


# ----------------------------------------------------------------------------
# Device list from a small netlist
# ----------------------------------------------------------------------------

EXPECTED = [
    ("xdut.xcore.x0",      "core", "lv", "xdut.xcore.gate",            "vdd"),
    ("xdut.xcore.x1",      "core", "lv", "xdut.xcore.gate",            "0"),
    ("xdut.xcore.x2",      "core", "lv", "xdut.xcore.xarray.xb0.mid",  "0"),
    ("xdut.xcore.x3",      "core", "hv", "out",                        "xdut.xcore.xarray.xb0.mid"),
    ("xdut.xcore.x4",      "core", "lv", "0",                          "0"),
    ("xdut.xbias.xmdiode", "bias", "hv", "xdut.vcas",                  "xdut.xbias.upper[0]"),
    ("xdut.xbias.xmfloor", "bias", "hv", "0",                          "vbias"),
]


def test_device_nets_of_small_netlist():
    devices = devices_under("xdut", [BENCH], KIT)
    assert [tuple(device) for device in devices] == EXPECTED


def test_reference_outside_dut_is_not_judged():
    devices = devices_under("xdut", [BENCH], KIT)
    assert not any(device.name.startswith("xreference") for device in devices)
    assert len(devices_under("xreference", [BENCH], KIT)) == 2


def test_unknown_cell_fails(tmp_path):
    netlist = tmp_path / "bench.spice"
    netlist.write_text(BENCH.read_text().replace("cap_cmim", "cap_unknown"))
    with pytest.raises(ValueError, match="cap_unknown"):
        devices_under("xdut", [netlist], KIT)


def test_missing_instance_fails():
    with pytest.raises(ValueError, match="xmissing"):
        devices_under("xmissing", [BENCH], KIT)


def test_include_saves_each_net_once():
    pairs = pairs_of(devices_under("xdut", [BENCH], KIT))
    text = include_text(pairs, "0123456789abcdef", "stress.inc")

    saved = [field for line in text.splitlines() if line.startswith((".save", "+"))
             for field in line.split()[1:]]
    assert sorted(saved) == sorted(
        f"v({net})" for net in ("vdd", "vbias", "out", "xdut.vcas", "xdut.xcore.gate",
                                "xdut.xcore.xarray.xb0.mid", "xdut.xbias.upper[0]"))
    assert 'vecmax(abs(v("vdd") - v("xdut.xcore.gate")))' in text
    assert 'vecmax(abs(0 - v("vbias")))' in text
    assert 'v("xdut.xbias.upper[0]")' in text
    assert len(pairs) == 6


# ----------------------------------------------------------------------------
# Peaks as the run writes them
# ----------------------------------------------------------------------------

def lv(name, drain, source="0"):
    return Device(name, "core", "lv", drain, source)


def hv(name, drain, source):
    return Device(name, "core", "hv", drain, source)


def write_run(folder, devices, peaks):
    """Device list as make writes it, and a peaks file as ngspice writes it from the include."""
    pairs = write(devices, folder / "stress")
    _, stamp = read_list(folder / "stress.csv")
    lines = [f"stress {stamp} {len(pairs)}"]
    lines += [f"{number} {peaks[pair]}" for number, pair in enumerate(pairs) if pair in peaks]
    (folder / PEAKS).write_text("\n".join(lines) + "\n")
    return folder / "stress.csv", folder / PEAKS


def worst_of(devices, kind):
    return max((value, device.name) for device, value in devices if device.kind == kind)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_both_orders(tmp_path, order):
    devices = [lv("xa", "n1"), lv("xb", "n2"), hv("xc", "d", "n1"), hv("xd", "d", "n2")][::order]
    peaks = {("0", "n1"): 1.2, ("0", "n2"): 1.5, ("d", "n1"): 2.9, ("d", "n2"): 2.4}
    result = device_peaks(*write_run(tmp_path, devices, peaks))

    assert worst_of(result, "lv") == (1.5, "xb")
    assert worst_of(result, "hv") == (2.9, "xc")


def test_device_shorted_to_ground_reads_zero(tmp_path):
    devices = [lv("xa", "n1"), lv("xtie", "0")]
    result = device_peaks(*write_run(tmp_path, devices, {("0", "n1"): 1.1}))
    assert dict((device.name, value) for device, value in result) == {"xa": 1.1, "xtie": 0.0}


def test_missing_pair_fails(tmp_path):
    devices = [lv("xa", "n1"), lv("xb", "n2")]
    paths = write_run(tmp_path, devices, {("0", "n1"): 1.2})
    with pytest.raises(ValueError, match="no peak"):
        device_peaks(*paths)


def test_net_missing_from_run_fails(tmp_path):
    # ngspice echoes an empty value when the vector of a net does not exist
    devices = [lv("xa", "n1"), lv("xb", "n2")]
    list_path, peaks_path = write_run(tmp_path, devices, {("0", "n1"): 1.2, ("0", "n2"): 1.5})
    peaks_path.write_text(peaks_path.read_text().replace("1 1.5", "1 "))
    with pytest.raises(ValueError, match="missing from the run"):
        device_peaks(list_path, peaks_path)


def test_peaks_of_another_list_fail(tmp_path):
    list_path, peaks_path = write_run(tmp_path, [lv("xa", "n1")], {("0", "n1"): 1.2})
    list_path.write_text(list_path.read_text().replace("xa", "xz"))
    with pytest.raises(ValueError, match="not written from this device list"):
        device_peaks(list_path, peaks_path)
