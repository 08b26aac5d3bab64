import argparse
import difflib
import re
import sys
import time
from collections import namedtuple

from liberty.parser import ExceptionWithLineNum, LibertyParserError, parse_multi_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import ArithExpression, EscapedString, NameBitSelection, WithUnit

SHOWN = 20

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NUMBER_ONLY = re.compile(NUMBER)
NUMBER_WITH_UNIT = re.compile(rf"({NUMBER})([A-Za-z]+)")
CONTINUATION = re.compile(r"\\\r?\n")

Difference = namedtuple("Difference", "path kind text")
Quantity = namedtuple("Quantity", "number unit")
Item = namedtuple("Item", "name key label node")


class ReadError(Exception):
    pass


class Report:
    def __init__(self, limit=SHOWN):
        self.limit = limit
        self.count = 0
        self.shown = []

    def add(self, path, kind, text):
        self.count += 1
        if self.limit is None or len(self.shown) < self.limit:
            self.shown.append(Difference(path, kind, text))


# READING
def describe_parse_error(error):
    inner = error.e
    if isinstance(inner, UnexpectedToken):
        expected = inner.expected if isinstance(inner.expected, str) else "".join(inner.expected)
        if inner.actual is None:
            return f"expected {expected}, found the end of the file"
        return f"expected {expected}, found token '{''.join(inner.actual)}'"
    if isinstance(inner, UnexpectedEndOfFile):
        return "unexpected end of the file"
    return f"{type(inner).__name__}: {inner}"


def read_text(path):
    try:
        with open(path, encoding="utf-8") as stream:
            return stream.read()
    except FileNotFoundError:
        raise ReadError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReadError(f"{path}: cannot be read: {error}") from None


def parse_text(path, text):
    try:
        groups = parse_multi_liberty(text)
    except ExceptionWithLineNum as error:
        # liberty-parser counts lines from 0 and has read one token ahead when it fails.
        line = error.line_num + 1
        raise ReadError(f"{path}: parse failure near line {line}: {describe_parse_error(error)}") from None
    except LibertyParserError as error:
        raise ReadError(f"{path}: parse failure: {error}") from None
    if len(groups) != 1:
        raise ReadError(f"{path}: parse failure: {len(groups)} top-level groups where one library is expected")
    return groups[0]


# VALUES
def canonical_text(text):
    text = CONTINUATION.sub("", text)
    pieces = [piece.strip() for piece in text.split(",")]
    if all(NUMBER_ONLY.fullmatch(piece) for piece in pieces):
        numbers = tuple(float(piece) for piece in pieces)
        return numbers[0] if len(numbers) == 1 else numbers
    match = NUMBER_WITH_UNIT.fullmatch(text.strip())
    if match:
        return Quantity(float(match[1]), match[2])
    return text


def canonical(value):
    """Quoted and bare strings compare alike, and so do numbers however they are spelled."""
    if isinstance(value, (int, float)):
        return float(value)
    if isinstance(value, WithUnit):
        return Quantity(float(value.value), value.unit)
    if isinstance(value, (EscapedString, ArithExpression)):
        return canonical_text(value.value)
    if isinstance(value, NameBitSelection):
        return canonical_text(str(value))
    if isinstance(value, str):
        return canonical_text(value)
    raise TypeError(f"unexpected liberty-parser value {value!r} of type {type(value).__name__}")


def shown_value(value, width=60):
    text = ", ".join(str(part) for part in value) if isinstance(value, list) else str(value)
    text = " ".join(text.split())
    return text if len(text) <= width else text[:width - 3] + "..."


def is_number_list(value):
    return isinstance(value, tuple) and not isinstance(value, Quantity)


def argument_difference(original, copy):
    left, right = canonical(original), canonical(copy)
    if left == right:
        return None
    if is_number_list(left) and is_number_list(right):
        if len(left) != len(right):
            return f"original has {len(left)} numbers, copy has {len(right)}"
        unequal = [index for index, (a, b) in enumerate(zip(left, right)) if a != b]
        first = unequal[0]
        return (f"{len(unequal)} of {len(left)} numbers differ, first at entry {first + 1}: "
                f"original {left[first]!r}, copy {right[first]!r}")
    return f"original {shown_value(original)}, copy {shown_value(copy)}"


def value_difference(original, copy):
    original_complex = isinstance(original, list)
    if original_complex != isinstance(copy, list):
        forms = ("complex", "simple") if original_complex else ("simple", "complex")
        return f"{forms[0]} attribute in the original, {forms[1]} in the copy"
    if not original_complex:
        return argument_difference(original, copy)
    if len(original) != len(copy):
        return f"original has {len(original)} arguments, copy has {len(copy)}"
    for index, (left, right) in enumerate(zip(original, copy)):
        text = argument_difference(left, right)
        if text is not None:
            return f"argument {index + 1} of {len(original)}: {text}" if len(original) > 1 else text
    return None


# TREE ITEMS
def argument_text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def argument_list(group):
    return "(" + ", ".join(argument_text(arg) for arg in group.args) + ")"


def number_repeats(keys):
    seen = {}
    occurrences = []
    for key in keys:
        occurrences.append(seen.get(key, 0))
        seen[key] = occurrences[-1] + 1
    return occurrences, seen


def group_items(group):
    keys = [(child.group_name, tuple(canonical(arg) for arg in child.args)) for child in group.groups]
    occurrences, totals = number_repeats(keys)
    items = []
    for child, key, occurrence in zip(group.groups, keys, occurrences):
        if child.args:
            label = child.group_name + argument_list(child)
            if totals[key] > 1:
                label += f"[{occurrence}]"
        else:
            label = f"{child.group_name}[{occurrence}]"
        items.append(Item(child.group_name, key, label, child))
    return items


def attribute_items(group):
    entries = [("define", [define.attribute_name, define.group_name, define.attribute_type])
               for define in group.defines]
    entries += [(attribute.name, attribute.value) for attribute in group.attributes]
    keys = []
    for name, value in entries:
        if isinstance(value, list):
            keys.append((name, True, tuple(canonical(part) for part in value)))
        else:
            keys.append((name, False, canonical(value)))
    occurrences, totals = number_repeats([name for name, _ in entries])
    items = []
    for (name, value), key, occurrence in zip(entries, keys, occurrences):
        label = f"{name}[{occurrence}]" if totals[name] > 1 else name
        items.append(Item(name, key, label, value))
    return items


# ALIGNMENT
def align(original, copy):
    """Yield (step, original item, copy item), where step is same, moved, changed, missing or extra.

    An item whose whole key turns up in another place of the copy is moved. The rest of a changed
    run is paired by name and then by position before anything is called missing or extra, so that
    one edited value is not reported as a missing and an extra attribute.
    """
    original_keys = [item.key for item in original]
    copy_keys = [item.key for item in copy]
    if original_keys == copy_keys:
        for left, right in zip(original, copy):
            yield "same", left, right
        return

    matcher = difflib.SequenceMatcher(None, original_keys, copy_keys, autojunk=False)
    blocks = [block for block in matcher.get_opcodes() if block[0] != "equal"]
    unplaced = {}
    for _, _, _, first, last in blocks:
        for index in range(first, last):
            unplaced.setdefault(copy_keys[index], []).append(index)
    moved = {}
    for _, first, last, _, _ in blocks:
        for index in range(first, last):
            candidates = unplaced.get(original_keys[index])
            if candidates:
                moved[index] = candidates.pop(0)
    moved_copies = set(moved.values())

    for tag, original_first, original_last, copy_first, copy_last in matcher.get_opcodes():
        if tag == "equal":
            for offset in range(original_last - original_first):
                yield "same", original[original_first + offset], copy[copy_first + offset]
            continue
        left_rest = []
        for index in range(original_first, original_last):
            if index in moved:
                yield "moved", original[index], copy[moved[index]]
            else:
                left_rest.append(index)
        right_rest = [index for index in range(copy_first, copy_last) if index not in moved_copies]

        pairs = {}
        taken = set()
        for left in left_rest:
            for right in right_rest:
                if right not in taken and original[left].name == copy[right].name:
                    pairs[left] = right
                    taken.add(right)
                    break
        for left, right in zip([index for index in left_rest if index not in pairs],
                               [index for index in right_rest if index not in taken]):
            pairs[left] = right
            taken.add(right)
        for left in left_rest:
            if left in pairs:
                yield "changed", original[left], copy[pairs[left]]
            else:
                yield "missing", original[left], None
        for right in right_rest:
            if right not in taken:
                yield "extra", None, copy[right]


# WALK
# liberty-parser keeps the defines, the attributes and the child groups of a group in three
# separate lists, each in file order, so we compare the defines followed by the attributes as one
# sequence and the child groups as another, and the placing of an attribute among groups is lost.
def compare_groups(original, copy, path, report):
    for step, left, right in align(attribute_items(original), attribute_items(copy)):
        if step == "missing":
            report.add(f"{path}/{left.label}", "attribute missing", "attribute missing from the copy")
        elif step == "extra":
            report.add(f"{path}/{right.label}", "attribute extra", "extra attribute in the copy")
        elif step == "moved":
            report.add(f"{path}/{left.label}", "attribute order",
                       "attribute out of order (a different place among the attributes of the copy)")
        elif step == "changed" and left.name != right.name:
            report.add(f"{path}/{left.label}", "attribute missing", "attribute missing from the copy")
            report.add(f"{path}/{right.label}", "attribute extra", "extra attribute in the copy")
        elif step == "changed":
            text = value_difference(left.node, right.node)
            report.add(f"{path}/{left.label}", "attribute value", f"value differs: {text}")

    for step, left, right in align(group_items(original), group_items(copy)):
        if step == "missing":
            report.add(f"{path}/{left.label}", "group missing", "group missing from the copy")
        elif step == "extra":
            report.add(f"{path}/{right.label}", "group extra", "extra group in the copy")
        elif step == "changed" and left.name != right.name:
            report.add(f"{path}/{left.label}", "group type",
                       f"group type differs: {left.name} in the original, {right.name} in the copy")
        else:
            if step == "moved":
                report.add(f"{path}/{left.label}", "group order",
                           "group out of order (a different place among the groups of the copy)")
            elif step == "changed":
                report.add(f"{path}/{left.label}", "group argument",
                           f"group argument differs: original {argument_list(left.node)}, "
                           f"copy {argument_list(right.node)}")
            compare_groups(left.node, right.node, f"{path}/{left.label}", report)


def compare_libraries(original, copy, limit=SHOWN):
    report = Report(limit)
    root = original.group_name + argument_list(original)
    if original.group_name != copy.group_name:
        report.add(root, "group type",
                   f"group type differs: {original.group_name} in the original, {copy.group_name} in the copy")
        return report
    if [canonical(arg) for arg in original.args] != [canonical(arg) for arg in copy.args]:
        report.add(root, "group argument",
                   f"group argument differs: original {argument_list(original)}, copy {argument_list(copy)}")
    compare_groups(original, copy, root, report)
    return report


def compare_files(original_path, copy_path, limit=SHOWN):
    """Read both files before parsing either, so that a missing copy fails at once."""
    original_text = read_text(original_path)
    copy_text = read_text(copy_path)
    original = parse_text(original_path, original_text)
    del original_text
    copy = parse_text(copy_path, copy_text)
    del copy_text
    return compare_libraries(original, copy, limit)


def check(original_path, copy_path, limit=SHOWN):
    """Return the exit status and the report lines of one comparison."""
    try:
        report = compare_files(original_path, copy_path, limit)
    except ReadError as error:
        return 2, [str(error)]
    lines = [f"{difference.path}: {difference.text}" for difference in report.shown]
    if report.count > len(report.shown):
        lines.append(f"first {len(report.shown)} of {report.count} differences shown")
    lines.append(f"{report.count} difference{'' if report.count == 1 else 's'}")
    return (1 if report.count else 0), lines


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare two Liberty files group by group with liberty-parser.")
    parser.add_argument("original", help="the reference Liberty file")
    parser.add_argument("copy", help="the Liberty file compared with it")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    print(f"liberty_compare: comparing {arguments.original} with {arguments.copy}", flush=True)
    status, lines = check(arguments.original, arguments.copy)
    seconds = time.monotonic() - start
    if status == 2:
        for line in lines:
            print(f"liberty_compare: {line}", file=sys.stderr)
        print(f"liberty_compare: stopped after {seconds:.1f} s", flush=True)
        return status
    for line in lines[:-1]:
        print(line)
    verdict = "equal" if status == 0 else "unequal"
    print(f"liberty_compare: {verdict}, {lines[-1]}, {seconds:.1f} s", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
