import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import points  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_deck_moves_the_stimulus_and_the_record():
    lines = points.point_deck("wta", 2, 1, 80).splitlines()
    assert lines[0].startswith("* gopal-argmax decision time (WTA), cell 7 stepping 1.98 to 2.02 uA")
    assert "i0 iin0 0 2u" in lines and "i6 iin6 0 2u" in lines
    assert "i7 iin7 0 pwl(0u 1.98u 2u 1.98u 2.01u 2.02u)" in lines
    assert "tran 2n 82u 0 10n" in lines


def test_lta_deck_steps_the_reference_down_and_saves_the_nodes():
    text = points.point_deck("lta", 10, 0.5, 20, nodes=True)
    assert "iref3 0 ref3 10u\n" in text
    assert "iref7 0 ref7 pwl(0u 10.05u 2u 10.05u 2.01u 9.95u)\n" in text
    assert "xsink7 iin7 ref7 0 array_sink\n" in text
    assert "tran 2n 22u 0 10n\n" in text
    assert " t_mid xfix.xdut.z0 " in text and text.count("xfix.xdut.vth") == 2


def test_every_point_is_run_once_in_each_mode():
    assert len(set(points.POINTS)) == len(points.POINTS) == 10
    assert points.parse_point("lta:ss_cold:2:1") == ("lta", "ss_cold", 2, 1)
    for text in ("wta:tt:3:10", "wta:ss:10:1", "wta:tt:10", "wta:tt:ten:1"):
        with pytest.raises(MeasureError):
            points.parse_point(text)
