import itertools
import pathlib
import re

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


def bench_pairs():
    """The pairs that the conversion bench checks, in its order."""
    text = (ROOT / "bench/conversion.spice").read_text()
    pairs = []
    for expression in re.findall(r"^let pair\[\d+\] = vecmax\(abs\((.*)\) \* running\)$", text, re.MULTILINE):
        nodes = re.findall(r"v\([\w.]+\)", expression)
        names = {PORTS.get(node, node[len("v(xcore.xsplit."):-1]) for node in nodes}
        if len(nodes) == 1:
            names.add("vss")
        pairs.append(frozenset(names))
    size = int(re.search(r"^let pair = vector\((\d+)\)$", text, re.MULTILINE)[1])
    return pairs, size


def test_conversion_checks_every_split_switch_pair():
    every = device_pairs()
    pairs, size = bench_pairs()
    print(f"split switch devices give {len(every)} pairs, the conversion bench checks {len(pairs)}")
    assert set(pairs) == every
    assert len(pairs) == len(set(pairs)) == size


def test_saved_nodes_cover_the_pairs():
    text = (ROOT / "bench/conversion.spice").read_text()
    block = re.search(r"^save (.*?)^tran", text, re.MULTILINE | re.DOTALL)[1]
    saved = set(block.replace("+", " ").split())
    used = set()
    for pair in bench_pairs()[0]:
        for name in pair - {"vss"}:
            used.add(NODES.get(name, f"xcore.xsplit.{name}"))
    print(f"the conversion bench saves {len(saved)} nodes, the pairs use {len(used)}")
    assert used <= saved

