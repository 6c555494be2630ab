import re

import pytest

import layout.merge as merge

CASE = "tests/cases/fingers.spice"


def devices(text):
    return [line for line in text.splitlines() if line.startswith("XM")]


def value(line, key):
    return merge.number(re.search(rf"\b{key}=(\S+)", line).group(1))


def test_fingers_joined_with_their_areas():
    text, fingers, count = merge.merge(open(CASE).read(), 1)
    assert (fingers, count) == (4, 2)
    nmos = next(line for line in devices(text) if "sg13_lv_nmos" in line)
    assert nmos.split()[1:5] == ["out", "in", "vss", "vss"]
    assert "ng=2" in nmos
    assert value(nmos, "w") == pytest.approx(2e-6)
    # the second finger is written source first, so its areas change sides
    assert value(nmos, "ad") == pytest.approx(0.68e-12)
    assert value(nmos, "as") == pytest.approx(0.38e-12)
    assert value(nmos, "pd") == pytest.approx(5.36e-6)
    assert value(nmos, "ps") == pytest.approx(2.76e-6)


def test_dummy_and_floating_body_dropped():
    text, _, _ = merge.merge(open(CASE).read(), 1)
    assert "a_100_200#" not in text
    assert not any(line.split()[1:5] == ["vss"] * 4 for line in devices(text))
    assert "C0 out vss 1.5f" in text and "C1 in out 0.25f" in text
    assert "X4 in out vss rppd" in text


def test_unexpected_floating_node_fails():
    with pytest.raises(merge.NetlistError):
        merge.merge(open(CASE).read(), 2)


def test_garbled_value_fails():
    garbled = open(CASE).read().replace("ad=0.34p pd=2.68u as=0.19p", "ad=0.34q pd=2.68u as=0.19p")
    with pytest.raises(merge.NetlistError):
        merge.merge(garbled, 1)


def test_merged_input_fails():
    merged = open(CASE).read().replace("w=2u l=0.3u", "w=2u l=0.3u m=4")
    with pytest.raises(merge.NetlistError):
        merge.merge(merged, 1)
