"""Known-answer tests of tools/merge_fingers.py on the netlists in tests/cases/merge."""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import merge_fingers  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "merge")
SCRIPT = os.path.join(ROOT, "tools", "merge_fingers.py")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")


def run(name, tmp_path):
    out = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, name), str(out)],
                          capture_output=True, text=True)
    lines = out.read_text().splitlines() if out.exists() else None
    return done, lines


def merged(name, tmp_path):
    done, lines = run(name, tmp_path)
    assert done.returncode == 0, done.stderr
    return lines


def source(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read().splitlines()


def device(lines, name):
    found = [line for line in lines if line.split() and line.split()[0] == name]
    assert len(found) == 1, f"{name}: {found}"
    tokens = found[0].split()
    params = dict(t.split("=", 1) for t in tokens if "=" in t)
    return [t for t in tokens if "=" not in t], params


def devices(lines):
    return [line.split()[0] for line in lines
            if line.startswith("X") and ("_nmos" in line or "_pmos" in line)]


def test_end_and_inner_finger_merge_to_their_mean(tmp_path):
    lines = merged("end_inner.spice", tmp_path)
    nets, p = device(lines, "XF0")
    assert nets == ["XF0", "a", "g", "b", "VSS", "sg13_lv_nmos"]
    assert p["m"] == "2"
    assert float(p["as"]) == pytest.approx((1.36e-12 + 0.76e-12) / 2, rel=1e-12, abs=0)
    assert float(p["ps"]) == pytest.approx((8.68e-6 + 4.38e-6) / 2, rel=1e-12, abs=0)
    assert float(p["ad"]) == pytest.approx(0.76e-12, rel=1e-12, abs=0)
    assert float(p["pd"]) == pytest.approx(4.38e-6, rel=1e-12, abs=0)
    assert (p["w"], p["l"]) == ("4u", "0.13u")
    assert not any(line.startswith("XF1") for line in lines)


def test_three_fingers_with_an_existing_m(tmp_path):
    lines = merged("three_with_m.spice", tmp_path)
    _, p = device(lines, "XF0")
    assert p["m"] == "4"
    # each finger's figure counts as often as its m: 4 devices of the mean hold the sum
    assert 4 * float(p["as"]) == pytest.approx(2.72e-12 + 2 * 1.52e-12 + 1.52e-12, rel=1e-12, abs=0)
    assert 4 * float(p["ad"]) == pytest.approx(1.52e-12 + 2 * 1.52e-12 + 2.72e-12, rel=1e-12, abs=0)
    assert 4 * float(p["ps"]) == pytest.approx(16.68e-6 + 2 * 8.38e-6 + 8.38e-6, rel=1e-12, abs=0)
    assert 4 * float(p["pd"]) == pytest.approx(8.38e-6 + 2 * 8.38e-6 + 16.68e-6, rel=1e-12, abs=0)
    assert p["ng"] == "1"
    assert devices(lines) == ["XF0"]


def test_devices_on_other_nets_stay_apart(tmp_path):
    assert merged("other_nets.spice", tmp_path) == source("other_nets.spice")


def test_other_width_length_or_finger_count_stays_apart(tmp_path):
    lines = merged("other_size.spice", tmp_path)
    text = source("other_size.spice")
    assert devices(lines) == ["XF0", "XF1", "XF2", "XF3"]
    for name in ("XF1", "XF2", "XF3"):
        assert [line for line in lines if line.startswith(name + " ")] == \
               [line for line in text if line.startswith(name + " ")]
    _, p = device(lines, "XF0")
    assert p["m"] == "2"
    assert float(p["as"]) == pytest.approx((0.76e-12 + 1.36e-12) / 2, rel=1e-12, abs=0)


def test_another_model_or_parameter_stays_apart(tmp_path):
    assert merged("other_model.spice", tmp_path) == source("other_model.spice")


def test_capacitors_resistors_and_kit_cells_are_copied(tmp_path):
    lines = merged("copied.spice", tmp_path)
    text = source("copied.spice")
    merged_line = next(line for line in lines if line.startswith("X4 "))
    assert lines == [merged_line if line.startswith("X4 ") else line
                     for line in text if not line.startswith("X5 ")]
    _, p = device(lines, "X4")
    assert p["m"] == "2"


def test_continuation_lines(tmp_path):
    lines = merged("continuation.spice", tmp_path)
    nets, p = device(lines, "XF0")
    assert nets[1:] == ["a", "g", "b", "VSS", "sg13_lv_nmos"]
    assert (p["w"], p["l"], p["m"]) == ("4u", "0.13u", "2")
    assert float(p["as"]) == pytest.approx(1.06e-12, rel=1e-12, abs=0)
    text = source("continuation.spice")
    # the finger on other nets keeps its two lines, the comment stays in the file
    assert lines[-3:-1] == text[-3:-1]
    assert "* inner finger" in lines
    assert not any(line.startswith("XF1") for line in lines)


def test_suffixes_and_exponents(tmp_path):
    lines = merged("suffixes.spice", tmp_path)
    _, p = device(lines, "XF0")
    assert p["m"] == "4"
    assert float(p["as"]) == pytest.approx(2e-15, rel=1e-12, abs=0)
    assert float(p["ad"]) == pytest.approx(3e-15, rel=1e-12, abs=0)
    assert float(p["ps"]) == pytest.approx(4e-6, rel=1e-12, abs=0)
    assert float(p["pd"]) == pytest.approx(5e-4, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, number", [
    ("1.33p", 1.33e-12), ("7.38u", 7.38e-6), ("0.14068m", 1.4068e-4), ("6.23344n", 6.23344e-9),
    ("0.02615", 0.02615), ("2f", 2e-15), ("12k", 1.2e4), ("1meg", 1e6), ("1MEG", 1e6),
    ("3g", 3e9), ("2t", 2e12), ("1.589e-17", 1.589e-17), ("5e-4", 5e-4), ("-2.5", -2.5),
    (".5u", 5e-7), ("70u", 70e-6), ("1e3k", 1e6),
])
def test_number(text, number):
    assert merge_fingers.value(text) == number


@pytest.mark.parametrize("text", ["abc", "1.2.3p", "u", "1x", "7e", "{w}", "1 u"])
def test_not_a_number(text):
    with pytest.raises(ValueError):
        merge_fingers.value(text)


def test_magic_lumped_diffusion(tmp_path):
    lines = merged("magic_lumped.spice", tmp_path)
    text = source("magic_lumped.spice")
    _, p = device(lines, "X0")
    assert p["m"] == "4"
    assert float(p["as"]) == pytest.approx(0.4048e-9 / 4, rel=1e-12, abs=0)
    assert float(p["ps"]) == pytest.approx(1.42 / 4, rel=1e-12, abs=0)
    assert float(p["ad"]) == pytest.approx(23.8e-12, rel=1e-12, abs=0)
    assert float(p["pd"]) == pytest.approx(140.68e-6, rel=1e-12, abs=0)
    # everything else in its place
    kept = [line for line in text if not line.startswith(("X0 ", "X2 ", "X4 ", "X6 "))]
    assert [line for line in lines if not line.startswith("X0 ")] == kept
    assert lines.index(next(line for line in lines if line.startswith("X0 "))) == \
        text.index(next(line for line in text if line.startswith("X0 ")))


def test_fingers_merge_only_in_their_own_subcircuit(tmp_path):
    done, lines = run("top_level.spice", tmp_path)
    assert done.returncode == 0, done.stderr
    assert devices(lines) == ["XT0", "XF0", "XF0"]
    assert device(lines, "XT0")[1]["m"] == "2"
    assert done.stderr.strip() == "merge_fingers: 4 devices in, 3 out, 1 groups merged"


@pytest.mark.parametrize("name, line, words", [
    ("garbled.spice", 4, "not a comment, command or element line"),
    ("too_few_fields.spice", 4, "XF1 has 2 nets"),
    ("not_a_number.spice", 4, "as=0.7.6p is not a number"),
    ("truncated.spice", 2, ".subckt sw has no .ends"),
])
def test_unreadable_netlist_fails_and_writes_nothing(tmp_path, name, line, words):
    out = tmp_path / "out.spice"
    out.write_text("* the netlist of an earlier run\n")
    done = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, name), str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert f"{name}:{line}:" in done.stderr
    assert words in done.stderr
    assert out.read_text() == "* the netlist of an earlier run\n"
    assert sorted(os.listdir(tmp_path)) == ["out.spice"]


def simulate(tmp_path, case, bias):
    """Op currents and 1 MHz capacitances at the pins of a case's fingers and of its merged
    netlist, the same bias on both."""
    lines = merged(case, tmp_path)
    fingers = "\n".join(source(case)).replace(".subckt sw ", ".subckt fingers ")
    one = "\n".join(lines).replace(".subckt sw ", ".subckt merged ")
    deck = ["* fingers against their merged device",
            f".lib {KIT}/models/cornerMOSlv.lib mos_tt", ".temp 27",
            fingers.replace(".ends sw", ".ends fingers"), one.replace(".ends sw", ".ends merged")]
    for c in ("fingers", "merged"):
        deck += [f"V{p}_{c} {p}_{c} 0 dc {v} ac 0" for p, v in bias.items()]
        deck.append(f"X{c} " + " ".join(f"{p}_{c}" for p in bias) + f" {c}")
    deck += [".control", "op"]
    deck += [f"print i(V{p}_{c})" for c in ("fingers", "merged") for p in bias]
    for drive in bias:
        deck += [f"alter V{p}_{c} acmag={int(p == drive)}" for c in ("fingers", "merged")
                 for p in bias]
        deck.append("ac lin 1 1meg 1meg")
        for c in ("fingers", "merged"):
            for p in bias:
                deck.append(f"let c_{drive}_{p}_{c} = -imag(i(V{p}_{c})) / (2 * pi * 1e6)")
                deck.append(f"print c_{drive}_{p}_{c}")
    deck += [".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{KIT}/osdi/psp103.osdi'\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {k.lower(): float(v) for k, v in re.findall(r"^(\S+) = (\S+)$", done.stdout, re.M)}
    assert len(found) == 2 * len(bias) * (1 + len(bias)), done.stdout
    return found


@pytest.mark.parametrize("case, bias", [
    # source junction forward by 0.35 V, so its current shows
    ("end_inner.spice", {"a": 0.6, "g": 0.5, "b": 0.0, "VSS": 0.35}),
    ("three_with_m.spice", {"a": 0.6, "g": 0.5, "b": 1.2, "VIN": 0.85}),
])
def test_merged_device_simulates_as_its_fingers(tmp_path, case, bias):
    # a missing ngspice or kit fails the test: this check is never skipped
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.path.isdir(KIT), f"the kit is missing: {KIT}"
    found = simulate(tmp_path, case, bias)
    for key, fingers in found.items():
        if "fingers" in key:
            assert found[key.replace("fingers", "merged")] == \
                pytest.approx(fingers, rel=1e-5, abs=1e-20), key
