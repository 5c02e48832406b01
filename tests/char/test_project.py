import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ["t272", "t333"]


def makefile_cells(text):
    found = re.search(r"(?m)^CELLS\s*[:?]?=(.*)$", text)
    if not found or not found[1].split():
        raise ValueError("the Makefile sets no CELLS")
    return found[1].split()


def library_cells(text, template):
    prefix = f"kudu_{template}__"
    names = tomllib.loads(text)["library"]["cells"]
    if not all(name.startswith(prefix) for name in names):
        raise ValueError(f"a cell of {names} lacks the prefix {prefix}")
    return [name.removeprefix(prefix) for name in names]


def project_lists():
    lists = {
        "Makefile CELLS": makefile_cells((ROOT / "Makefile").read_text()),
        "cells/*.sym": [path.stem for path in (ROOT / "cells").glob("*.sym")],
        "char/cells.toml": list(tomllib.loads((ROOT / "char/cells.toml").read_text())),
    }
    for template in TEMPLATES:
        config = ROOT / f"signoff/kudu_{template}.toml"
        lists[f"{config.relative_to(ROOT)} [library] cells"] = library_cells(config.read_text(), template)
    return lists


def differences(lists):
    (first, cells), *others = lists.items()
    return [f"{name}: {sorted(set(cells) ^ set(theirs))} differ from {first}"
            for name, theirs in others if sorted(theirs) != sorted(cells)]


def test_every_list_names_the_same_cells():
    assert differences(project_lists()) == []


def test_one_missing_cell_is_found():
    lists = {"Makefile CELLS": ["tgdff_1", "inv_1", "tap_1"], "cells/*.sym": ["inv_1", "tap_1", "tgdff_1"],
             "char/cells.toml": ["tgdff_1", "inv_1"]}
    assert differences(lists) == ["char/cells.toml: ['tap_1'] differ from Makefile CELLS"]


# A reader that fails for the wrong reason (a typo raising KeyError, say) must not pass
@pytest.mark.parametrize("read, error, message", [
    (lambda: makefile_cells("TEMPLATES := t272 t333\n"), ValueError, r"^the Makefile sets no CELLS$"),
    (lambda: makefile_cells("CELLS ?=\n"), ValueError, r"^the Makefile sets no CELLS$"),
    (lambda: library_cells('[library]\ncells = ["kudu_t333__inv_1"\n', "t333"), tomllib.TOMLDecodeError,
     r"^Unclosed array"),
    (lambda: library_cells('[library]\ncells = ["kudu_t272__inv_1"]\n', "t333"), ValueError,
     r"^a cell of \['kudu_t272__inv_1'\] lacks the prefix kudu_t333__$"),
    (lambda: library_cells('[library]\nlayout = "build/t333/{cell}.mag"\n', "t333"), KeyError, r"^'cells'$"),
], ids=["no CELLS", "empty CELLS", "garbled TOML", "other template", "no cells"])
def test_bad_input_fails(read, error, message):
    with pytest.raises(error, match=message) as raised:
        read()
    assert type(raised.value) is error
