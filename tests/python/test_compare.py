import subprocess
import sys
from pathlib import Path

import pytest

import liberty_compare

COMMAND = Path(__file__).with_name("liberty_compare.py")

LIBRARY = r'''library ("demo") {
    define(sim_opt,timing,string);
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    cell ("demo_and2") {
        area : 6.2560000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0015000000;
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_3_2") {
                    index_1("0.0100000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.0412000000, 0.0937000000", \
                           "0.0625000000, 0.1150000000", \
                           "0.1873000000, 0.2440000000");
                }
            }
            timing () {
                related_pin : "B";
                sim_opt : "runlvl=5";
            }
        }
    }
    cell ("demo_inv") {
        area : 3.7536000000;
        pin ("Y") {
            direction : "output";
            function : "!A";
        }
    }
}
'''


def edited(text, old, new):
    assert text.count(old) == 1, f"{old!r} must occur exactly once in the sample"
    return text.replace(old, new)


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def differences(tmp_path, copy_text, original_text=LIBRARY):
    original = write(tmp_path, "original.lib", original_text)
    copy = write(tmp_path, "copy.lib", copy_text)
    return liberty_compare.compare_files(original, copy, limit=None).shown


def run_command(*arguments):
    return subprocess.run([sys.executable, str(COMMAND), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


TABLE = "library(demo)/cell(demo_and2)/pin(X)/timing[0]/cell_rise(del_1_3_2)"


# EQUAL FILES
def test_identical_copy_is_equal(tmp_path):
    assert differences(tmp_path, LIBRARY) == []


def test_numbers_spelled_differently_are_equal(tmp_path):
    copy = edited(LIBRARY, '"0.0100000000, 0.2000000000, 1.5000000000"', '"0.01, 0.2, 1.5"')
    copy = edited(copy, "area : 6.2560000000;", "area : 6.256;")
    copy = edited(copy, "capacitive_load_unit(1.0000000000,", "capacitive_load_unit(1,")
    copy = edited(copy, "capacitance : 0.0015000000;", "capacitance : 1.5e-3;")
    assert differences(tmp_path, copy) == []


def test_quoting_and_line_breaks_are_not_compared(tmp_path):
    copy = edited(LIBRARY, 'related_pin : "A";', "related_pin : A;")
    copy = edited(copy, 'cell ("demo_inv")', "cell (demo_inv)")
    copy = edited(copy, '''"0.0412000000, 0.0937000000", \\
                           "0.0625000000''', '"0.0412000000, 0.0937000000", "0.0625000000')
    assert differences(tmp_path, copy) == []


# ONE DIFFERENCE EACH
def test_changed_table_value(tmp_path):
    copy = edited(LIBRARY, '"0.0625000000, 0.1150000000"', '"0.0625000000, 0.1160000000"')
    [difference] = differences(tmp_path, copy)
    assert difference.path == f"{TABLE}/values"
    assert difference.kind == "attribute value"
    assert "argument 2 of 3" in difference.text and "entry 2" in difference.text
    assert "0.115" in difference.text and "0.116" in difference.text


def test_changed_string_value(tmp_path):
    copy = edited(LIBRARY, 'related_pin : "B";', 'related_pin : "A";')
    [difference] = differences(tmp_path, copy)
    assert difference.path == "library(demo)/cell(demo_and2)/pin(X)/timing[1]/related_pin"
    assert difference.kind == "attribute value"


def test_changed_argument_of_complex_attribute(tmp_path):
    copy = edited(LIBRARY, 'voltage_map ("VGND", 0.0000000000);', 'voltage_map ("VGND", 0.1);')
    [difference] = differences(tmp_path, copy)
    assert difference.path == "library(demo)/voltage_map[1]"
    assert difference.kind == "attribute value"
    assert difference.text.startswith("value differs: argument 2 of 2")


def test_changed_define(tmp_path):
    copy = edited(LIBRARY, "define(sim_opt,timing,string);", "define(sim_opt,pin,string);")
    [difference] = differences(tmp_path, copy)
    assert difference.path == "library(demo)/define"
    assert difference.kind == "attribute value"


def test_simple_and_complex_forms_differ(tmp_path):
    copy = edited(LIBRARY, 'time_unit : "1ns";', 'time_unit ("1ns");')
    [difference] = differences(tmp_path, copy)
    assert difference.path == "library(demo)/time_unit"
    assert "simple attribute in the original, complex in the copy" in difference.text


def test_dropped_attribute_is_missing(tmp_path):
    copy = edited(LIBRARY, '            direction : "input";\n', "")
    [difference] = differences(tmp_path, copy)
    assert difference.path == "library(demo)/cell(demo_and2)/pin(A)/direction"
    assert difference.kind == "attribute missing"


def test_added_attribute_is_extra(tmp_path):
    original = edited(LIBRARY, '            direction : "input";\n', "")
    [difference] = differences(tmp_path, LIBRARY, original_text=original)
    assert difference.path == "library(demo)/cell(demo_and2)/pin(A)/direction"
    assert difference.kind == "attribute extra"


def test_swapped_attributes_are_out_of_order(tmp_path):
    copy = edited(LIBRARY, '''            direction : "input";
            capacitance : 0.0015000000;''', '''            capacitance : 0.0015000000;
            direction : "input";''')
    [difference] = differences(tmp_path, copy)
    assert difference.kind == "attribute order"
    assert difference.path in ("library(demo)/cell(demo_and2)/pin(A)/direction",
                               "library(demo)/cell(demo_and2)/pin(A)/capacitance")


def test_swapped_groups_are_out_of_order(tmp_path):
    and2_start = LIBRARY.index('    cell ("demo_and2")')
    inv_start = LIBRARY.index('    cell ("demo_inv")')
    end = LIBRARY.rindex("}")
    copy = LIBRARY[:and2_start] + LIBRARY[inv_start:end] + LIBRARY[and2_start:inv_start] + "}\n"
    [difference] = differences(tmp_path, copy)
    assert difference.kind == "group order"
    assert difference.path in ("library(demo)/cell(demo_and2)", "library(demo)/cell(demo_inv)")


def test_changed_group_argument(tmp_path):
    copy = edited(LIBRARY, 'cell_rise ("del_1_3_2")', 'cell_rise ("del_1_3_3")')
    [difference] = differences(tmp_path, copy)
    assert difference.path == TABLE
    assert difference.kind == "group argument"
    assert "original (del_1_3_2), copy (del_1_3_3)" in difference.text


def test_changed_group_type(tmp_path):
    copy = edited(LIBRARY, 'cell_rise ("del_1_3_2")', 'cell_fall ("del_1_3_2")')
    [difference] = differences(tmp_path, copy)
    assert difference.path == TABLE
    assert difference.kind == "group type"


def test_dropped_group_is_missing_and_added_group_is_extra(tmp_path):
    shorter = LIBRARY[:LIBRARY.index('    cell ("demo_inv")')] + "}\n"
    [missing] = differences(tmp_path, shorter)
    assert (missing.path, missing.kind) == ("library(demo)/cell(demo_inv)", "group missing")
    [extra] = differences(tmp_path, LIBRARY, original_text=shorter)
    assert (extra.path, extra.kind) == ("library(demo)/cell(demo_inv)", "group extra")


def test_changed_library_name(tmp_path):
    copy = edited(LIBRARY, 'library ("demo")', 'library ("other")')
    [difference] = differences(tmp_path, copy)
    assert (difference.path, difference.kind) == ("library(demo)", "group argument")


# COMMAND
def test_command_exits_0_on_equal_files(tmp_path):
    original = write(tmp_path, "original.lib", LIBRARY)
    copy = write(tmp_path, "copy.lib", edited(LIBRARY, "area : 3.7536000000;", "area : 3.7536;"))
    result = run_command(original, copy)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "equal, 0 differences" in result.stdout


def test_command_exits_1_and_prints_the_path(tmp_path):
    original = write(tmp_path, "original.lib", LIBRARY)
    copy = write(tmp_path, "copy.lib", edited(LIBRARY, "area : 3.7536000000;", "area : 3.7537;"))
    result = run_command(original, copy)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "library(demo)/cell(demo_inv)/area: value differs: original 3.7536, copy 3.7537" in result.stdout
    assert "unequal, 1 difference," in result.stdout


def many_areas(count):
    cells = "".join(f'    cell ("demo_{index}") {{\n        area : {index}.0;\n    }}\n'
                    for index in range(count))
    return f'library ("demo") {{\n{cells}}}\n'


@pytest.mark.parametrize("count, shown_line", [
    (20, None),
    (21, "first 20 of 21 differences shown"),
])
def test_command_prints_at_most_20_differences(tmp_path, count, shown_line):
    original = write(tmp_path, "original.lib", many_areas(count))
    copy = write(tmp_path, "copy.lib", many_areas(count).replace(".0;", ".5;"))
    result = run_command(original, copy)
    assert result.returncode == 1, result.stdout + result.stderr
    printed = [line for line in result.stdout.splitlines() if "/area: value differs" in line]
    assert len(printed) == 20
    if shown_line:
        assert shown_line in result.stdout
    else:
        assert "differences shown" not in result.stdout
    assert f"unequal, {count} differences," in result.stdout


def test_command_exits_2_on_a_missing_copy(tmp_path):
    original = write(tmp_path, "original.lib", LIBRARY)
    result = run_command(original, tmp_path / "absent.lib")
    assert result.returncode == 2
    assert f"{tmp_path / 'absent.lib'}: no such file" in result.stderr


def test_command_exits_2_on_a_missing_original(tmp_path):
    copy = write(tmp_path, "copy.lib", LIBRARY)
    result = run_command(tmp_path / "absent.lib", copy)
    assert result.returncode == 2
    assert f"{tmp_path / 'absent.lib'}: no such file" in result.stderr


@pytest.mark.parametrize("garbled", [
    pytest.param(LIBRARY[:LIBRARY.index("cell_rise")], id="truncated"),
    pytest.param(edited(LIBRARY, "area : 6.2560000000;", "area 6.2560000000;"), id="colon-dropped"),
    pytest.param(edited(LIBRARY, 'function : "!A";', 'function : "!A;'), id="open-quote"),
    pytest.param(LIBRARY + LIBRARY, id="two-libraries"),
    pytest.param("", id="empty"),
])
def test_command_exits_2_on_a_garbled_copy(tmp_path, garbled):
    original = write(tmp_path, "original.lib", LIBRARY)
    copy = write(tmp_path, "copy.lib", garbled)
    result = run_command(original, copy)
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"{copy}: parse failure" in result.stderr


def test_command_exits_2_on_an_unreadable_copy(tmp_path):
    original = write(tmp_path, "original.lib", LIBRARY)
    copy = tmp_path / "copy.lib"
    copy.write_bytes(LIBRARY.encode().replace(b'"demo_inv"', b'"demo_\xff"'))
    result = run_command(original, copy)
    assert result.returncode == 2, result.stdout + result.stderr
    assert f"{copy}: cannot be read" in result.stderr
