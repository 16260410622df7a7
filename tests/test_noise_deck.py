"""The noise bench's operating points: nodesets for both runs and no fallback."""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "noise.sp"
STRICT = "optran 1 0 0 0 1u 0"


def control_lines(text):
    block = text.split("\n.control\n", 1)[1].split("\n.endc", 1)[0]
    return [line.strip() for line in block.splitlines() if line.strip() and not line.strip().startswith("*")]


def nodesets(text):
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".nodeset"):
            found.update(re.findall(r"v\(([^)]+)\)=(\S+)", line))
    return found


def subckt_nets(path, name):
    lines = path.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    nets = set(lines[start].split()[2:])
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            break
        if line.startswith("+"):
            nets.update(line[1:].split())
        elif line.startswith("x"):
            nets.update(word for word in line.split(";")[0].split()[1:] if "=" not in word)
    return nets


def test_every_op_runs_without_fallback():
    lines = control_lines(DECK.read_text())
    analyses = [i for i, line in enumerate(lines) if re.match(r"(op|ac|noise)\b", line)]
    resets = [i for i, line in enumerate(lines) if line == "reset"]
    assert lines[0] == STRICT
    assert len(resets) == 1
    assert lines[resets[0] + 1] == STRICT
    assert any(i < resets[0] for i in analyses) and any(i > resets[0] for i in analyses)


def test_chain_op_follows_its_nodesets():
    lines = control_lines(DECK.read_text())
    chain_op = lines.index("op", lines.index("reset"))
    assert lines[chain_op - 3:chain_op] == ["alterparam chain_run = 1", "reset", STRICT]
    assert not any(re.match(r"alter (rrow_reset|rsense)", line) for line in lines)


def test_reset_path_nodesets_follow_the_run():
    text = DECK.read_text()
    found = nodesets(text)
    for node in ("sense", "xpixel.reset_enable", "xpixel.reset_enable_n", "xpixel.reset_hold_n"):
        assert "chain_run" in found[node], node
    for resistor in ("rrow_reset_on", "rrow_reset_off", "rsense"):
        line = next(line for line in text.splitlines() if line.startswith(resistor + " "))
        assert "chain_run" in line, resistor


def test_nodesets_name_the_pixels_own_nets():
    # Nets of the pixel's own level keep their names in the schematic and the extraction,
    # while nested ones do not, and a nodeset on a missing net leaves it floating.
    pixel = subckt_nets(ROOT / "cells" / "pixel.spice", "pixel")
    for node in nodesets(DECK.read_text()):
        if node.startswith("xpixel."):
            assert node.removeprefix("xpixel.") in pixel, node


def test_hold_bleeds_reach_the_sample_holds_nets():
    holds = subckt_nets(ROOT / "cells" / "sample_hold.spice", "sample_hold")
    bleeds = re.findall(r"^rbleed_hold_\w+ xhold\.(\w+) 0 1g noisy=0$", DECK.read_text(), re.M)
    assert sorted(bleeds) == ["reset1", "reset2", "reset3", "reset4", "signal2", "signal3", "signal4"]
    assert set(bleeds) <= holds
