"""Mismatch tests"""

import re

import numpy as np
import pytest

from montile import mismatch
from montile.mismatch import MismatchError


def netlist(count, nfin, nf=1):
    lines = [".subckt cell a b vdd vss", "* devices"]
    for index in range(count):
        lines.append(f"N{index} a b vss vss nmos_lvt l=20n nfin={nfin} nf={nf}")
    lines.append(".ends")
    return "\n".join(lines)


def offsets(text):
    return np.array([float(value) for value in re.findall(r"delvtrand=(\S+)", text)])


def test_same_seed_same_offsets():
    print("mismatch: fixed seed")
    text = netlist(20, 2)
    assert mismatch.apply(text, 7) == mismatch.apply(text, 7)
    assert mismatch.apply(text, 7) != mismatch.apply(text, 8)


def test_every_device_gets_one_offset():
    text = netlist(5, 2) + "\nNp y a vdd vdd pmos_lvt l=20n nfin=4 nf=2\nC1 y vss 1f\n"
    result = mismatch.apply(text, 1)
    assert offsets(result).size == 6
    assert "C1 y vss 1f\n" in result


def test_sigma_of_one_fin_is_15_mv():
    print("mismatch: one-fin sigma")
    values = offsets(mismatch.apply(netlist(4000, 1), 3))
    assert np.std(values) == pytest.approx(15e-3, rel=0.05)
    assert abs(np.mean(values)) < 1.5e-3


def test_sigma_scales_with_fins_times_fingers():
    print("mismatch: scaling with fins")
    four_fins = offsets(mismatch.apply(netlist(4000, 4), 5))
    two_by_two = offsets(mismatch.apply(netlist(4000, 2, nf=2), 6))
    assert np.std(four_fins) == pytest.approx(7.5e-3, rel=0.05)
    assert np.std(two_by_two) == pytest.approx(7.5e-3, rel=0.05)


def test_sigma_argument():
    values = offsets(mismatch.apply(netlist(4000, 1), 9, sigma_mv=30.0))
    assert np.std(values) == pytest.approx(30e-3, rel=0.05)


@pytest.mark.parametrize(
    "line",
    [
        "N1 a b vss vss nmos_lvt l=20n nf=1",
        "N1 a b vss vss nmos_lvt l=20n nfin=two nf=1",
        "N1 a b vss vss nmos_lvt l=20n nfin=0 nf=1",
        "N1 a b vss",
        "N1 a b vss vss nmos_lvt l=20n nfin=2 nf=1 delvtrand=0.01",
    ],
)
def test_garbled_device_lines_fail(line):
    print(f"mismatch: garbled line {line}")
    with pytest.raises(MismatchError):
        mismatch.apply(netlist(2, 2) + "\n" + line + "\n", 1)


def test_continued_device_line_fails():
    with pytest.raises(MismatchError):
        mismatch.apply("N1 a b vss vss nmos_lvt l=20n\n+ nfin=2 nf=1\n", 1)


def test_netlist_without_devices_fails():
    with pytest.raises(MismatchError):
        mismatch.apply("* nothing\nR1 a b 1k\n", 1)
    with pytest.raises(MismatchError):
        mismatch.apply("", 1)
