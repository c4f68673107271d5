"""Tests of the trim search."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import trim_search as trim  # noqa: E402

NAMES = ["search_mid", "search_48", "search_code", "read_trimmed",
         "read_cold_50u", "read_cold_5m", "read_hot_50u", "read_hot_5m"]


def readings(mid=1.176, second=1.224, code=40, trimmed=1.2004):
    """A search whose trim rises 3 mV a code from 1.176 V at the mid code."""
    return {"search_mid": mid, "search_48": second, "search_code": code, "read_trimmed": trimmed,
            "read_cold_50u": 1.1961, "read_cold_5m": 1.1952, "read_hot_50u": 1.2043, "read_hot_5m": 1.2031}


def test_code_where_the_line_crosses_the_target():
    code, slope = trim.choose_code(32, 1.176, 48, 1.224)
    assert code == 40
    assert slope == pytest.approx(3e-3)


def test_code_with_the_readings_in_either_order():
    assert trim.choose_code(48, 1.224, 32, 1.176)[0] == 40
    assert trim.choose_code(32, 1.236, 48, 1.188)[0] == 44


def test_code_on_a_falling_trim():
    code, slope = trim.choose_code(32, 1.212, 48, 1.164)
    assert code == 36
    assert slope == pytest.approx(-3e-3)


def test_code_rounds_to_the_nearest():
    print("1.6 codes above the mid code rounds to 34, 1.4 to 33")
    assert trim.choose_code(32, 1.1952, 48, 1.2432)[0] == 34
    assert trim.choose_code(32, 1.1958, 48, 1.2438)[0] == 33


def test_code_held_to_the_range_is_at_an_end():
    high, _ = trim.choose_code(32, 1.000, 48, 1.048)
    low, _ = trim.choose_code(32, 1.400, 48, 1.448)
    assert (high, low) == (63, 0)
    assert trim.at_end(high) == trim.at_end(low) == 1
    assert trim.at_end(1) == trim.at_end(62) == 0


def test_flat_trim_is_refused():
    with pytest.raises(trim.TrimError, match="too little"):
        trim.choose_code(32, 1.2000, 48, 1.2030)
    with pytest.raises(trim.TrimError, match="share a code"):
        trim.choose_code(32, 1.19, 32, 1.21)


def test_values_read_once_each():
    output = 'note: op\n"search_mid = 1.19"\nsearch_48 = 1.2e0\nother = 3\n'
    assert trim.parse_values(output, ["search_mid", "search_48"]) == {"search_mid": 1.19, "search_48": 1.2}


def test_missing_value_fails():
    with pytest.raises(trim.TrimError, match="no value for search_48"):
        trim.parse_values("search_mid = 1.2\n", ["search_mid", "search_48"])


def test_garbled_or_repeated_value_fails():
    with pytest.raises(trim.TrimError, match="unreadable"):
        trim.parse_values("search_mid = 1.2V\n", ["search_mid"])
    with pytest.raises(trim.TrimError, match="twice"):
        trim.parse_values("search_mid = 1.2\nsearch_mid = 1.3\n", ["search_mid"])


def test_judged_search_gives_the_figures():
    figures = trim.judge(readings())
    assert figures["code"] == 40 and figures["code_at_end"] == 0
    assert figures["untrimmed"] == 1.176 and figures["trimmed"] == 1.2004
    assert figures["step"] == pytest.approx(3.0)
    assert (figures["cold_50u"], figures["cold_5m"], figures["hot_50u"], figures["hot_5m"]) == \
        (1.1961, 1.1952, 1.2043, 1.2031)


def test_deck_choice_against_the_readings():
    with pytest.raises(trim.TrimError, match="chose code 41"):
        trim.judge(readings(code=41))


def test_check_more_than_a_fraction_of_a_step_off_fails():
    print("3 mV a code: 2.0 mV off passes, 2.5 mV off fails")
    assert trim.judge(readings(trimmed=1.2020))["code"] == 40
    with pytest.raises(trim.TrimError, match="of a step"):
        trim.judge(readings(trimmed=1.1975))


def test_end_code_is_reported_not_refused():
    figures = trim.judge(readings(mid=1.000, second=1.048, code=63, trimmed=1.093))
    assert figures["code_at_end"] == 1


def test_log_with_a_transient_operating_point_fails():
    trim.check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    with pytest.raises(trim.TrimError, match="transient op"):
        trim.check_log("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(trim.TrimError, match="Error"):
        trim.check_log("Error: no such device\n")


def test_run_without_a_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert trim.main([]) == 1


def test_run_without_the_netlist_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert trim.main([]) == 1


def test_curve_reads_both_codes_at_each_temperature():
    print("two temperatures: four operating points after the search, code from the deck's choice")
    lines = trim.curve_lines((-20, 100))
    assert lines.count("op") == 4
    assert lines.index("option temp=-20") < lines.index("option temp=100")
    assert 'echo "curve_trimmed_1 = $&curve_point"' in lines
    assert "alter vtrim_code dc=$&code" in lines


def test_curve_goes_before_the_end_of_the_control_block():
    deck = trim.add_curve(".control\nop\n.endc\n.end\n", (27,))
    assert deck.index("curve_mid_0") < deck.index(".endc") < deck.index(".end\n", deck.index(".endc") + 1)
    with pytest.raises(trim.TrimError, match="single .endc"):
        trim.add_curve(".control\nop\n.end\n", (27,))


def test_curve_table_in_temperature_order(tmp_path):
    print("readings at -20 and 100 C land in their own rows, mid before trimmed")
    values = {"curve_mid_0": 1.21, "curve_trimmed_0": 1.201, "curve_mid_1": 1.22, "curve_trimmed_1": 1.199}
    rows = trim.curve_table(values, (-20, 100))
    assert rows == [(-20, 1.21, 1.201), (100, 1.22, 1.199)]
    trim.write_curve(tmp_path / "curve.dat", rows)
    assert (tmp_path / "curve.dat").read_text().splitlines() == ["temp mid trimmed", "-20 1.210000 1.201000",
                                                                  "100 1.220000 1.199000"]
    with pytest.raises(KeyError):
        trim.curve_table({"curve_mid_0": 1.2}, (-20,))
