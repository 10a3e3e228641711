# ------------------------------------------------------------------
# test_benches.py    bench copies of the product cells
# ------------------------------------------------------------------

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# opened bias block: its extra ports, the probe's split net and its own side
BIAS_CELL = ROOT / "cells" / "tia_bias.spice"
BIAS_COPY = ROOT / "benches" / "bias_loop.inc"
BIAS_DECK = ROOT / "benches" / "bias_loop.sp"
TOP_CELL = ROOT / "cells" / "tia.spice"
PROBE_PORTS = ["cd", "cdg"]
OPENED = {"cdg": "cd"}


def spice_lines(text):
    """Lower-case logical lines without comments, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(path, name):
    """(ports, {device: fields}) of one subcircuit of a file."""
    ports, devices, inside = None, {}, False
    for line in spice_lines(path.read_text()):
        fields = line.split()
        if fields[0] == ".subckt" and fields[1] == name:
            ports, inside = fields[2:], True
        elif fields[0] == ".ends" and inside:
            return ports, devices
        elif inside:
            if fields[0] in devices:
                raise ValueError(f"{path.name}: device {fields[0]} appears twice")
            devices[fields[0]] = fields[1:]
    raise ValueError(f"{path.name} holds no complete subcircuit {name}")


def instances(lines):
    return {fields[0]: fields[1:] for fields in (line.split() for line in lines)
            if fields[0].startswith("x")}


def differences(expected, found):
    names = sorted(set(expected) | set(found))
    return [f"{name}: {' '.join(expected.get(name, ['(missing)']))} | "
            f"{' '.join(found.get(name, ['(missing)']))}"
            for name in names if expected.get(name) != found.get(name)]


def test_bias_copy_matches_the_cell():
    ports, devices = subckt(BIAS_CELL, "tia_bias")
    copy_ports, copy_devices = subckt(BIAS_COPY, "tia_bias_probe")
    closed = {name: [OPENED.get(field, field) for field in fields]
              for name, fields in copy_devices.items()}

    assert copy_ports == ports + PROBE_PORTS, (
        f"update benches/bias_loop.inc: ports {copy_ports} against {ports} + {PROBE_PORTS}")
    changed = differences(devices, closed)
    assert not changed, ("update benches/bias_loop.inc from cells/tia_bias.spice "
                         "(cell | copy):\n" + "\n".join(changed))
    opened = [name for name in copy_devices if copy_devices[name] != closed[name]]
    assert opened == ["xm7"], f"the probe must open the loop at xm7 alone, not {opened}"


def test_bias_deck_wires_blocks_as_the_top_level():
    _, blocks = subckt(TOP_CELL, "tia")
    expected = {name: [("0" if field == "vss" else field) for field in fields]
                for name, fields in blocks.items()}
    expected["xbias"] = expected["xbias"][:-1] + PROBE_PORTS + ["tia_bias_probe"]

    changed = differences(expected, instances(spice_lines(BIAS_DECK.read_text())))
    assert not changed, ("update the blocks of benches/bias_loop.sp from cells/tia.spice "
                         "(expected | deck):\n" + "\n".join(changed))


def test_spice_reader_refuses_a_broken_copy(tmp_path):
    broken = tmp_path / "broken.inc"
    broken.write_text(".subckt tia_bias_probe a b\nxm1 a b vss vss nfet w=1\n")
    with pytest.raises(ValueError):
        subckt(broken, "tia_bias_probe")
    broken.write_text(".subckt tia_bias_probe a b\nxm1 a b\nxm1 b a\n.ends\n")
    with pytest.raises(ValueError):
        subckt(broken, "tia_bias_probe")
