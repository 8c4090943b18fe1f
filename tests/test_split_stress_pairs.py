import itertools
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PORTS = {
    "v(xcore.top_p)": "top_p",
    "v(xcore.top_n)": "top_n",
    "v(xcore.lsb_p)": "lsb_p",
    "v(xcore.lsb_n)": "lsb_n",
    "v(split)": "split",
    "v(vdd)": "vdd",
}
NODES = {name: node[2:-1] for node, name in PORTS.items()}


def device_pairs():
    """Terminal pairs of every device in the split switch."""
    pairs = set()
    for line in (ROOT / "circuit/split_switch.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        nodes = set(words[1:words.index(model)])
        pairs |= {frozenset(pair) for pair in itertools.combinations(sorted(nodes), 2)}
    return pairs - {frozenset({"vdd", "vss"})}


# decks that check the split switch's pairs, and the mask of each
DECKS = [("bench/conversion.spice", "running"), ("bench/vcm_start_swing.spice", "pumping")]


def bench_pairs(deck="bench/conversion.spice", mask="running"):
    """The pairs that a bench checks, in its order."""
    text = (ROOT / deck).read_text()
    pairs = []
    for expression in re.findall(rf"^\s*let pair\[\d+\] = vecmax\(abs\((.*)\) \* {mask}\)$", text, re.MULTILINE):
        nodes = re.findall(r"v\([\w.]+\)", expression)
        names = {PORTS.get(node, node[len("v(xcore.xsplit."):-1]) for node in nodes}
        if len(nodes) == 1:
            names.add("vss")
        pairs.append(frozenset(names))
    size = int(re.search(r"^\s*let pair = vector\((\d+)\)$", text, re.MULTILINE)[1])
    return pairs, size


@pytest.mark.parametrize("deck, mask", DECKS)
def test_bench_checks_every_split_switch_pair(deck, mask):
    every = device_pairs()
    pairs, size = bench_pairs(deck, mask)
    print(f"split switch devices give {len(every)} pairs, {deck} checks {len(pairs)}")
    assert set(pairs) == every
    assert len(pairs) == len(set(pairs)) == size


@pytest.mark.parametrize("deck, mask", DECKS)
def test_saved_nodes_cover_the_pairs(deck, mask):
    text = (ROOT / deck).read_text()
    block = re.search(r"^save (.*?)^\s*tran", text, re.MULTILINE | re.DOTALL)[1]
    saved = set(block.replace("+", " ").split())
    used = set()
    for pair in bench_pairs(deck, mask)[0]:
        for name in pair - {"vss"}:
            used.add(NODES.get(name, f"xcore.xsplit.{name}"))
    print(f"{deck} saves {len(saved)} nodes, the pairs use {len(used)}")
    assert used <= saved

