"""LG slope through the HG clip"""

import pytest

from dualgain import fit, lgslope


def signals(below=1.1e-6, above=1.2e-6, clip=41000):
    packets = lgslope.PACKETS
    high = [22e-6 * min(packet, clip) for packet in packets]
    low = [below * min(packet, clip) + above * max(packet - clip, 0) for packet in packets]
    return packets, high, low


def test_slope_of_each_interval_against_the_first():
    table = lgslope.rows(*signals())
    assert table[0][3] is None
    by_packet = {row[0]: row for row in table}
    assert by_packet[25000][3] == pytest.approx(1.1e-6)
    assert by_packet[35000][4] == pytest.approx(0.0, abs=1e-9)
    assert by_packet[60000][3] == pytest.approx(1.2e-6)
    assert by_packet[150000][4] == pytest.approx(100 * (1.2 / 1.1 - 1))
    # a slope that falls above the clip gives a negative deviation
    falling = {row[0]: row for row in lgslope.rows(*signals(1.2e-6, 1.1e-6))}
    assert falling[100000][4] == pytest.approx(100 * (1.1 / 1.2 - 1))


def test_table_text_has_a_header_and_a_row_for_each_packet():
    text = lgslope.text(lgslope.rows(*signals()), "tt")
    lines = text.splitlines()
    assert lines[0].split()[0] == "corner" and len(lines) == len(lgslope.PACKETS) + 1
    assert lines[1].endswith("- -") and lines[-1].startswith("tt 150 ")
    assert lines[-1].split()[-1] == "+9.091"


def test_bad_frames_fail():
    packets, high, low = signals()
    with pytest.raises(fit.FitError, match="signals for"):
        lgslope.rows(packets, high[:-1], low)
    with pytest.raises(fit.FitError, match="do not rise"):
        lgslope.rows(tuple(reversed(packets)), high, low)
