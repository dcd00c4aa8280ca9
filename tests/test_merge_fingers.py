import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases"


def merged(path):
    cards = merge_fingers.join_continuations(path.read_text().splitlines())
    return cards, merge_fingers.merge(cards)


def devices(cards):
    return {card.split()[0]: card for card in cards if merge_fingers.parse_mos(card)}


def params(card):
    return dict(word.split("=", 1) for word in card.split()[6:])


def test_parallel_fingers_become_one_device():
    _, cards = merged(CASES / "extracted_fingers.spice")
    mos = devices(cards)
    assert sorted(mos) == ["X0", "X2", "X3"]
    first = params(mos["X0"])
    assert first["ng"] == "3"
    assert merge_fingers.value(first["w"]) == pytest.approx(3e-6)
    # X1 has its drain on S, so its source side counts on D
    assert merge_fingers.value(first["ad"]) == pytest.approx((0.19 + 0.19 + 0.19) * 1e-12)
    assert merge_fingers.value(first["as"]) == pytest.approx((0.34 + 0.19 + 0.34) * 1e-12)
    assert merge_fingers.value(first["pd"]) == pytest.approx((1.38 + 1.38 + 1.38) * 1e-6)
    assert merge_fingers.value(first["ps"]) == pytest.approx((2.68 + 1.38 + 2.68) * 1e-6)
    assert first["pre_layout"] == "0"


def test_other_lengths_models_and_cards_stay():
    _, cards = merged(CASES / "extracted_fingers.spice")
    mos = devices(cards)
    assert params(mos["X3"])["l"] == "0.5u" and params(mos["X3"])["ng"] == "1"
    assert "sg13_lv_pmos" in mos["X2"]
    assert "X5 D S cap_cmim l=5u w=5u" in cards
    assert "Cw0 D G 8.1e-17" in cards


def test_finger_order_does_not_matter():
    cards = merge_fingers.join_continuations((CASES / "extracted_fingers.spice").read_text().splitlines())
    forward = devices(merge_fingers.merge(cards))["X0"]
    body = [card for card in cards if merge_fingers.parse_mos(card)]
    reordered = [body[1], body[0]] + body[2:]
    backward = devices(merge_fingers.merge(reordered))["X1"]
    assert merge_fingers.value(params(backward)["w"]) == pytest.approx(3e-6)
    # the first finger read sets the drain, so the sides swap with it
    assert params(backward)["ad"] == params(forward)["as"]
    assert params(backward)["as"] == params(forward)["ad"]


def test_values_with_suffixes():
    assert merge_fingers.value("0.13u") == pytest.approx(0.13e-6)
    assert merge_fingers.value("2.5MEG") == pytest.approx(2.5e6)
    assert merge_fingers.value("1e-15") == pytest.approx(1e-15)
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.value("1.2x")


def test_garbled_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                             str(CASES / "extracted_garbled.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
