# ---------------------------------------------------------------------------
# test_gen_core_variant.py  npn13G2 array netlists for the core
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gen_core_variant  # noqa: E402

CORE = """.subckt core vdda vss vb
* Bipolar pair, 1:8
XQ1  c1 vb ve vss npn13G2 Nx=1 selft=0  ; single unit
XQ2a c2 vb e2 vss npn13G2 Nx=1 selft=0  ; eight units
XQ2b c2 vb e2 vss npn13G2 Nx=1 selft=0
XR1a e2 ve vss rppd w=10u l=258u b=0
.ends core
"""


def test_unit_counts():
    text = gen_core_variant.variant(CORE, 4, 32)
    assert text.count(" c1 vb ve vss npn13G2") == 4
    assert text.count(" c2 vb e2 vss npn13G2") == 32
    assert "XR1a e2 ve vss rppd" in text


def test_q1_on_the_centroid():
    order = gen_core_variant.centroid_order(4, 32)
    places = [k for k, unit in enumerate(order) if unit == "Q1"]
    assert sum(places) / len(places) == pytest.approx((len(order) - 1) / 2)


def test_no_bipolar_fails():
    with pytest.raises(ValueError):
        gen_core_variant.variant(".subckt core a\n.ends core\n", 4, 32)


def test_empty_side_fails():
    with pytest.raises(ValueError):
        gen_core_variant.centroid_order(0, 8)
