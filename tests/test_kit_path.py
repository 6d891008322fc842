import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the kit by name is fine only behind $PDK_ROOT
KIT = re.compile(r"(?<!\$PDK_ROOT/)(?<!\$\{PDK_ROOT\}/)\bsky130A/")


def project_files():
    for folder in ("benches", "cells", "netlist", "tools", "elvore", "signoff", "rtl"):
        yield from (path for path in (ROOT / folder).rglob("*") if path.is_file())
    yield ROOT / "Makefile"
    yield ROOT / ".ci" / "run"


def test_no_absolute_kit_path():
    found = []
    for path in project_files():
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            if KIT.search(line) or "/opt/pdk" in line:
                found.append(f"{path.relative_to(ROOT)}:{number}: {line.strip()}")
    assert not found, "\n".join(found)


def test_pattern_catches_a_machine_path():
    assert KIT.search('.include "/opt/pdk/sky130A/libs.ref/x.spice"')
    assert not KIT.search('.include "$PDK_ROOT/sky130A/libs.ref/x.spice"')
