# ==============================================================================
# test_conversion_table.py : make convert's table of codes and figures
# ==============================================================================

import pytest

from measure import conversion_table, converter
from measure.waveform import MeasurementError, print_figure

# The converter post's output at tt, from the run of make convert
RECORDED = """\
conversion 1: input +0.0640 V, code 583
conversion 2: input -0.4480 V, code 13
conversion 3: input +0.3200 V, code 868
conversion 4: input -0.1920 V, code 298
conversion 5: input +0.4480 V, code 1010
conversion 6: input -0.0640 V, code 440
conversion 7: input +0.1920 V, code 725
conversion 8: input -0.3200 V, code 155
inl_lsb = 0.3095
offset_lsb = 0
gain_error_pct = 8.7007
analog_power_uw = 43.2186
interface_power_uw = 13.2387
"""

EXPECTED = """\
Input (V)  Code    Figure        Value
  -0.4480    13    INL            0.3095 LSB
  -0.3200   155    Offset         0      LSB
  -0.1920   298    Gain error     8.7007 %
  -0.0640   440    Analog power  43.2186 uW
  +0.0640   583
  +0.1920   725
  +0.3200   868
  +0.4480  1010"""


def post_output(capsys, results, figures):
    converter.print_conversions(results)
    for name, value in figures.items():
        print_figure(name, value)
    return capsys.readouterr().out


def test_recorded_output_reads_in_order_of_input():
    conversions, figures = conversion_table.read_post_log(RECORDED)
    assert conversions[2] == (-0.448, 13)
    assert conversions[5] == (0.448, 1010)
    assert figures["gain_error_pct"] == "8.7007"
    assert "\n".join(conversion_table.table_lines(conversions, figures)) == EXPECTED


def test_post_lines_keep_input_sign_and_code(capsys):
    results = [(0.25, 767), (-0.5, 1), (0.0625, 575), (-0.125, 383),
               (0.5, 1020), (-0.0625, 447), (0.125, 640), (-0.25, 255)]
    figures = {"inl_lsb": 1.25, "offset_lsb": -2.5, "gain_error_pct": 10.5,
               "analog_power_uw": 86.4, "interface_power_uw": 20.0}
    conversions, found = conversion_table.read_post_log(post_output(capsys, results, figures))
    lines = conversion_table.table_lines(conversions, found)
    assert lines[1].startswith("  -0.5000     1    INL")
    assert lines[1].endswith("1.25 LSB")
    assert lines[2].endswith("-2.5  LSB")
    assert lines[3].endswith("10.5  %")
    assert lines[4].endswith("86.4  uW")
    assert lines[8] == "  +0.5000  1020"


def test_either_order_gives_one_table(capsys):
    figures = {"inl_lsb": 0.5, "offset_lsb": 1.5, "gain_error_pct": 3.0, "analog_power_uw": 40.0}
    rising = [(-0.448 + 0.128 * index, 10 + 130 * index) for index in range(8)]
    tables = []
    for results in (rising, rising[::-1]):
        conversions, found = conversion_table.read_post_log(post_output(capsys, results, figures))
        tables.append(conversion_table.table_lines(conversions, found))
    assert tables[0] == tables[1]
    assert [line.split()[1] for line in tables[0][1:]] == [str(10 + 130 * index) for index in range(8)]


def test_main_prints_the_table(tmp_path, capsys):
    log = tmp_path / "post.log"
    log.write_text(RECORDED)
    assert conversion_table.main([str(log)]) == 0
    assert capsys.readouterr().out.endswith(EXPECTED + "\n")


@pytest.mark.parametrize("damage", ["seven_conversions", "repeated_conversion", "no_power", "nan_figure",
                                    "garbled", "code_out_of_range", "empty"])
def test_damaged_output_fails(damage):
    lines = RECORDED.splitlines()
    if damage == "seven_conversions":
        del lines[7]
    elif damage == "repeated_conversion":
        lines[7] = lines[6]
    elif damage == "no_power":
        lines = [line for line in lines if not line.startswith("analog_power_uw")]
    elif damage == "nan_figure":
        lines[8] = "inl_lsb = nan"
    elif damage == "garbled":
        lines[3] = "conversion 4: input -0.1920 V code 298"
    elif damage == "code_out_of_range":
        lines[4] = "conversion 5: input +0.4480 V, code 1024"
    elif damage == "empty":
        lines = []
    with pytest.raises(MeasurementError):
        conversion_table.read_post_log("\n".join(lines) + "\n")


def test_missing_log_fails_without_a_table(tmp_path, capsys):
    assert conversion_table.main([str(tmp_path / "post.log")]) != 0
    assert capsys.readouterr().out == ""
