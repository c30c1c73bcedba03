import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
NOISE_BENCH = ROOT / "benches" / "noise.sp"
SCHEMATIC = ROOT / "xschem" / "level_detector.sch"

# Devices of the level detector that the noise bench copies: the divider with its
# switch and capacitors, and the comparator input stage with the latch's input and kick
# copy gates.
COPIED = re.compile(
    r"^X(Mdivider_switch|Rupper_\d+|Rlower_\d+|Cupper|Clower|Mtail_\d+|Min_tap|Min_ref"
    r"|Mload_(left|right)|Mcross_(left|right)|Mlatch_in_(set|clear)|Mkick_(left|right))$"
)
SIZES = ("W", "L", "nf")


def _number(text):
    return float(text.strip("'\""))


def schematic_devices(path):
    """Sizes of every device in an xschem schematic, by netlist name."""
    if not path.is_file():
        raise FileNotFoundError(f"schematic not found: {path}")
    devices = {}
    for match in re.finditer(r"^C \{(?P<symbol>[^}]*)\} \S+ \S+ \S+ \S+ \{(?P<body>.*?)\}\s*$",
                             path.read_text(), re.S | re.M):
        body = match.group("body")
        name = re.search(r"\bname=(\S+)", body)
        if not name or "lvs_ignore" in body or not match.group("symbol").startswith("sky130_fd_pr/"):
            continue
        attributes = dict(re.findall(r"(?:^|\s)(W|L|nf)=(\S+)", body))
        devices["X" + name.group(1)] = {key: _number(value) for key, value in attributes.items()}
    return devices


def bench_devices(path):
    """Sizes of every kit-device instance in a SPICE deck, by instance name."""
    if not path.is_file():
        raise FileNotFoundError(f"bench not found: {path}")
    devices = {}
    lines = path.read_text().splitlines()
    for line in lines[1:]:
        fields = line.split()
        if not fields or not fields[0][0] in "xX" or not any(f.startswith("sky130_fd_pr__") for f in fields):
            continue
        attributes = dict(re.findall(r"(?:^|\s)(W|L|nf)=(\S+)", line))
        devices[fields[0]] = {key: _number(value) for key, value in attributes.items()}
    return devices


def compare(bench_path, schematic_path):
    """Differences between the bench's copy and the schematic, as readable lines."""
    copy = {name: sizes for name, sizes in bench_devices(bench_path).items() if COPIED.match(name)}
    original = {name: sizes for name, sizes in schematic_devices(schematic_path).items() if COPIED.match(name)}
    problems = []
    for name in sorted(set(original) - set(copy)):
        problems.append(f"{name} is in the schematic but not in the noise bench")
    for name in sorted(set(copy) - set(original)):
        problems.append(f"{name} is in the noise bench but not in the schematic")
    for name in sorted(set(copy) & set(original)):
        for key in SIZES:
            if key in original[name] or key in copy[name]:
                if original[name].get(key, 1.0) != copy[name].get(key, 1.0):
                    problems.append(f"{name} {key}: schematic {original[name].get(key)}, "
                                    f"noise bench {copy[name].get(key)}")
    return problems


def test_copy_matches_schematic():
    assert compare(NOISE_BENCH, SCHEMATIC) == []


def test_copy_holds_both_halves_and_the_input_stage():
    copy = bench_devices(NOISE_BENCH)
    assert sum(1 for name in copy if name.startswith("XRupper_")) == 8
    assert sum(1 for name in copy if name.startswith("XRlower_")) == 8
    for name in ("XMin_tap", "XMin_ref", "XMload_left", "XMload_right", "XCupper", "XClower"):
        assert name in copy


def test_changed_size_is_caught(tmp_path):
    changed = tmp_path / "noise.sp"
    text = NOISE_BENCH.read_text()
    line = next(line for line in text.splitlines() if line.startswith("XMload_left "))
    changed.write_text(text.replace(line, line.replace(" W=", " W=2", 1)))
    problems = compare(changed, SCHEMATIC)
    assert len(problems) == 1
    assert problems[0].startswith("XMload_left W:")


def test_changed_resistor_length_is_caught(tmp_path):
    changed = tmp_path / "noise.sp"
    text = NOISE_BENCH.read_text()
    line = next(line for line in text.splitlines() if line.startswith("XRlower_3 "))
    changed.write_text(text.replace(line, line.replace("L=101.535", "L=100")))
    assert compare(changed, SCHEMATIC) == ["XRlower_3 L: schematic 101.535, noise bench 100.0"]


def test_missing_unit_is_caught(tmp_path):
    changed = tmp_path / "noise.sp"
    lines = [line for line in NOISE_BENCH.read_text().splitlines() if not line.startswith("XRupper_5 ")]
    changed.write_text("\n".join(lines) + "\n")
    assert compare(changed, SCHEMATIC) == ["XRupper_5 is in the schematic but not in the noise bench"]


def test_device_missing_from_schematic_is_caught(tmp_path):
    schematic = tmp_path / "level_detector.sch"
    text = SCHEMATIC.read_text()
    schematic.write_text(text.replace("{name=Min_ref\n", "{name=Min_spare\n"))
    assert compare(NOISE_BENCH, schematic) == ["XMin_ref is in the noise bench but not in the schematic"]


def test_missing_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="bench not found"):
        compare(tmp_path / "noise.sp", SCHEMATIC)
    with pytest.raises(FileNotFoundError, match="schematic not found"):
        compare(NOISE_BENCH, tmp_path / "level_detector.sch")


def test_copy_of_schematic_still_matches(tmp_path):
    schematic = tmp_path / "level_detector.sch"
    shutil.copy(SCHEMATIC, schematic)
    assert compare(NOISE_BENCH, schematic) == []
