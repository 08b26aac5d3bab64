import re
from pathlib import Path

HERE = Path(__file__).resolve().parent


def split(text):
    lines = text.split("\n")
    assert lines[-2:] == ["}", ""]
    first = next(index for index, line in enumerate(lines) if line.startswith("    cell ("))
    cells = {}
    for line in lines[first:-2]:
        if line.startswith("    cell ("):
            name = re.search(r'cell \("(.*)"\)', line).group(1)
            cells[name] = []
        cells[name].append(line)
    return lines[:first], cells


def library(header, cells):
    return "\n".join(header + [line for cell in cells for line in cell] + ["}", ""])


def template(header, name):
    text = "\n".join(header) + "\n"
    return re.search(rf'    lu_table_template \("{name}"\) \{{\n.*?\n    \}}\n', text, re.S).group(0)


def without(header, block):
    return ("\n".join(header) + "\n").replace(block, "").rstrip("\n").split("\n")


def replaced(lines, old, new):
    result = [line.replace(old, new) for line in lines]
    assert result != lines, old
    return result


def write(name, text):
    (HERE / name).write_text(text)


def main():
    text = (HERE / "small.lib").read_text()
    header, cells = split(text)

    # SUBSET
    write("subset.lib", library(header, [cells["small_inv_1"], cells["small_dfrtp_1"]]))

    # MERGE
    delay = template(header, "del_1_2_2")
    constraint = template(header, "vio_2_2_1")
    first = without(header, constraint)
    second = without(header, delay)
    write("merge_a.lib", library(first, [cells["small_inv_1"]]))
    write("merge_b.lib", library(replaced(second, "nom_voltage : 1.8000000000;", "nom_voltage : 1.80;"),
                                 [cells["small_dfxtp_1"], cells["small_dlxtp_1"]]))
    write("merged.lib", library(header, [cells["small_inv_1"], cells["small_dfxtp_1"], cells["small_dlxtp_1"]]))
    write("merge_b_slew.lib", library(replaced(second, "slew_derate_from_library : 1.0000000000;",
                                               "slew_derate_from_library : 0.7500000000;"),
                                      [cells["small_dfxtp_1"]]))
    write("merge_b_twice.lib", library(second, [cells["small_dfxtp_1"], cells["small_inv_1"]]))

    # RENAME
    write("renamed_cell.lib", text.replace('cell ("small_inv_1")', 'cell ("small_inv_2")'))
    write("renamed_prefix.lib", text.replace('cell ("small_', 'cell ("nokit_')
          .replace('library ("small_tt_025C_1v80")', 'library ("nokit_tt_025C_1v80")'))


if __name__ == "__main__":
    main()
