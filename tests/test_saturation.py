# ==============================================================================
# test_saturation.py   Known-answer tests of the saturation margins
# ==============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import measure  # noqa: E402
import saturation  # noqa: E402

CASES = os.path.join(HERE, "cases")


def printed(values, drop=None):
    """ngspice print lines for every case and device; values[device] = (vds, vdss)."""
    lines = []
    for case, _ in saturation.CASES:
        for device, kind in saturation.DEVICES:
            if (case, device) == drop:
                continue
            vds, vdss = values[device]
            probe = f"@n.x{case}.{device.lower()}.nsg13_hv_{kind}mos"
            lines.append(f"{probe}[vds] = {vds:.10e}")
            lines.append(f"{probe}[vdss] = {vdss:.10e}")
    return "\n".join(lines) + "\n"


def plain(vds=1.0, vdss=0.2):
    return {device: (vds, vdss) for device, _ in saturation.DEVICES}


def test_margin_is_vds_less_vdsat():
    values = plain()
    values["XPC1"] = (0.35, 0.15)
    table = saturation.margins(printed(values))
    assert table[("zero", "XPC1")] == pytest.approx((0.35, 0.15, 0.20))
    assert table[("zero", "XN1")][2] == pytest.approx(0.8)


def test_pmos_printed_negative_reads_as_magnitude():
    values = plain()
    values["XPM2"] = (-0.30, -0.22)
    table = saturation.margins(printed(values))
    assert table[("sink_20ua", "XPM2")][2] == pytest.approx(0.08)


@pytest.mark.parametrize("first, second", [("XPC1", "XNO"), ("XNO", "XPC1")])
def test_worst_is_the_least_margin_in_either_order(first, second):
    values = plain()
    values[first] = (0.30, 0.25)
    values[second] = (0.40, 0.25)
    margin, where = saturation.worst(saturation.margins(printed(values)))
    assert margin == pytest.approx(0.05)
    assert where[1] == first


def test_missing_device_fails():
    with pytest.raises(measure.MeasureError, match="XNC2"):
        saturation.margins(printed(plain(), drop=("source_20ua", "XNC2")))


def test_garbled_log_fails():
    with open(os.path.join(CASES, "saturation_garbled.txt")) as handle:
        text = handle.read()
    with pytest.raises(measure.MeasureError):
        saturation.margins(text)


def test_empty_table_fails():
    with pytest.raises(measure.MeasureError):
        saturation.worst({})
