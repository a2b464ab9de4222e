# ---------------------------------------------------------------------------------------------------
# test_net_caps.py : the core's wiring capacitance a net
# ---------------------------------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import net_caps  # noqa: E402
from net_caps import NetlistError  # noqa: E402

CASES = ROOT / "tests" / "cases"
F = 1e-15


def caps(name):
    return net_caps.net_caps((CASES / name).read_text())


def test_known_sums():
    c = caps("net_caps_ok.spice")
    # IP: 10 to VSS, 2 to QP, 1 to head_i
    assert net_caps.total(c, "IP") == pytest.approx(13.0 * F, abs=1e-20)
    # IN: 12 to node 0, 0.5 to QN, 1 to head_i on a continued line
    assert net_caps.total(c, "IN") == pytest.approx(13.5 * F, abs=1e-20)
    assert net_caps.total(c, "head_i") == pytest.approx(22.0 * F, abs=1e-20)
    assert c["in"]["ground"] == pytest.approx(12.0 * F, abs=1e-20)


def test_coupling_counted_on_both_nets():
    c = caps("net_caps_ok.spice")
    assert c["ip"]["qp"] == pytest.approx(2.0 * F, abs=1e-20)
    assert c["qp"]["ip"] == pytest.approx(2.0 * F, abs=1e-20)
    assert net_caps.total(c, "QP") == pytest.approx(12.95 * F, abs=1e-20)


def test_ground_to_ground_and_devices_ignored():
    c = caps("net_caps_ok.spice")
    assert "0" not in c and "vss" not in c
    assert net_caps.total(c, "xci_xn") == pytest.approx(3.2 * F, abs=1e-20)


def test_differences_sign_and_state():
    rows = net_caps.report(caps("net_caps_ok.spice"))
    found = {r.split()[1]: r for r in rows if r.startswith(("I-Q", "P-N"))}
    assert "+0.050" in found["IP-QP"] and found["IP-QP"].endswith("met")
    assert "-0.500" in found["IP-IN"] and found["IP-IN"].endswith("missed")
    assert "+1.000" in found["head"]


def test_difference_in_both_orders():
    text = (CASES / "net_caps_ok.spice").read_text()
    swapped = text.replace("Cw0 IP VSS 10f", "Cw0 IP VSS 10.95f").replace("Cw3 QP VSS 10.95f", "Cw3 QP VSS 10f")
    rows = net_caps.report(net_caps.net_caps(swapped))
    row = [r for r in rows if "IP-QP" in r][0]
    assert "+1.950" in row and row.endswith("missed")
    rows = net_caps.report(net_caps.net_caps(text.replace("Cw0 IP VSS 10f", "Cw0 IP VSS 8f")))
    row = [r for r in rows if "IP-QP" in r][0]
    assert "-1.950" in row and row.endswith("missed")


def test_garbled_value_fails():
    with pytest.raises(NetlistError):
        caps("net_caps_garbled.spice")
    assert net_caps.main(["net_caps.py", str(CASES / "net_caps_garbled.spice")]) == 1


def test_missing_net_fails():
    with pytest.raises(NetlistError):
        net_caps.report(caps("net_caps_missing.spice"))
    assert net_caps.main(["net_caps.py", str(CASES / "net_caps_missing.spice")]) == 1


def test_missing_file_and_subcircuit_fail(tmp_path):
    assert net_caps.main(["net_caps.py", str(tmp_path / "none.spice")]) == 1
    with pytest.raises(NetlistError):
        net_caps.net_caps((CASES / "net_caps_ok.spice").read_text(), "other")


def test_capacitor_line_with_extra_words_fails():
    with pytest.raises(NetlistError):
        net_caps.net_caps(".subckt qvco_core IP\nC1 IP VSS 1f m=2\n.ends\n")
