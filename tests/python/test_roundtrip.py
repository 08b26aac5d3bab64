import contextlib
import multiprocessing
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

import liberty_compare

KIT_FOLDER = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
SRAM_FOLDER = Path("sky130A", "libs.ref", "sky130_sram_macros", "lib")
ROUNDTRIP = Path(__file__).resolve().parents[2] / "build" / "roundtrip"


def kit_folder(part=KIT_FOLDER):
    pdk_root = os.environ.get("PDK_ROOT")
    return Path(pdk_root) / part if pdk_root else None


def kit_files(part=KIT_FOLDER):
    folder = kit_folder(part)
    return sorted(folder.glob("*.lib")) if folder and folder.is_dir() else []


# The SRAM macros' copies go to build/roundtrip/sram, and their keys carry that folder.
KIT_FILES = {path.name: path for path in kit_files()}
SRAM_FILES = {f"sram/{path.name}": path for path in kit_files(SRAM_FOLDER)}
ORIGINALS = {**KIT_FILES, **SRAM_FILES}
NO_KIT = "no kit Liberty"
NO_SRAM = "no SRAM Liberty"

# Each edit round trip of `make edit-roundtrip` undoes its edit, so its output must equal the kit's
# tt file.
KIT_TT = "sky130_fd_sc_hd__tt_025C_1v80.lib"
EDITS = {
    "subset and merge": Path("merged", KIT_TT),
    "scale_units": Path("scaled", KIT_TT),
    "rename": Path("renamed", KIT_TT),
}
EDIT = ROUNDTRIP.parent / "edit"


# The original and the copy of each comparison, by test parameter.
def comparison_files(key):
    if key in EDITS:
        return KIT_FILES.get(KIT_TT), EDIT / EDITS[key]
    return ORIGINALS.get(key), ROUNDTRIP / key


def counted(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def missing_kit(part=KIT_FOLDER):
    folder = kit_folder(part)
    if folder is None:
        return "PDK_ROOT is not set, and it must name the folder that holds sky130A"
    return f"no .lib files in {folder}, and PDK_ROOT must name the folder that holds sky130A"


def announce(config, line):
    capture = config.pluginmanager.getplugin("capturemanager")
    with capture.global_and_fixture_disabled() if capture else contextlib.nullcontext():
        print(f"\n{line}", flush=True)


# COMPARISON POOL
# One comparison takes 20 s on a 13 MB file and 110 s on a ccsnoise file, with a peak of 0.65 GB,
# so the module runs them all in a pool of one process per usable core and every test waits for its
# own file. The largest files go first to shorten the run.
@pytest.fixture(scope="module")
def comparisons(request):
    keys = {item.callspec.params.get("name", item.callspec.params.get("edit"))
            for item in request.session.items
            if getattr(item, "module", None) is request.module
            and "comparisons" in getattr(item, "fixturenames", ())}
    names = sorted((key for key in keys if comparison_files(key)[0] is not None),
                   key=lambda key: comparison_files(key)[0].stat().st_size, reverse=True)
    if not names:
        yield {}
        return

    workers = min(len(os.sched_getaffinity(0)), len(names))
    start = time.monotonic()
    announce(request.config, f"round trip: comparing {counted(len(names), 'file')} in build/roundtrip and "
                             f"build/edit with the kit's Liberty files, {counted(workers, 'worker')}")
    # Spawned workers take sys.path from this process, which holds tests/python.
    with ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("spawn")) as pool:
        futures = {name: pool.submit(liberty_compare.check, *map(str, comparison_files(name)))
                   for name in names}
        try:
            yield futures
        finally:
            for future in futures.values():
                future.cancel()
    finished = sum(1 for future in futures.values() if future.done() and not future.cancelled())
    announce(request.config, f"round trip: {finished} of {len(names)} comparisons finished, "
                             f"{time.monotonic() - start:.0f} s")


def expect_equal(comparisons, key, copy):
    status, lines = comparisons[key].result()
    if status == 2:
        pytest.fail(f"{key}: comparison could not run\n" + "\n".join(lines), pytrace=False)
    if status != 0:
        pytest.fail(f"{key}: {copy} differs from the kit file\n" + "\n".join(lines), pytrace=False)


ROUNDTRIP_NAMES = (list(KIT_FILES) or [NO_KIT]) + (list(SRAM_FILES) or [NO_SRAM])


def require_originals(name):
    if name == NO_KIT:
        pytest.fail(missing_kit(), pytrace=False)
    if name == NO_SRAM:
        pytest.fail(missing_kit(SRAM_FOLDER), pytrace=False)


@pytest.mark.parametrize("name", ROUNDTRIP_NAMES)
def test_roundtrip_copy_equals_kit_file(name, comparisons):
    require_originals(name)
    expect_equal(comparisons, name, f"build/roundtrip/{name}")


# TOKENS
# liberty-parser keeps a group's attributes apart from its child groups, so it cannot see an
# attribute moved past a group. This test reads both files as plain tokens, with neither our
# reader nor liberty-parser: the writer changes only white space, comments and line
# continuations, so every other token must come back in the same order.
TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|\\\r?\n|[{}();:,]|[^\s{}();:,"\\]+|\S', re.S)


def tokens(path):
    with open(path, encoding="latin-1") as stream:
        text = stream.read()
    return [token for token in TOKEN.findall(text) if not token.startswith(("/*", "\\"))]


def first_difference(original, copy):
    for index, (ours, theirs) in enumerate(zip(original, copy)):
        if ours != theirs:
            return index
    return min(len(original), len(copy))


@pytest.mark.parametrize("name", ROUNDTRIP_NAMES)
def test_roundtrip_copy_keeps_every_token(name):
    require_originals(name)
    copy = ROUNDTRIP / name
    if not copy.is_file():
        pytest.fail(f"{name}: build/roundtrip/{name} not found; run make roundtrip", pytrace=False)
    original = tokens(ORIGINALS[name])
    written = tokens(copy)
    if original != written:
        index = first_difference(original, written)
        pytest.fail(f"{name}: token {index} of {len(original)} differs: "
                    f"{original[index:index + 8]} in the kit file, {written[index:index + 8]} in the copy",
                    pytrace=False)


def test_tokens_see_an_attribute_moved_past_a_group(tmp_path):
    original = tmp_path / "original.lib"
    moved = tmp_path / "moved.lib"
    original.write_text('library (a) {\n  /* x */ area : 1;\n  pin (A) {\n    direction : input;\n  }\n}\n')
    moved.write_text('library(a){\n  pin(A){ direction:input; }\n  area : 1;\n}\n')
    respaced = tmp_path / "respaced.lib"
    respaced.write_text('library(a){ area:1; pin (A) \\\n { direction : input ; } }')
    assert tokens(original) == tokens(respaced)
    assert tokens(original) != tokens(moved)
    assert first_difference(tokens(original), tokens(moved)) == 5


# OPENSTA ON THE SRAM COPIES
# OpenSTA must read each SRAM copy with exactly as many warnings as its original, and without an
# error.
def opensta_messages(path, tmp_path):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta (OpenSTA) is not on PATH", pytrace=False)
    script = tmp_path / f"read_{path.stem}.tcl"
    script.write_text(f"read_liberty {{{path}}}\n")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, encoding="latin-1", timeout=120)
    lines = (run.stdout + run.stderr).splitlines()
    if run.returncode != 0 or any(line.startswith("Error") for line in lines):
        pytest.fail(f"OpenSTA could not read {path} (exit {run.returncode})\n" + "\n".join(lines[-10:]),
                    pytrace=False)
    return [line for line in lines if line.startswith("Warning")]


@pytest.mark.parametrize("name", list(SRAM_FILES) or [NO_SRAM])
def test_sram_copy_gives_opensta_the_same_warnings(name, tmp_path):
    require_originals(name)
    copy = ROUNDTRIP / name
    if not copy.is_file():
        pytest.fail(f"{name}: build/roundtrip/{name} not found; run make roundtrip", pytrace=False)
    original = opensta_messages(SRAM_FILES[name], tmp_path)
    written = opensta_messages(copy, tmp_path)
    if len(original) != len(written):
        pytest.fail(f"{name}: OpenSTA gives {counted(len(written), 'warning')} on the copy and "
                    f"{counted(len(original), 'warning')} on the original\n" + "\n".join(written[:10]),
                    pytrace=False)


# EDIT ROUND TRIPS
@pytest.mark.parametrize("edit", list(EDITS))
def test_edit_roundtrip_equals_kit_file(edit, comparisons):
    if KIT_TT not in KIT_FILES:
        pytest.fail(missing_kit(), pytrace=False)
    expect_equal(comparisons, edit, f"build/edit/{EDITS[edit]}")


# Subset and merge, and rename, write exactly what the writer writes for the kit file itself.
@pytest.mark.parametrize("edit", ["subset and merge", "rename"])
def test_edit_roundtrip_writes_the_roundtrip_text(edit):
    copy = EDIT / EDITS[edit]
    plain = ROUNDTRIP / KIT_TT
    for path in (copy, plain):
        if not path.is_file():
            pytest.fail(f"{path} not found; run make roundtrip edit-roundtrip", pytrace=False)
    if copy.read_bytes() != plain.read_bytes():
        pytest.fail(f"{edit}: build/edit/{EDITS[edit]} is not the text of build/roundtrip/{KIT_TT}", pytrace=False)
