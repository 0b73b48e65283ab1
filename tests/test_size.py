import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))

import size  # noqa: E402

SIZES = {"pair_n": ("nfet_01v8_lvt", 38.0, 1.0), "rz": ("res_high_po", 1.41, 11.96)}


def test_rewrite_writes_the_sizes_and_keeps_the_comment():
    line = ("XMN1 n1 INP tn VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=2 nf=22 ad=1 as=1 pd=1 ps=1"
            " $ [pair_n] gm for the GBW\n")
    out = size.rewrite(line, SIZES)
    assert out.startswith("XMN1 n1 INP tn VSS sky130_fd_pr__nfet_01v8_lvt w=38 l=1 nf=19 ")
    # 19 fingers of 2 um share 20 strips, 10 drains and 10 sources of 0.58 um2 each
    assert "ad=5.8 as=5.8 pd=45.8 ps=45.8 " in out
    assert out.endswith(" $ [pair_n] gm for the GBW\n")


def test_an_even_finger_count_has_one_source_strip_more():
    line = "XMN1 n1 INP tn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 $ [pair_n] x\n"
    out = size.rewrite(line, {"pair_n": ("nfet_01v8_lvt", 40.0, 1.0)})
    # 20 fingers: 10 drains and 11 sources
    assert " nf=20 ad=5.8 as=6.38 " in out


def test_rewrite_sizes_passives_by_w_and_l_only():
    line = "XRZP OUT cp VSS sky130_fd_pr__res_high_po w=1 l=1 $ [rz] reason\n"
    assert size.rewrite(line, SIZES) == \
        "XRZP OUT cp VSS sky130_fd_pr__res_high_po w=1.41 l=11.96 $ [rz] reason\n"


def test_rewrite_leaves_other_lines_alone():
    text = "* a comment\n.subckt pr_x a b\nCw a b 10f\n.ends pr_x\n"
    assert size.rewrite(text, SIZES) == text


@pytest.mark.parametrize("line, message", [
    ("XM1 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=1 as=1 pd=1 ps=1\n",
     "without a sizing tag"),
    ("XM1 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=1 as=1 pd=1 ps=1 $ [nosuch] x\n",
     "no sizing rule"),
    ("XM1 a b c d sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=1 as=1 pd=1 ps=1 $ [pair_n] x\n",
     "sized as nfet_01v8_lvt"),
])
def test_rewrite_refuses_a_device_it_cannot_size(line, message):
    with pytest.raises(SystemExit, match=message):
        size.rewrite(line, SIZES)
